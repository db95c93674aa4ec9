Systematic input offset of the common-centroid pairs

* Each pair has an ideal tail of 1 uA per square of W/L (rounded) and equal ideal loads
* that drop 0.4 V at balance. A servo drives the differential input until both outputs are
* equal, so v(ina)-v(inb) is the input offset: the voltage that makes the drain currents equal.

.param vdd=1.5
.param gain=1e4
.param drop=0.4
.param vcm_n=0.9
.param vcm_p=0.55

.param itail_n4=10u itail_n20=50u itail_n24=20u
.param itail_p4=10u itail_p20=50u itail_p40=16u

Vdd vdd 0 {vdd}
Vcm_n cm_n 0 {vcm_n}
Vcm_p cm_p 0 {vcm_p}

* n pairs: tail current to ground, loads to vdd
Xn4 ina_n4 inb_n4 outa_n4 outb_n4 tail_n4 0 pair_n_w4_l0p35
Itail_n4 tail_n4 0 {itail_n4}
Ra_n4 vdd outa_n4 {2*drop/itail_n4}
Rb_n4 vdd outb_n4 {2*drop/itail_n4}
Eservo_n4 servo_n4 0 outa_n4 outb_n4 {gain}
Ea_n4 ina_n4 cm_n servo_n4 0 0.5
Eb_n4 inb_n4 cm_n servo_n4 0 -0.5

Xn20 ina_n20 inb_n20 outa_n20 outb_n20 tail_n20 0 pair_n_w20_l0p35
Itail_n20 tail_n20 0 {itail_n20}
Ra_n20 vdd outa_n20 {2*drop/itail_n20}
Rb_n20 vdd outb_n20 {2*drop/itail_n20}
Eservo_n20 servo_n20 0 outa_n20 outb_n20 {gain}
Ea_n20 ina_n20 cm_n servo_n20 0 0.5
Eb_n20 inb_n20 cm_n servo_n20 0 -0.5

Xn24 ina_n24 inb_n24 outa_n24 outb_n24 tail_n24 0 pair_n_w24_l1
Itail_n24 tail_n24 0 {itail_n24}
Ra_n24 vdd outa_n24 {2*drop/itail_n24}
Rb_n24 vdd outb_n24 {2*drop/itail_n24}
Eservo_n24 servo_n24 0 outa_n24 outb_n24 {gain}
Ea_n24 ina_n24 cm_n servo_n24 0 0.5
Eb_n24 inb_n24 cm_n servo_n24 0 -0.5

* p pairs: tail current from vdd, loads to ground, n-well on vdd
Xp4 ina_p4 inb_p4 outa_p4 outb_p4 tail_p4 vdd pair_p_w4_l0p35
Itail_p4 vdd tail_p4 {itail_p4}
Ra_p4 outa_p4 0 {2*drop/itail_p4}
Rb_p4 outb_p4 0 {2*drop/itail_p4}
Eservo_p4 servo_p4 0 outa_p4 outb_p4 {gain}
Ea_p4 ina_p4 cm_p servo_p4 0 0.5
Eb_p4 inb_p4 cm_p servo_p4 0 -0.5

Xp20 ina_p20 inb_p20 outa_p20 outb_p20 tail_p20 vdd pair_p_w20_l0p35
Itail_p20 vdd tail_p20 {itail_p20}
Ra_p20 outa_p20 0 {2*drop/itail_p20}
Rb_p20 outb_p20 0 {2*drop/itail_p20}
Eservo_p20 servo_p20 0 outa_p20 outb_p20 {gain}
Ea_p20 ina_p20 cm_p servo_p20 0 0.5
Eb_p20 inb_p20 cm_p servo_p20 0 -0.5

Xp40 ina_p40 inb_p40 outa_p40 outb_p40 tail_p40 vdd pair_p_w40_l2p5
Itail_p40 vdd tail_p40 {itail_p40}
Ra_p40 outa_p40 0 {2*drop/itail_p40}
Rb_p40 outb_p40 0 {2*drop/itail_p40}
Eservo_p40 servo_p40 0 outa_p40 outb_p40 {gain}
Ea_p40 ina_p40 cm_p servo_p40 0 0.5
Eb_p40 inb_p40 cm_p servo_p40 0 -0.5

.control
op

* signed offset of every pair in mV; offset_mv is the worst magnitude of all
let worst = 0
set worst_at = none
foreach pair n4 n20 n24 p4 p20 p40
  let signed = 1000*(v(ina_$pair)-v(inb_$pair))
  let tail = v(tail_$pair)
  let output = v(outa_$pair)
  echo "pair $pair: tail $&tail V, outputs $&output V"
  echo "offset_signed_mv_$pair = $&signed"
  if abs(signed) > worst
    let worst = abs(signed)
    set worst_at = $pair
  end
end
echo "worst: pair $worst_at"
echo "offset_mv = $&worst"
.endc

.end
