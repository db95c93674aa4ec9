* A mirror, and a pair whose ports come in another order
.subckt mirror_n_r1_l1 in out src bulk
C0 out bulk 1f
.ends mirror_n_r1_l1
.subckt pair_swapped inb ina outa outb tail bulk
C0 outa bulk 1f
C1 outb bulk 1f
C2 ina bulk 1f
C3 inb bulk 1f
C4 tail bulk 1f
.ends pair_swapped
