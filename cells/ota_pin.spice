* ota_pin: two-stage integrator OTA with a PMOS input pair and its own bias, side a of vaf_osc
* One instance per finger in row order, dummies included, and resistors as series units,
* as the layout draws them. Drain and source areas are those of 0.34 um regions.
.subckt ota_pin inp inm out vdd vss en

* bias: constant-gm reference, 4:1 NMOS core on Rs (RS as two halves in series)
XD_nbias_0 rs vss rs vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMB2_0 bp bn rs vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMB2_1 bp bn rs vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMB2_2 bp bn rs vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMB2_3 bp bn rs vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.17 as=0.17 pd=1.34 ps=1.34
XD_nbias_5 rs vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMB1_0 bn bn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMB1_1 bn bn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.17 as=0.17 pd=1.34 ps=1.34
XD_nbias_8 vss vss rs vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMB2_4 bp bn rs vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMB2_5 bp bn rs vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMB2_6 bp bn rs vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMB2_7 bp bn rs vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.17 as=0.17 pd=1.34 ps=1.34
XD_nbias_13 rs vss rs vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.17 as=0.17 pd=1.34 ps=1.34
XD_pbias_0 bn vdd bn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMB3_0 bn bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMB3_1 bn bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.17 as=0.17 pd=1.34 ps=1.34
XD_pbias_3 bn vdd bp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMB4_0 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMB4_1 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMB4_2 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMB4_3 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.17 as=0.17 pd=1.34 ps=1.34
XD_pbias_8 bp vdd bn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMB3_2 bn bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMB3_3 bn bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.17 as=0.17 pd=1.34 ps=1.34
XD_pbias_11 bn vdd bn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.17 as=0.17 pd=1.34 ps=1.34
XD_rbias_0 vss vss vss sky130_fd_pr__res_high_po_0p35 l=8.125
XRS_A_0 rs rs_a_1 vss sky130_fd_pr__res_high_po_0p35 l=8.125
XRS_A_1 rs_a_1 rs_a_2 vss sky130_fd_pr__res_high_po_0p35 l=8.125
XRS_A_2 rs_a_2 rs_a_3 vss sky130_fd_pr__res_high_po_0p35 l=8.125
XRS_A_3 rs_a_3 rs_mid vss sky130_fd_pr__res_high_po_0p35 l=8.125
XRS_B_0 rs_mid rs_b_1 vss sky130_fd_pr__res_high_po_0p35 l=8.125
XRS_B_1 rs_b_1 rs_b_2 vss sky130_fd_pr__res_high_po_0p35 l=8.125
XRS_B_2 rs_b_2 rs_b_3 vss sky130_fd_pr__res_high_po_0p35 l=8.125
XRS_B_3 rs_b_3 vss vss sky130_fd_pr__res_high_po_0p35 l=8.125
XD_rbias_1 vss vss vss sky130_fd_pr__res_high_po_0p35 l=8.125

* start-up
* The pull-up gate sits on bn, so it is fully on while the reference is dead and
* carries only about 0.1 uA once bn has risen.
XD_nstart1_0 bp vss bp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XMS1_0 bp st bn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XD_nstart1_2 bn vss bn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XD_nstart3_0 st vss st vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMS3_0 st bn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.17 as=0.17 pd=1.34 ps=1.34
XD_nstart3_2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.17 as=0.17 pd=1.34 ps=1.34
XD_pstart_0 st vdd st vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XMS2_0 st bn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XD_pstart_2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.0714 as=0.0714 pd=0.76 ps=0.76

