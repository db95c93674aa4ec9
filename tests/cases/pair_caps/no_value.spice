.subckt pair_no_value ina inb outa outb tail bulk
C0 outa bulk 1f
C1 outb bulk
C2 ina bulk 1f
C3 inb bulk 1f
C4 tail bulk 1f
.ends pair_no_value
