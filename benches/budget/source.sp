source resistance of a trim-tree path and of a res_high_po unit

.param vdd = 1.5

* One path of a 32-to-1 tree: five transmission gates of 1/1 um, all on, each half with the
* diffusion of one finger. The far end sits 1 mV below the tap, and the current gives R.
.subckt gate a b vdd
XN a vdd b 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP a 0 b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt path tap far vdd
X1 tap n1 vdd gate
X2 n1 n2 vdd gate
X3 n2 n3 vdd gate
X4 n3 n4 vdd gate
X5 n4 far vdd gate
.ends

Vdd vdd 0 {vdd}
Btemp temp_sense 0 v = temper

* taps at both ends of the fine window, vrefa and vrefb
Vtap_a236 tap_a236 0 {0.236*vdd}
Vfar_a236 far_a236 0 {0.236*vdd - 1m}
Xpath_a236 tap_a236 far_a236 vdd path
Vtap_a264 tap_a264 0 {0.264*vdd}
Vfar_a264 far_a264 0 {0.264*vdd - 1m}
Xpath_a264 tap_a264 far_a264 vdd path
Vtap_b736 tap_b736 0 {0.736*vdd}
Vfar_b736 far_b736 0 {0.736*vdd - 1m}
Xpath_b736 tap_b736 far_b736 vdd path
Vtap_b764 tap_b764 0 {0.764*vdd}
Vfar_b764 far_b764 0 {0.764*vdd - 1m}
Xpath_b764 tap_b764 far_b764 vdd path

* string unit of 100 um
Vunit unit 0 1
Xunit unit 0 0 sky130_fd_pr__res_high_po_0p35 l=100

.control
set num_threads = 1
op
let t = v(temp_sense)
let supply = v(vdd)
echo "temp_c = $&t"
echo "vdd = $&supply"
foreach tag a236 a264 b736 b764
  let r = 1m/i(vfar_{$tag})/1000
  echo "tree_{$tag}_kohm = $&r"
end
let r = -1/i(vunit)/1000
echo "unit_kohm = $&r"
.endc

.end
