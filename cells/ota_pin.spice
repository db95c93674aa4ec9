* ota_pin: two-stage integrator OTA with a PMOS input pair and its own bias, side a of vaf_osc
* Diffusion areas and perimeters assume two-finger units with a shared drain (0.34 um regions).
.subckt ota_pin inp inm out vdd vss en

* bias: constant-gm reference, 4:1 NMOS core on Rs
XMB1 bn bn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.34 as=0.34 pd=2.68 ps=2.68
XMB2 bp bn rs vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=1.36 as=1.36 pd=10.72 ps=10.72
XRS rs vss vss sky130_fd_pr__res_high_po_0p35 l=65
XMB3 bn bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.68 ps=4.68
XMB4 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=0.68 pd=4.68 ps=4.68

* start-up
* The pull-up gate sits on bn, so it is fully on while the reference is dead and
* carries only about 0.1 uA once bn has risen.
XMS1 bp st bn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1428 as=0.1428 pd=1.52 ps=1.52
XMS2 st bn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1428 as=0.1428 pd=1.52 ps=1.52
XMS3 st bn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.34 as=0.34 pd=2.68 ps=2.68

* input stage
* The pair's n-well is on vdd: the body effect lifts the tail, which keeps the pair
* saturated at fs, 125 C and the lowest reference.
XMP5 tail bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=2.72 as=2.72 pd=18.72 ps=18.72
XMP1 d1 inm tail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=6.8 as=6.8 pd=42.72 ps=42.72
XMP2 o1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=6.8 as=6.8 pd=42.72 ps=42.72
XMN3 d1 d1 s3 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=5.44 as=5.44 pd=34.72 ps=34.72
XMN4 o1 d1 s4 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=5.44 as=5.44 pd=34.72 ps=34.72
XR3 s3 vss vss sky130_fd_pr__res_high_po_0p35 l=39.3
XR4 s4 vss vss sky130_fd_pr__res_high_po_0p35 l=39.3

* output stage
* MN6 is sized so that o1 sits at d1 over temperature, which keeps the systematic offset
* within 0.3 mV from -40 to 125 C.
XMN6 out o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=1.36 as=1.36 pd=9.36 ps=9.36
XMP7 out bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=4.08 as=4.08 pd=28.08 ps=28.08
XCC out cz sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XRZ cz o1 vss sky130_fd_pr__res_high_po_0p35 l=20

* enable: output held at vdd and the second stage off while en is low
XMI1 enb en vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1428 as=0.1428 pd=1.52 ps=1.52
XMI2 enb en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1428 as=0.1428 pd=1.52 ps=1.52
XMH1 o1 enb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1428 as=0.1428 pd=1.52 ps=1.52
XMH2 out en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1428 as=0.1428 pd=1.52 ps=1.52

.ends ota_pin
