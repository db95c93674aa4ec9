Capacitor ratio of the MiM unit-capacitor arrays

* Every array is placed twice. In the first copy an AC source drives the top plate of group A
* and every other port sits at AC ground, and the second copy drives group B. The imaginary
* part of each source current at 1 MHz is the whole capacitance that the group's top plate
* sees, units and wiring together. The ratio error is that of B to A against the unit counts.

* caparray_2x8_u4: 8 A and 8 B units of 4 um
Xa_2x8 top_a_2x8 0 0 0 caparray_2x8_u4
Xb_2x8 0 top_b_2x8 0 0 caparray_2x8_u4
Va_2x8 top_a_2x8 0 dc 0 ac 1
Vb_2x8 top_b_2x8 0 dc 0 ac 1

* caparray_1to4_u4: 2 A and 8 B units of 4 um
Xa_1to4 top_a_1to4 0 0 0 caparray_1to4_u4
Xb_1to4 0 top_b_1to4 0 0 caparray_1to4_u4
Va_1to4 top_a_1to4 0 dc 0 ac 1
Vb_1to4 top_b_1to4 0 dc 0 ac 1

* caparray_2x2_u8: 2 A and 2 B units of 8 um
Xa_2x2 top_a_2x2 0 0 0 caparray_2x2_u8
Xb_2x2 0 top_b_2x2 0 0 caparray_2x2_u8
Va_2x2 top_a_2x2 0 dc 0 ac 1
Vb_2x2 top_b_2x2 0 dc 0 ac 1

* caparray_1to2_u2: 3 A and 6 B units of 2 um
Xa_1to2 top_a_1to2 0 0 0 caparray_1to2_u2
Xb_1to2 0 top_b_1to2 0 0 caparray_1to2_u2
Va_1to2 top_a_1to2 0 dc 0 ac 1
Vb_1to2 top_b_1to2 0 dc 0 ac 1

.control
ac lin 1 1meg 1meg

* unit counts of each group, in the order of the cells above
let units_a_2x8 = 8
let units_b_2x8 = 8
let units_a_1to4 = 2
let units_b_1to4 = 8
let units_a_2x2 = 2
let units_b_2x2 = 2
let units_a_1to2 = 3
let units_b_1to2 = 6

let omega = 2*pi*1e6
foreach cell 2x8 1to4 2x2 1to2
  let cap_a = abs(imag(i(va_$cell)))/omega
  let cap_b = abs(imag(i(vb_$cell)))/omega
  let cap_a_ff = 1e15*cap_a
  let cap_b_ff = 1e15*cap_b
  echo "caparray $cell: group A $&cap_a_ff fF, group B $&cap_b_ff fF"
  let drawn = units_b_$cell/units_a_$cell
  let signed = 100*(cap_b/cap_a/drawn - 1)
  let magnitude = abs(signed)
  echo "ratio_error_pct = $&magnitude"
  echo "ratio_error_signed_pct = $&signed"
end
.endc

.end