* input stage
* The pair's n-well is on vdd: the body effect lifts the tail, which keeps the pair
* saturated at fs, 125 C and the lowest reference.
XD_pair_0 d1 vdd d1 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=0.85 as=0.85 pd=5.34 ps=5.34
XMP1_0 d1 inm tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=0.85 as=0.85 pd=5.34 ps=5.34
XMP1_1 d1 inm tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=0.85 as=0.85 pd=5.34 ps=5.34
XD_pair_3 d1 vdd o1 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=0.85 as=0.85 pd=5.34 ps=5.34
XMP2_0 o1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=0.85 as=0.85 pd=5.34 ps=5.34
XMP2_1 o1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=0.85 as=0.85 pd=5.34 ps=5.34
XMP2_2 o1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=0.85 as=0.85 pd=5.34 ps=5.34
XMP2_3 o1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=0.85 as=0.85 pd=5.34 ps=5.34
XD_pair_8 o1 vdd d1 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=0.85 as=0.85 pd=5.34 ps=5.34
XMP1_2 d1 inm tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=0.85 as=0.85 pd=5.34 ps=5.34
XMP1_3 d1 inm tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=0.85 as=0.85 pd=5.34 ps=5.34
XD_pair_11 d1 vdd o1 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=0.85 as=0.85 pd=5.34 ps=5.34
XMP2_4 o1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=0.85 as=0.85 pd=5.34 ps=5.34
XMP2_5 o1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=0.85 as=0.85 pd=5.34 ps=5.34
XD_pair_14 o1 vdd d1 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=0.85 as=0.85 pd=5.34 ps=5.34
XMP1_4 d1 inm tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=0.85 as=0.85 pd=5.34 ps=5.34
XMP1_5 d1 inm tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=0.85 as=0.85 pd=5.34 ps=5.34
XMP1_6 d1 inm tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=0.85 as=0.85 pd=5.34 ps=5.34
XMP1_7 d1 inm tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=0.85 as=0.85 pd=5.34 ps=5.34
XD_pair_19 d1 vdd o1 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=0.85 as=0.85 pd=5.34 ps=5.34
XMP2_6 o1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=0.85 as=0.85 pd=5.34 ps=5.34
XMP2_7 o1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=0.85 as=0.85 pd=5.34 ps=5.34
XD_pair_22 o1 vdd o1 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=0.85 as=0.85 pd=5.34 ps=5.34
XD_nload_0 s3 vss s3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=1.36 as=1.36 pd=8.34 ps=8.34
XMN3_0 d1 d1 s3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=1.36 as=1.36 pd=8.34 ps=8.34
XMN3_1 d1 d1 s3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=1.36 as=1.36 pd=8.34 ps=8.34
XD_nload_3 s3 vss s4 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=1.36 as=1.36 pd=8.34 ps=8.34
XMN4_0 o1 d1 s4 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=1.36 as=1.36 pd=8.34 ps=8.34
XMN4_1 o1 d1 s4 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=1.36 as=1.36 pd=8.34 ps=8.34
XMN4_2 o1 d1 s4 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=1.36 as=1.36 pd=8.34 ps=8.34
XMN4_3 o1 d1 s4 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=1.36 as=1.36 pd=8.34 ps=8.34
XD_nload_8 s4 vss s3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=1.36 as=1.36 pd=8.34 ps=8.34
XMN3_2 d1 d1 s3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=1.36 as=1.36 pd=8.34 ps=8.34
XMN3_3 d1 d1 s3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=1.36 as=1.36 pd=8.34 ps=8.34
XD_nload_11 s3 vss s3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=1.36 as=1.36 pd=8.34 ps=8.34
XD_rload_0 vss vss vss sky130_fd_pr__res_high_po_0p35 l=9.825
XR3_0 s3 r3_1 vss sky130_fd_pr__res_high_po_0p35 l=9.825
XR3_1 r3_1 r3_2 vss sky130_fd_pr__res_high_po_0p35 l=9.825
XR3_2 r3_2 r3_3 vss sky130_fd_pr__res_high_po_0p35 l=9.825
XR3_3 r3_3 vss vss sky130_fd_pr__res_high_po_0p35 l=9.825
XR4_0 s4 r4_1 vss sky130_fd_pr__res_high_po_0p35 l=9.825
XR4_1 r4_1 r4_2 vss sky130_fd_pr__res_high_po_0p35 l=9.825
XR4_2 r4_2 r4_3 vss sky130_fd_pr__res_high_po_0p35 l=9.825
XR4_3 r4_3 vss vss sky130_fd_pr__res_high_po_0p35 l=9.825
XD_rload_1 vss vss vss sky130_fd_pr__res_high_po_0p35 l=9.825

* tail MP5 and second-stage source MP7 in one row
XD_ptail_0 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMP7_0 out bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMP7_1 out bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMP5_0 tail bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMP5_1 tail bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMP7_2 out bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMP7_3 out bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMP5_2 tail bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMP5_3 tail bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMP7_4 out bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMP7_5 out bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.34 ps=4.34
XD_ptail_11 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.34 ps=4.34

* output stage
* MN6 has the mirror's length, and its current density lies above the mirror's by the step
* that puts o1 on d1. The drop on R3 follows absolute temperature under the constant-gm bias,
* and so does that step in weak inversion. With o1 above d1, MP2 runs out of drain headroom at
* fs, 125 C and the lowest reference. RZ is two halves in series.
XD_nsecond_0 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1 ad=0.595 as=0.595 pd=3.84 ps=3.84
XMN6_0 out o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1 ad=0.595 as=0.595 pd=3.84 ps=3.84
XMN6_1 out o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1 ad=0.595 as=0.595 pd=3.84 ps=3.84
XMN6_2 out o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1 ad=0.595 as=0.595 pd=3.84 ps=3.84
XMN6_3 out o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1 ad=0.595 as=0.595 pd=3.84 ps=3.84
XD_nsecond_5 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1 ad=0.595 as=0.595 pd=3.84 ps=3.84
XD_rzero_0 vss vss vss sky130_fd_pr__res_high_po_0p35 l=5
XRZ_A_0 cz rz_a_1 vss sky130_fd_pr__res_high_po_0p35 l=5
XRZ_A_1 rz_a_1 rz_mid vss sky130_fd_pr__res_high_po_0p35 l=5
XRZ_B_0 rz_mid rz_b_1 vss sky130_fd_pr__res_high_po_0p35 l=5
XRZ_B_1 rz_b_1 o1 vss sky130_fd_pr__res_high_po_0p35 l=5
XD_rzero_1 vss vss vss sky130_fd_pr__res_high_po_0p35 l=5
XCC out cz sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* enable: output held at vdd and the second stage off while en is low
XD_nenable_0 enb vss enb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XMI1_0 enb en vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XMH1_0 o1 enb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XD_nenable_3 o1 vss o1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XD_penable_0 enb vdd enb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XMI2_0 enb en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XMH2_0 out en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XD_penable_3 out vdd out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.0714 as=0.0714 pd=0.76 ps=0.76

.ends ota_pin
