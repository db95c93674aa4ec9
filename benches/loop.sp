Integrator loop phase margin of ota_pin and ota_nin by a two-injection probe

* Each integrator is closed as in vaf_osc: Rint from the timing node to the inverting input,
* Cint from the output back to it, and the drawn comparator on the output, its timing-node
* input held at the threshold so that its pair sits balanced. Cint alone gives no DC
* operating point, so a servo of far below 1 Hz moves the source behind Rint
* until the OTA output sits at the threshold under test. Each side is probed at both ends of
* its threshold window, at the reference that belongs to that end.
*
* The reference reaches inp through a resistor that stands for the string tap and a path of
* its trim tree, and the reference node carries its MiM decoupling capacitor to the nearer
* rail. Each window end is probed at the least and at the largest source resistance of its
* side (python -m lugworm.sizing.budgets source). With the capacitor the least is the harder
* case, because the source's pole then lies nearer the crossover; without it the largest would
* be.

.param vdd=1.5
.param alpha_low=0.236 alpha_high=0.264
.param window_a_low=0.519 window_a_high=0.701
.param window_b_low=0.299 window_b_high=0.481
.param rsource_a_least=120k rsource_a=230k rsource_b_least=179k rsource_b=490k
.param servo_gm=1n servo_c=1m servo_r=1e15 servo_span=0.1

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vwindow_a_low wa_low 0 {window_a_low*vdd}
Vwindow_a_high wa_high 0 {window_a_high*vdd}
Vwindow_b_low wb_low 0 {window_b_low*vdd}
Vwindow_b_high wb_high 0 {window_b_high*vdd}

* Rint of 500 kOhm as ten res_high_po units and Cint of 100 fF
.subckt integrator_network fb inm src
XC fb inm sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XR1 inm r1 0 sky130_fd_pr__res_high_po_0p35 l=49.3
XR2 r1 r2 0 sky130_fd_pr__res_high_po_0p35 l=49.3
XR3 r2 r3 0 sky130_fd_pr__res_high_po_0p35 l=49.3
XR4 r3 r4 0 sky130_fd_pr__res_high_po_0p35 l=49.3
XR5 r4 r5 0 sky130_fd_pr__res_high_po_0p35 l=49.3
XR6 r5 r6 0 sky130_fd_pr__res_high_po_0p35 l=49.3
XR7 r6 r7 0 sky130_fd_pr__res_high_po_0p35 l=49.3
XR8 r7 r8 0 sky130_fd_pr__res_high_po_0p35 l=49.3
XR9 r8 r9 0 sky130_fd_pr__res_high_po_0p35 l=49.3
XR10 r9 src 0 sky130_fd_pr__res_high_po_0p35 l=49.3
.ends integrator_network

* reference behind its source resistance, decoupled by 15.8 x 15.8 um of MiM (0.5 pF)
.subckt reference tap inp rail rsource=100k
Rsource tap inp {rsource}
XCdec inp rail sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
.ends reference

* servo: v(src) = v(ref) plus the integral of servo_gm*(v(out) - target)/servo_c
* The correction is limited to +/-servo_span, because an unlimited servo lets the operating
* point settle on a nonphysical branch with the input pair's gate hundreds of volts away.
.subckt servo out target ref src
Gerror 0 state out target {servo_gm}
Cstate state 0 {servo_c}
Rstate state 0 {servo_r}
Bsrc src 0 v = v(ref) + servo_span*tanh(v(state)/servo_span)
.ends servo

* The loop is broken between the OTA output (out) and the rest of the loop (fb).

* side a, low end of the window
Vref_al ref_al 0 {alpha_low*vdd}
Vtarget_al target_al 0 {window_a_low*vdd}
Xref_al ref_al inp_al 0 reference rsource={rsource_a}
Xota_al inp_al inm_al out_al vdd 0 en ota_pin
Vinj_al fb_al out_al dc 0 ac 0
Iinj_al 0 fb_al dc 0 ac 0
Xnet_al fb_al inm_al src_al integrator_network
Xcomp_al fb_al target_al cout_al vdd 0 en comp_nin
Xservo_al out_al target_al ref_al src_al servo

