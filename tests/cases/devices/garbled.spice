* One line that is no card
.subckt cell d g s b
X0 d g s b sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
4x d g s b
.ends
