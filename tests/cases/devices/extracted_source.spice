* Extracted netlist with a stray source
.subckt cell a b vss
X0 a b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
R0 a a.n1 4.1
C0 a vss 0.5f
V1 b vss 0
.ends
