* Device lines written out from lugworm/blocks/comparator.py, one per drawn finger
.subckt comp_nin inp inm out vdd vss en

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
XD_pbias_0 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMB3_0 bn bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMB3_1 bn bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMB4_0 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMB4_1 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMB4_2 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMB4_3 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMB3_2 bn bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMB3_3 bn bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.17 as=0.17 pd=1.34 ps=1.34
XD_pbias_9 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.17 as=0.17 pd=1.34 ps=1.34
XD_nstart1_0 bp vss bp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XMS1_0 bp st bn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XD_nstart1_2 bn vss bn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XD_nstart3_0 st vss st vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMS3_0 st bn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.17 as=0.17 pd=1.34 ps=1.34
XD_nstart3_2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.17 as=0.17 pd=1.34 ps=1.34
XD_pstart_0 st vdd st vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XMS2_0 st bn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XD_pstart_2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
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

* input stage
XD_pair_0 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.35 ad=0.425 as=0.425 pd=2.84 ps=2.84
XMN1_0 o1 inm tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.35 ad=0.425 as=0.425 pd=2.84 ps=2.84
XMN1_1 o1 inm tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.35 ad=0.425 as=0.425 pd=2.84 ps=2.84
XMN2_0 d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.35 ad=0.425 as=0.425 pd=2.84 ps=2.84
XMN2_1 d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.35 ad=0.425 as=0.425 pd=2.84 ps=2.84
XMN2_2 d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.35 ad=0.425 as=0.425 pd=2.84 ps=2.84
XMN2_3 d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.35 ad=0.425 as=0.425 pd=2.84 ps=2.84
XMN1_2 o1 inm tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.35 ad=0.425 as=0.425 pd=2.84 ps=2.84
XMN1_3 o1 inm tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.35 ad=0.425 as=0.425 pd=2.84 ps=2.84
XMN1_4 o1 inm tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.35 ad=0.425 as=0.425 pd=2.84 ps=2.84
XMN1_5 o1 inm tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.35 ad=0.425 as=0.425 pd=2.84 ps=2.84
XMN2_4 d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.35 ad=0.425 as=0.425 pd=2.84 ps=2.84
XMN2_5 d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.35 ad=0.425 as=0.425 pd=2.84 ps=2.84
XMN2_6 d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.35 ad=0.425 as=0.425 pd=2.84 ps=2.84
XMN2_7 d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.35 ad=0.425 as=0.425 pd=2.84 ps=2.84
XMN1_6 o1 inm tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.35 ad=0.425 as=0.425 pd=2.84 ps=2.84
XMN1_7 o1 inm tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.35 ad=0.425 as=0.425 pd=2.84 ps=2.84
XD_pair_17 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.35 ad=0.425 as=0.425 pd=2.84 ps=2.84
XD_pload_0 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMP4_0 o1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMP4_1 o1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMP3_0 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMP3_1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMP3_2 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMP3_3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMP4_2 o1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMP4_3 o1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.17 as=0.17 pd=1.34 ps=1.34
XD_pload_9 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.17 as=0.17 pd=1.34 ps=1.34

* tail and second stage
XD_ntail_0 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.34 as=0.34 pd=2.34 ps=2.34
XMN5_0 tail bn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.34 as=0.34 pd=2.34 ps=2.34
XMN5_1 tail bn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.34 as=0.34 pd=2.34 ps=2.34
XMN5_2 tail bn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.34 as=0.34 pd=2.34 ps=2.34
XMN5_3 tail bn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.34 as=0.34 pd=2.34 ps=2.34
XMN5_4 tail bn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.34 as=0.34 pd=2.34 ps=2.34
XMN5_5 tail bn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.34 as=0.34 pd=2.34 ps=2.34
XMN5_6 tail bn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.34 as=0.34 pd=2.34 ps=2.34
XMN5_7 tail bn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.34 as=0.34 pd=2.34 ps=2.34
XMN5_8 tail bn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.34 as=0.34 pd=2.34 ps=2.34
XMN5_9 tail bn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.34 as=0.34 pd=2.34 ps=2.34
XMN7_0 o2 bn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.34 as=0.34 pd=2.34 ps=2.34
XMN7_1 o2 bn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.34 as=0.34 pd=2.34 ps=2.34
XMN7_2 o2 bn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.34 as=0.34 pd=2.34 ps=2.34
XMN7_3 o2 bn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.34 as=0.34 pd=2.34 ps=2.34
XMN7_4 o2 bn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.34 as=0.34 pd=2.34 ps=2.34
XMN7_5 o2 bn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.34 as=0.34 pd=2.34 ps=2.34
XMN7_6 o2 bn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.34 as=0.34 pd=2.34 ps=2.34
XMN7_7 o2 bn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.34 as=0.34 pd=2.34 ps=2.34
XMNR_0 c bn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.34 as=0.34 pd=2.34 ps=2.34
XMNR_1 c bn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.34 as=0.34 pd=2.34 ps=2.34
XD_ntail_21 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.34 as=0.34 pd=2.34 ps=2.34
XD_psecond_0 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMP6_0 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMP6_1 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMP6_2 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMP6_3 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMPR_0 c o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMPR_1 c o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.17 as=0.17 pd=1.34 ps=1.34
XD_psecond_7 vdd vdd vss vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMF_0 vss c o1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.17 as=0.17 pd=1.34 ps=1.34
XD_psecond_9 o1 vdd out vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMP8_0 out o2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.17 as=0.17 pd=1.34 ps=1.34
XD_psecond_11 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.17 as=0.17 pd=1.34 ps=1.34

* enable and inverter
XD_nlogic_0 enb vss enb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XMI1_0 enb en vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XMH1_0 o2 enb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XD_nlogic_3 o2 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XMN8_0 out o2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XMN8_1 out o2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XD_nlogic_6 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XD_penable_0 enb vdd enb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMI2_0 enb en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMH2_0 o1 en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMH2_1 o1 en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.17 as=0.17 pd=1.34 ps=1.34
XD_penable_4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.17 as=0.17 pd=1.34 ps=1.34

.ends comp_nin
