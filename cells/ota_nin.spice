* ota_nin: two-stage integrator OTA with an NMOS input pair and its own bias, side b of vaf_osc
* One instance per finger in row order, dummies included, and resistors as series units,
* as the layout draws them. Drain and source areas are those of 0.34 um regions.
.subckt ota_nin inp inm out vdd vss en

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
XD_pair_0 d1 vss d1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.51 as=0.51 pd=3.34 ps=3.34
XMN1_0 d1 inm tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.51 as=0.51 pd=3.34 ps=3.34
XMN1_1 d1 inm tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.51 as=0.51 pd=3.34 ps=3.34
XD_pair_3 d1 vss o1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.51 as=0.51 pd=3.34 ps=3.34
XMN2_0 o1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.51 as=0.51 pd=3.34 ps=3.34
XMN2_1 o1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.51 as=0.51 pd=3.34 ps=3.34
XMN2_2 o1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.51 as=0.51 pd=3.34 ps=3.34
XMN2_3 o1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.51 as=0.51 pd=3.34 ps=3.34
XD_pair_8 o1 vss d1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.51 as=0.51 pd=3.34 ps=3.34
XMN1_2 d1 inm tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.51 as=0.51 pd=3.34 ps=3.34
XMN1_3 d1 inm tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.51 as=0.51 pd=3.34 ps=3.34
XD_pair_11 d1 vss o1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.51 as=0.51 pd=3.34 ps=3.34
XMN2_4 o1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.51 as=0.51 pd=3.34 ps=3.34
XMN2_5 o1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.51 as=0.51 pd=3.34 ps=3.34
XD_pair_14 o1 vss d1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.51 as=0.51 pd=3.34 ps=3.34
XMN1_4 d1 inm tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.51 as=0.51 pd=3.34 ps=3.34
XMN1_5 d1 inm tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.51 as=0.51 pd=3.34 ps=3.34
XMN1_6 d1 inm tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.51 as=0.51 pd=3.34 ps=3.34
XMN1_7 d1 inm tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.51 as=0.51 pd=3.34 ps=3.34
XD_pair_19 d1 vss o1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.51 as=0.51 pd=3.34 ps=3.34
XMN2_6 o1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.51 as=0.51 pd=3.34 ps=3.34
XMN2_7 o1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.51 as=0.51 pd=3.34 ps=3.34
XD_pair_22 o1 vss o1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.51 as=0.51 pd=3.34 ps=3.34
XD_pload_0 s3 vdd s3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=1.36 as=1.36 pd=8.34 ps=8.34
XMP3_0 d1 d1 s3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=1.36 as=1.36 pd=8.34 ps=8.34
XMP3_1 d1 d1 s3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=1.36 as=1.36 pd=8.34 ps=8.34
XD_pload_3 s3 vdd s4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=1.36 as=1.36 pd=8.34 ps=8.34
XMP4_0 o1 d1 s4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=1.36 as=1.36 pd=8.34 ps=8.34
XMP4_1 o1 d1 s4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=1.36 as=1.36 pd=8.34 ps=8.34
XMP4_2 o1 d1 s4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=1.36 as=1.36 pd=8.34 ps=8.34
XMP4_3 o1 d1 s4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=1.36 as=1.36 pd=8.34 ps=8.34
XD_pload_8 s4 vdd s3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=1.36 as=1.36 pd=8.34 ps=8.34
XMP3_2 d1 d1 s3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=1.36 as=1.36 pd=8.34 ps=8.34
XMP3_3 d1 d1 s3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=1.36 as=1.36 pd=8.34 ps=8.34
XD_pload_11 s3 vdd s3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=1.36 as=1.36 pd=8.34 ps=8.34
XD_rload_0 vss vss vss sky130_fd_pr__res_high_po_0p35 l=7.325
XR3_0 s3 r3_1 vss sky130_fd_pr__res_high_po_0p35 l=7.325
XR3_1 r3_1 r3_2 vss sky130_fd_pr__res_high_po_0p35 l=7.325
XR3_2 r3_2 r3_3 vss sky130_fd_pr__res_high_po_0p35 l=7.325
XR3_3 r3_3 vdd vss sky130_fd_pr__res_high_po_0p35 l=7.325
XR4_0 s4 r4_1 vss sky130_fd_pr__res_high_po_0p35 l=7.325
XR4_1 r4_1 r4_2 vss sky130_fd_pr__res_high_po_0p35 l=7.325
XR4_2 r4_2 r4_3 vss sky130_fd_pr__res_high_po_0p35 l=7.325
XR4_3 r4_3 vdd vss sky130_fd_pr__res_high_po_0p35 l=7.325
XD_rload_1 vss vss vss sky130_fd_pr__res_high_po_0p35 l=7.325