* side a, high end
Vref_ah ref_ah 0 {alpha_high*vdd}
Vtarget_ah target_ah 0 {window_a_high*vdd}
Xref_ah ref_ah inp_ah 0 reference rsource={rsource_a}
Xota_ah inp_ah inm_ah out_ah vdd 0 en ota_pin
Vinj_ah fb_ah out_ah dc 0 ac 0
Iinj_ah 0 fb_ah dc 0 ac 0
Xnet_ah fb_ah inm_ah src_ah integrator_network
Xcomp_ah fb_ah target_ah cout_ah vdd 0 en comp_nin
Xservo_ah out_ah target_ah ref_ah src_ah servo

* side b, low end
Vref_bl ref_bl 0 {(1 - alpha_high)*vdd}
Vtarget_bl target_bl 0 {window_b_low*vdd}
Xref_bl ref_bl inp_bl vdd reference rsource={rsource_b}
Xota_bl inp_bl inm_bl out_bl vdd 0 en ota_nin
Vinj_bl fb_bl out_bl dc 0 ac 0
Iinj_bl 0 fb_bl dc 0 ac 0
Xnet_bl fb_bl inm_bl src_bl integrator_network
Xcomp_bl fb_bl target_bl cout_bl vdd 0 en comp_pin
Xservo_bl out_bl target_bl ref_bl src_bl servo

* side b, high end
Vref_bh ref_bh 0 {(1 - alpha_low)*vdd}
Vtarget_bh target_bh 0 {window_b_high*vdd}
Xref_bh ref_bh inp_bh vdd reference rsource={rsource_b}
Xota_bh inp_bh inm_bh out_bh vdd 0 en ota_nin
Vinj_bh fb_bh out_bh dc 0 ac 0
Iinj_bh 0 fb_bh dc 0 ac 0
Xnet_bh fb_bh inm_bh src_bh integrator_network
Xcomp_bh fb_bh target_bh cout_bh vdd 0 en comp_pin
Xservo_bh out_bh target_bh ref_bh src_bh servo

* side a, low end of the window, least source
Vref_als ref_als 0 {alpha_low*vdd}
Vtarget_als target_als 0 {window_a_low*vdd}
Xref_als ref_als inp_als 0 reference rsource={rsource_a_least}
Xota_als inp_als inm_als out_als vdd 0 en ota_pin
Vinj_als fb_als out_als dc 0 ac 0
Iinj_als 0 fb_als dc 0 ac 0
Xnet_als fb_als inm_als src_als integrator_network
Xcomp_als fb_als target_als cout_als vdd 0 en comp_nin
Xservo_als out_als target_als ref_als src_als servo

* side a, high end, least source
Vref_ahs ref_ahs 0 {alpha_high*vdd}
Vtarget_ahs target_ahs 0 {window_a_high*vdd}
Xref_ahs ref_ahs inp_ahs 0 reference rsource={rsource_a_least}
Xota_ahs inp_ahs inm_ahs out_ahs vdd 0 en ota_pin
Vinj_ahs fb_ahs out_ahs dc 0 ac 0
Iinj_ahs 0 fb_ahs dc 0 ac 0
Xnet_ahs fb_ahs inm_ahs src_ahs integrator_network
Xcomp_ahs fb_ahs target_ahs cout_ahs vdd 0 en comp_nin
Xservo_ahs out_ahs target_ahs ref_ahs src_ahs servo

* side b, low end, least source
Vref_bls ref_bls 0 {(1 - alpha_high)*vdd}
Vtarget_bls target_bls 0 {window_b_low*vdd}
Xref_bls ref_bls inp_bls vdd reference rsource={rsource_b_least}
Xota_bls inp_bls inm_bls out_bls vdd 0 en ota_nin
Vinj_bls fb_bls out_bls dc 0 ac 0
Iinj_bls 0 fb_bls dc 0 ac 0
Xnet_bls fb_bls inm_bls src_bls integrator_network
Xcomp_bls fb_bls target_bls cout_bls vdd 0 en comp_pin
Xservo_bls out_bls target_bls ref_bls src_bls servo

