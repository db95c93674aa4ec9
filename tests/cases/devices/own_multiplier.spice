* m= on a subcircuit of our own
.subckt unit d g s b
X0 d g s b sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
.ends
.subckt twice d g s b
X1 d g s b unit m=2
.ends
