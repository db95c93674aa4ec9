* pair_skewed with B loaded more than A
.subckt pair_skewed ina inb outa outb tail bulk
Cw0 outb bulk 10f
Cw1 outb__n1 tail 2f
Cw2 outa bulk 8.5f
Cw3 outa__n1 tail 0.5f
Cw4 inb bulk 6f
Cw5 ina__n2 bulk 4f
.ends pair_skewed