* tail MN5 and second-stage sink MN7 in one row
XD_ntail_0 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.34 as=0.34 pd=2.34 ps=2.34
XMN5_0 tail bn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.34 as=0.34 pd=2.34 ps=2.34
XMN5_1 tail bn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.34 as=0.34 pd=2.34 ps=2.34
XMN5_2 tail bn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.34 as=0.34 pd=2.34 ps=2.34
XMN7_0 out bn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.34 as=0.34 pd=2.34 ps=2.34
XMN7_1 out bn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.34 as=0.34 pd=2.34 ps=2.34
XMN7_2 out bn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.34 as=0.34 pd=2.34 ps=2.34
XMN7_3 out bn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.34 as=0.34 pd=2.34 ps=2.34
XD_ntail_8 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.34 as=0.34 pd=2.34 ps=2.34

* output stage
* MP6 has the mirror's length, and its current density lies above the mirror's by the step
* that puts o1 on d1. At fs and 125 C the mirror runs at a Vsd of about four thermal voltages,
* where a few mV between o1 and d1 unbalance MP3 and MP4 by percents. RZ is two halves in series.
XD_psecond_0 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.1 l=1 ad=0.527 as=0.527 pd=3.44 ps=3.44
XMP6_0 out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.1 l=1 ad=0.527 as=0.527 pd=3.44 ps=3.44
XMP6_1 out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.1 l=1 ad=0.527 as=0.527 pd=3.44 ps=3.44
XMP6_2 out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.1 l=1 ad=0.527 as=0.527 pd=3.44 ps=3.44
XMP6_3 out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.1 l=1 ad=0.527 as=0.527 pd=3.44 ps=3.44
XMP6_4 out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.1 l=1 ad=0.527 as=0.527 pd=3.44 ps=3.44
XMP6_5 out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.1 l=1 ad=0.527 as=0.527 pd=3.44 ps=3.44
XD_psecond_7 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.1 l=1 ad=0.527 as=0.527 pd=3.44 ps=3.44
XD_rzero_0 vss vss vss sky130_fd_pr__res_high_po_0p35 l=5
XRZ_A_0 cz rz_a_1 vss sky130_fd_pr__res_high_po_0p35 l=5
XRZ_A_1 rz_a_1 rz_mid vss sky130_fd_pr__res_high_po_0p35 l=5
XRZ_B_0 rz_mid rz_b_1 vss sky130_fd_pr__res_high_po_0p35 l=5
XRZ_B_1 rz_b_1 o1 vss sky130_fd_pr__res_high_po_0p35 l=5
XD_rzero_1 vss vss vss sky130_fd_pr__res_high_po_0p35 l=5
XCC out cz sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* enable: output held at vss and the second stage off while en is low
XD_nenable_0 enb vss enb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XMI1_0 enb en vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XMH2_0 out enb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XD_nenable_3 out vss out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XD_penable_0 enb vdd enb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XMI2_0 enb en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XMH1_0 o1 en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XD_penable_3 o1 vdd o1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.0714 as=0.0714 pd=0.76 ps=0.76

.ends ota_nin
