* pair_worst_out: output 40 %, input 20 %, tail 5 %
.subckt pair_worst_out ina inb outa outb tail bulk
C0 outa bulk 10.5f
C1 outa tail 1.5f
C2 outb bulk 7f
C3 outb tail 1f
C4 ina bulk 11f
C5 inb bulk 9f
.ends pair_worst_out
