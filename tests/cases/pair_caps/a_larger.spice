* pair_skewed with A loaded more than B
.subckt pair_skewed ina inb outa outb tail bulk
Cw0 outa bulk 10f
Cw1 outa__n1 tail 2f
Cw2 outb bulk 8.5f
Cw3 outb__n1 tail 0.5f
Cw4 ina bulk 6f
Cw5 inb__n2 bulk 4f
.ends pair_skewed
