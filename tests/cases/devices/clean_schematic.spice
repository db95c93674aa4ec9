* Pair with a bias resistor and a MiM cap, in the plain um of the kit
.lib "sky130.lib.spice" tt
.param wpair=2.5
.global vss

.subckt unit d g s b
XA d g s b sky130_fd_pr__nfet_01v8_lvt w={wpair} l=0.35
.ends unit

.subckt pair outa outb ina inb tail vdd
X1 outa ina tail vss unit
X2 outb inb tail vss unit
XP1 outa outa vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 l=0.35 $ load
XP2 outb outa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=2 ; two fingers
XR1 tail bias vss sky130_fd_pr__res_high_po_0p35 l=3.5
XR2 bias vss vss sky130_fd_pr__res_xhigh_po_1p41 l=7
XC1 tail vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends pair
.end
