* pair_worst_tail: output 10 %, input -10 %, tail -20 %
.subckt pair_worst_tail ina inb outa outb tail bulk
C0 outa bulk 9.5f
C1 outa tail 1f
C2 outb bulk 6.5f
C3 outb tail 3f
C4 ina bulk 9.5f
C5 inb bulk 10.5f
.ends pair_worst_tail
