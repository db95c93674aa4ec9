Input offset change of ota_pin and ota_nin from -40 to 125 C at both ends of the window

* Each OTA is held at its output target by a DC servo on inm, as in the open-loop
* characterisation, at both ends of its window with the reference that goes with that end.
* The deck sets the temperature itself: the corner brings process, passives and supply.
* A change of dV at the input moves alpha by dV/vdd, and the period by 9.13 times that
* (the sizing notes). The whole sensitivity is charged to each OTA, so the two together
* stay within the line however their changes add.

.param vdd=1.5 sensitivity=9.13
.param alpha_low=0.236 alpha_high=0.264
.param window_a_low=0.519 window_a_high=0.701
.param window_b_low=0.299 window_b_high=0.481

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vsensitivity sensitivity 0 {sensitivity}

* OTA held at target by a servo with a time constant of 1e9 s
.subckt held ref target inm out
Rfeed out slow 1g
Cfeed slow 0 1
Eservo inm ref slow target 1
Cload out 0 150f
.ends held

* side a
Vref_al ref_al 0 {alpha_low*vdd}
Vtarget_al target_al 0 {window_a_low*vdd}
Xota_al ref_al inm_al out_al vdd 0 en ota_pin
Xservo_al ref_al target_al inm_al out_al held

Vref_ah ref_ah 0 {alpha_high*vdd}
Vtarget_ah target_ah 0 {window_a_high*vdd}
Xota_ah ref_ah inm_ah out_ah vdd 0 en ota_pin
Xservo_ah ref_ah target_ah inm_ah out_ah held

* side b
Vref_bl ref_bl 0 {(1 - alpha_high)*vdd}
Vtarget_bl target_bl 0 {window_b_low*vdd}
Xota_bl ref_bl inm_bl out_bl vdd 0 en ota_nin
Xservo_bl ref_bl target_bl inm_bl out_bl held

Vref_bh ref_bh 0 {(1 - alpha_low)*vdd}
Vtarget_bh target_bh 0 {window_b_high*vdd}
Xota_bh ref_bh inm_bh out_bh vdd 0 en ota_nin
Xservo_bh ref_bh target_bh inm_bh out_bh held

.control
option temp=-40
op
option temp=125
op

foreach loop al ah bl bh
  let cold = 1000*(op1.v(inm_$loop) - op1.v(ref_$loop))
  let hot = 1000*(op2.v(inm_$loop) - op2.v(ref_$loop))
  let share = 100*op2.v(sensitivity)*abs(hot - cold)/(1000*op2.v(vdd))
  let share_$loop = share
  echo "offset_cold_mv_$loop = $&cold"
  echo "offset_hot_mv_$loop = $&hot"
  echo "change_pct_$loop = $&share"
end

* worse window end of each OTA
let pin = share_al
if share_ah > pin
  let pin = share_ah
end
let nin = share_bl
if share_bh > nin
  let nin = share_bh
end
echo "pin_change_pct = $&pin"
echo "nin_change_pct = $&nin"
.endc

.end
