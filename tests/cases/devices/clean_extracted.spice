* Extracted pair in the form Magic writes
.subckt pair_x outa ina tail vss
X0 outa ina tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.58 as=0.725 ps=5.58 w=2.5 l=0.35
X1 tail ina outa vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.58 as=0.725 ps=5.58 w=2.5 l=0.35
R0 outa outa.n1 12.3
C0 outa ina 0.06829f
C1 tail vss 0.2841f **FLOATING
.ends
