* Unit used by the top level in another file
.subckt unit d g s b
X0 d g s b sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
.ends
