* inb touches only its own pieces
.subckt pair_no_capacitance ina inb outa outb tail bulk
X0 outb inb__n1 tail bulk sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
R0 inb inb__n1 5
C0 outa bulk 1f
C1 outb bulk 1f
C2 ina bulk 1f
C3 inb inb__n1 1f
C4 tail bulk 1f
.ends pair_no_capacitance
