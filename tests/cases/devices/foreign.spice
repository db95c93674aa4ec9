* Devices outside the allowed set
.subckt cell d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.35
X1 d g s b nokit__nfet w=1 l=0.35
.ends
