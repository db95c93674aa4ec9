* pair_hand, with the sums worked out in test_pair_caps.py
.subckt mirror_other in out src bulk
C0 out bulk 50f
.ends mirror_other
.subckt pair_hand ina inb outa outb tail bulk
X0 outa__n1 ina__g tail__n2 bulk sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
R0 outa outa__n1 10
Cw0 outa bulk 1f
Cw1 outa__n1 bulk 2e-15
Cw2 outa outb__n3 0.5f
Cw3 outa__n1 outa 7f
Cw4 outb bulk 2.5fF
Cw5 outa__n1 tail__n2 0.75f
Cw6 tail outb 0.25f
Cw7 ina bulk 3f
Cw8 ina__g outa 0.0002p
Cw9 inb bulk
+ 1.5f
Cw10 inb__g ina 0.3f
Cw11 inb 0 1.2e-15
Cw12 tail bulk 4f
.ends pair_hand
