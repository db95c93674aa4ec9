* pair_worst_in: output 6 %, input -30 %, tail 4 %
.subckt pair_worst_in ina inb outa outb tail bulk
C0 outa bulk 9.1f
C1 outa tail 1.2f
C2 outb bulk 8.9f
C3 outb tail 0.8f
C4 ina bulk 8.5f
C5 inb bulk 11.5f
.ends pair_worst_in