* side b, high end, least source
Vref_bhs ref_bhs 0 {(1 - alpha_low)*vdd}
Vtarget_bhs target_bhs 0 {window_b_high*vdd}
Xref_bhs ref_bhs inp_bhs vdd reference rsource={rsource_b_least}
Xota_bhs inp_bhs inm_bhs out_bhs vdd 0 en ota_nin
Vinj_bhs fb_bhs out_bhs dc 0 ac 0
Iinj_bhs 0 fb_bhs dc 0 ac 0
Xnet_bhs fb_bhs inm_bhs src_bhs integrator_network
Xcomp_bhs fb_bhs target_bhs cout_bhs vdd 0 en comp_pin
Xservo_bhs out_bhs target_bhs ref_bhs src_bhs servo

.control
op
foreach loop al ah bl bh als ahs bls bhs
  let vc_$loop = v(out_$loop)
  let target_$loop = v(target_$loop)
  let offset_$loop = v(src_$loop) - v(ref_$loop)
end
let low_al = v(wa_low)
let high_al = v(wa_high)
let low_ah = v(wa_low)
let high_ah = v(wa_high)
let low_bl = v(wb_low)
let high_bl = v(wb_high)
let low_bh = v(wb_low)
let high_bh = v(wb_high)
foreach loop al ah bl bh
  let low_{$loop}s = low_$loop
  let high_{$loop}s = high_$loop
end

* voltage injection, then current injection
foreach loop al ah bl bh als ahs bls bhs
  alter vinj_$loop acmag = 1
end
ac dec 100 1k 1g
foreach loop al ah bl bh als ahs bls bhs
  alter vinj_$loop acmag = 0
  alter iinj_$loop acmag = 1
end
ac dec 100 1k 1g

* Middlebrook's combination of the two runs, written without divisions by the forward
* current, which is zero where the OTA output is an ideal source
foreach loop al ah bl bh als ahs bls bhs
  let vr = ac1.v(out_$loop)
  let vf = ac1.v(fb_$loop)
  let ir = i(vinj_$loop)
  let iforward = 1 - ir
  let t = -(vr*ir + iforward*vf)/(ir*vf - vr*iforward + 2*iforward*vf)
  * An ideal output held on a rail gives a loop gain of exactly zero, which db() refuses.
  let level = db(abs(t) + 1e-30)
  let phase = 180/pi*cph(t)

  * lowest margin over every falling unity crossing
  let count = length(level)
  let pm = 1000
  let fc = 0
  let crossings = 0
  let k = 0
  while k < count - 1
    if level[k] >= 0
      if level[k+1] < 0
        let share = level[k]/(level[k] - level[k+1])
        let crossing = 180 + phase[k] + share*(phase[k+1] - phase[k])
        let crossings = crossings + 1
        if crossing < pm
          let pm = crossing
          let fc = frequency[k]*(frequency[k+1]/frequency[k])^share
        end
      end
    end
    let k = k + 1
  end
  if crossings = 0
    let pm = 0
  end

  * The settled output must be the target, and inside the window.
  let vc = 1000*op1.vc_$loop
  let window_ok = 1
  if abs(op1.vc_$loop - op1.target_$loop) > 2m
    let window_ok = 0
  end
  if op1.vc_$loop < op1.low_$loop - 2m
    let window_ok = 0
  end
  if op1.vc_$loop > op1.high_$loop + 2m
    let window_ok = 0
  end
  if window_ok = 0
    let pm = 0
  end

  let offset = 1000*op1.offset_$loop
  let fc_mhz = real(fc)/1e6
  echo "loop $loop: $&crossings falling unity crossings"
  echo "vc_mv = $&vc"
  echo "window_ok = $&window_ok"
  echo "offset_mv = $&offset"
  echo "fc_mhz = $&fc_mhz"
  echo "pm_deg = $&pm"
end
.endc

.end
