Systematic current ratio error of the mirrors

* Each mirror takes an ideal input current into its diode. Its output is held at the diode
* voltage by a unity-gain copy of v(in), so both devices see the same bias and the ratio
* error is that of the cell alone. Vfeed and Vsense read the input and output currents,
* positive into the drains of n mirrors and out of the drains of p mirrors.
* The input is swept over 2.5 to 20 uA per diode unit.

.param vdd=1.5
.param iunit=5u

* diode units of each cell
.param iin_n1={2*iunit} iin_n2={iunit} iin_n4={iunit}
.param iin_p1={2*iunit} iin_p2={iunit} iin_p4={iunit}

Vdd vdd 0 {vdd}

* n mirrors: input current from vdd, source on ground
Xn1 in_n1 out_n1 0 0 mirror_n_r1_l1
Iin_n1 vdd feed_n1 {iin_n1}
Vfeed_n1 feed_n1 in_n1 0
Ecopy_n1 copy_n1 0 in_n1 0 1
Vsense_n1 copy_n1 out_n1 0

Xn2 in_n2 out_n2 0 0 mirror_n_r2_l0p5
Iin_n2 vdd feed_n2 {iin_n2}
Vfeed_n2 feed_n2 in_n2 0
Ecopy_n2 copy_n2 0 in_n2 0 1
Vsense_n2 copy_n2 out_n2 0

Xn4 in_n4 out_n4 0 0 mirror_n_r4_l2
Iin_n4 vdd feed_n4 {iin_n4}
Vfeed_n4 feed_n4 in_n4 0
Ecopy_n4 copy_n4 0 in_n4 0 1
Vsense_n4 copy_n4 out_n4 0

* p mirrors: input current to ground, source and n-well on vdd
Xp1 in_p1 out_p1 vdd vdd mirror_p_r1_l1
Vfeed_p1 in_p1 feed_p1 0
Iin_p1 feed_p1 0 {iin_p1}
Ecopy_p1 copy_p1 0 in_p1 0 1
Vsense_p1 out_p1 copy_p1 0

Xp2 in_p2 out_p2 vdd vdd mirror_p_r2_l0p5
Vfeed_p2 in_p2 feed_p2 0
Iin_p2 feed_p2 0 {iin_p2}
Ecopy_p2 copy_p2 0 in_p2 0 1
Vsense_p2 out_p2 copy_p2 0

Xp4 in_p4 out_p4 vdd vdd mirror_p_r4_l2
Vfeed_p4 in_p4 feed_p4 0
Iin_p4 feed_p4 0 {iin_p4}
Ecopy_p4 copy_p4 0 in_p4 0 1
Vsense_p4 out_p4 copy_p4 0

.control
* out_units/diode_units of each cell
let ratio_n1 = 1
let ratio_n2 = 2
let ratio_n4 = 4
let ratio_p1 = 1
let ratio_p2 = 2
let ratio_p4 = 4

* signed error of every cell at every current; error_pct is the worst magnitude of all
let currents = vector(4)
compose currents values 2.5e-6 5e-6 10e-6 20e-6
let k = 0
let worst = 0
set worst_at = none
foreach tag i2u5_ i5u_ i10u_ i20u_
  let current = currents[k]
  let current_ua = 1e6*current
  alterparam iunit = $&current
  reset
  op
  foreach mirror n1 n2 n4 p1 p2 p4
    let signed = 100*(i(vsense_$mirror)/(ratio_$mirror*i(vfeed_$mirror)) - 1)
    let diode = v(in_$mirror)
    echo "mirror $mirror at $&current_ua uA per unit: diode at $&diode V"
    echo "error_signed_pct_$tag$mirror = $&signed"
    if abs(signed) > worst
      let worst = abs(signed)
      set worst_at = "$mirror at $&current_ua uA per unit"
    end
  end
  let k = k + 1
end
echo "worst: mirror $worst_at"
echo "error_pct = $&worst"
.endc

.end
