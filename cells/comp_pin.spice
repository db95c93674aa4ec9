* Device lines written out from lugworm/blocks/comparator.py, one per drawn finger
.subckt comp_pin inp inm out vdd vss en

* bias and start-up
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
XD_pbias_0 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.34 as=0.34 pd=2.34 ps=2.34
XMB3_0 bn bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.34 as=0.34 pd=2.34 ps=2.34
XMB3_1 bn bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.34 as=0.34 pd=2.34 ps=2.34
XMB4_0 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.34 as=0.34 pd=2.34 ps=2.34
XMB4_1 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.34 as=0.34 pd=2.34 ps=2.34
XMB4_2 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.34 as=0.34 pd=2.34 ps=2.34
XMB4_3 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.34 as=0.34 pd=2.34 ps=2.34
XMB3_2 bn bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.34 as=0.34 pd=2.34 ps=2.34
XMB3_3 bn bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.34 as=0.34 pd=2.34 ps=2.34
XD_pbias_9 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.34 as=0.34 pd=2.34 ps=2.34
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
XD_pair_0 tail vdd tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=0.85 as=0.85 pd=5.34 ps=5.34
XMP1_0 o1 inm tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=0.85 as=0.85 pd=5.34 ps=5.34
XMP1_1 o1 inm tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=0.85 as=0.85 pd=5.34 ps=5.34
XMP2_0 d1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=0.85 as=0.85 pd=5.34 ps=5.34
XMP2_1 d1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=0.85 as=0.85 pd=5.34 ps=5.34
XMP2_2 d1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=0.85 as=0.85 pd=5.34 ps=5.34
XMP2_3 d1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=0.85 as=0.85 pd=5.34 ps=5.34
XMP1_2 o1 inm tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=0.85 as=0.85 pd=5.34 ps=5.34
XMP1_3 o1 inm tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=0.85 as=0.85 pd=5.34 ps=5.34
XMP1_4 o1 inm tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=0.85 as=0.85 pd=5.34 ps=5.34
XMP1_5 o1 inm tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=0.85 as=0.85 pd=5.34 ps=5.34
XMP2_4 d1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=0.85 as=0.85 pd=5.34 ps=5.34
XMP2_5 d1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=0.85 as=0.85 pd=5.34 ps=5.34
XMP2_6 d1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=0.85 as=0.85 pd=5.34 ps=5.34
XMP2_7 d1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=0.85 as=0.85 pd=5.34 ps=5.34
XMP1_6 o1 inm tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=0.85 as=0.85 pd=5.34 ps=5.34
XMP1_7 o1 inm tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=0.85 as=0.85 pd=5.34 ps=5.34
XD_pair_17 tail vdd tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=0.85 as=0.85 pd=5.34 ps=5.34
XD_nload_0 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.085 as=0.085 pd=0.84 ps=0.84
XMN4_0 o1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.085 as=0.085 pd=0.84 ps=0.84
XMN4_1 o1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.085 as=0.085 pd=0.84 ps=0.84
XMN3_0 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.085 as=0.085 pd=0.84 ps=0.84
XMN3_1 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.085 as=0.085 pd=0.84 ps=0.84
XMN3_2 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.085 as=0.085 pd=0.84 ps=0.84
XMN3_3 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.085 as=0.085 pd=0.84 ps=0.84
XMN4_2 o1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.085 as=0.085 pd=0.84 ps=0.84
XMN4_3 o1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.085 as=0.085 pd=0.84 ps=0.84
XD_nload_9 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.085 as=0.085 pd=0.84 ps=0.84

* tail and second stage
XD_ptail_0 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMP5_0 tail bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMP5_1 tail bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMP5_2 tail bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMP5_3 tail bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMP5_4 tail bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMP5_5 tail bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMP5_6 tail bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMP5_7 tail bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMP5_8 tail bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMP5_9 tail bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMP5_10 tail bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMP5_11 tail bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMP5_12 tail bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMP5_13 tail bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMP5_14 tail bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMP5_15 tail bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMP5_16 tail bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMP5_17 tail bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMP5_18 tail bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMP5_19 tail bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMP5_20 tail bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMP5_21 tail bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.34 ps=4.34
XD_ptail_23 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.34 ps=4.34
XD_psecond_0 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMP7_0 o2 bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMP7_1 o2 bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMP7_2 o2 bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMP7_3 o2 bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMP7_4 o2 bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMP7_5 o2 bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.34 ps=4.34
XD_psecond_7 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.34 ps=4.34
XD_nsecond_0 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.085 as=0.085 pd=0.84 ps=0.84
XMN6_0 o2 o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.085 as=0.085 pd=0.84 ps=0.84
XMN6_1 o2 o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.085 as=0.085 pd=0.84 ps=0.84
XMN6_2 o2 o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.085 as=0.085 pd=0.84 ps=0.84
XMN6_3 o2 o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.085 as=0.085 pd=0.84 ps=0.84
XMN6_4 o2 o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.085 as=0.085 pd=0.84 ps=0.84
XMN6_5 o2 o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.085 as=0.085 pd=0.84 ps=0.84
XMN6_6 o2 o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.085 as=0.085 pd=0.84 ps=0.84
XMN6_7 o2 o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.085 as=0.085 pd=0.84 ps=0.84
XD_nsecond_9 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.085 as=0.085 pd=0.84 ps=0.84

* enable and inverters
XD_nlogic_0 enb vss enb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XMI1_0 enb en vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XMH1_0 o1 enb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XD_nlogic_3 o1 vss o3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XMN8_0 o3 o2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XMN9_0 out o3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XD_nlogic_6 out vss out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XD_pinvert_0 o3 vdd o3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMP8_0 o3 o2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMP9_0 out o3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.17 as=0.17 pd=1.34 ps=1.34
XD_pinvert_3 out vdd out vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.17 as=0.17 pd=1.34 ps=1.34
XD_penable_0 enb vdd enb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XMI2_0 enb en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XMH2_0 o2 en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XD_penable_3 o2 vdd o2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.0714 as=0.0714 pd=0.76 ps=0.76

.ends comp_pin
