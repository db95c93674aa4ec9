Comparator delay, kickback, reset and supply current of comp_nin and comp_pin

* The threshold sits on inp and the timing node on inm, as in vaf_osc. The timing node is a
* ramp of the slope at the peak of the chosen core (python -m lugworm.sizing.choice), which
* crosses the threshold at tcross. Each comparator is run at both ends and the middle of its
* threshold window. Delay runs from the crossing to the falling edge of out through vdd/2.

.param vdd=1.5
.param slope=0.0205
.param lead=0.08
.param tcross={1n + lead/slope*1n}
.param tstop=32n
.param cload=10f
.param hold=6n
.param window_n_low=0.519 window_n_mid=0.61 window_n_high=0.701
.param window_p_low=0.299 window_p_mid=0.39 window_p_high=0.481

Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* A comparator that never decides still gives a falling edge, at 0.5 ns before tstop, so its
* delay reads far past any budget instead of voiding the run. The edge is held off for the
* first 2 ns, so that an out already low gives an edge too; such a delay is set past any
* budget below, as is one whose out dips below vdd/2 before the crossing.
.subckt probe out seen
Bseen seen 0 v = min(max(v(out), {vdd}*u(2n - time)), {vdd}*({tstop} - time)/1n)
.ends probe

* The same for the return of out after the node has gone back: low until the node turns at
* tcross + hold, then out, and high from 0.5 ns before tstop if out never rose.
.subckt probe_up out seen
Bseen seen 0 v = u(time - {tcross} - {hold})*max(v(out), {vdd}*(time - {tstop} + 1n)/1n)
.ends probe_up

* delay instances, side a rising through its threshold and side b falling
Vthreshold_nl threshold_nl 0 {window_n_low*vdd}
Vnode_nl drive_nl 0 pwl(0 {(window_n_low - lead)*vdd} 1n {(window_n_low - lead)*vdd} {tcross + lead/slope*1n} {(window_n_low + lead)*vdd})
Vsense_nl drive_nl node_nl 0
Xnl threshold_nl node_nl out_nl vdd 0 en comp_nin
Cnl out_nl 0 {cload}
Xprobe_nl out_nl seen_nl probe

Vthreshold_nm threshold_nm 0 {window_n_mid*vdd}
Vnode_nm drive_nm 0 pwl(0 {(window_n_mid - lead)*vdd} 1n {(window_n_mid - lead)*vdd} {tcross + lead/slope*1n} {(window_n_mid + lead)*vdd})
Vsense_nm drive_nm node_nm 0
Xnm threshold_nm node_nm out_nm vdd 0 en comp_nin
Cnm out_nm 0 {cload}
Xprobe_nm out_nm seen_nm probe

Vthreshold_nh threshold_nh 0 {window_n_high*vdd}
Vnode_nh drive_nh 0 pwl(0 {(window_n_high - lead)*vdd} 1n {(window_n_high - lead)*vdd} {tcross + lead/slope*1n} {(window_n_high + lead)*vdd})
Vsense_nh drive_nh node_nh 0
Xnh threshold_nh node_nh out_nh vdd 0 en comp_nin
Cnh out_nh 0 {cload}
Xprobe_nh out_nh seen_nh probe

Vthreshold_pl threshold_pl 0 {window_p_low*vdd}
Vnode_pl drive_pl 0 pwl(0 {(window_p_low + lead)*vdd} 1n {(window_p_low + lead)*vdd} {tcross + lead/slope*1n} {(window_p_low - lead)*vdd})
Vsense_pl drive_pl node_pl 0
Xpl threshold_pl node_pl out_pl vdd 0 en comp_pin
Cpl out_pl 0 {cload}
Xprobe_pl out_pl seen_pl probe

Vthreshold_pm threshold_pm 0 {window_p_mid*vdd}
Vnode_pm drive_pm 0 pwl(0 {(window_p_mid + lead)*vdd} 1n {(window_p_mid + lead)*vdd} {tcross + lead/slope*1n} {(window_p_mid - lead)*vdd})
Vsense_pm drive_pm node_pm 0
Xpm threshold_pm node_pm out_pm vdd 0 en comp_pin
Cpm out_pm 0 {cload}
Xprobe_pm out_pm seen_pm probe

Vthreshold_ph threshold_ph 0 {window_p_high*vdd}
Vnode_ph drive_ph 0 pwl(0 {(window_p_high + lead)*vdd} 1n {(window_p_high + lead)*vdd} {tcross + lead/slope*1n} {(window_p_high - lead)*vdd})
Vsense_ph drive_ph node_ph 0
Xph threshold_ph node_ph out_ph vdd 0 en comp_pin
Cph out_ph 0 {cload}
Xprobe_ph out_ph seen_ph probe

* reset and first decision: the inputs start on the wrong side while en is low, move to the
* reset levels of vaf_osc (side a node at vss, side b node at vdd) at 4 ns, en rises at 8 ns,
* and the node then ramps through the middle of the window, crossing at 20 ns
Ven_reset en_reset 0 pwl(0 0 8n 0 8.1n {vdd})
Vthreshold_rn rn_threshold 0 {window_n_mid*vdd}
Vnode_rn rn_in 0 pwl(0 {vdd} 4n {vdd} 4.1n 0 12n 0 12.1n {(window_n_mid - 8*slope)*vdd} 28.1n {(window_n_mid + 8*slope)*vdd})
Xrn rn_threshold rn_in out_rn vdd 0 en_reset comp_nin
Crn out_rn 0 {cload}
Vthreshold_rp rp_threshold 0 {window_p_mid*vdd}
Vnode_rp rp_in 0 pwl(0 0 4n 0 4.1n {vdd} 12n {vdd} 12.1n {(window_p_mid + 8*slope)*vdd} 28.1n {(window_p_mid - 8*slope)*vdd})
Xrp rp_threshold rp_in out_rp vdd 0 en_reset comp_pin
Crp out_rp 0 {cload}

* supply current and recovery over one period of 31.25 ns: the node stays past its threshold
* for hold, longer than the largest delay of the rows plus the latch, as until the discharge
* switch pulls it back; the current is averaged from 0.5 ns on
Vnode_sn node_sn 0 pwl(0 {(window_n_mid - lead)*vdd} 1n {(window_n_mid - lead)*vdd} {tcross + hold} {(window_n_mid + hold*slope/1n)*vdd} {tcross + hold + 0.5n} {(window_n_mid - 0.25)*vdd})
Vsupply_n vdd supply_n 0
Xsn threshold_nm node_sn out_sn supply_n 0 en comp_nin
Csn out_sn 0 {cload}
Xprobe_sn out_sn up_sn probe_up
Vnode_sp node_sp 0 pwl(0 {(window_p_mid + lead)*vdd} 1n {(window_p_mid + lead)*vdd} {tcross + hold} {(window_p_mid - hold*slope/1n)*vdd} {tcross + hold + 0.5n} {(window_p_mid + 0.25)*vdd})
Vsupply_p vdd supply_p 0
Xsp threshold_pm node_sp out_sp supply_p 0 en comp_pin
Csp out_sp 0 {cload}
Xprobe_sp out_sp up_sp probe_up

.csparam supply = {vdd}
.csparam tcross = {tcross}
.csparam tstop = {tstop}
.csparam hold = {hold}
.csparam threshold_n = {window_n_mid*vdd}
.csparam threshold_p = {window_p_mid*vdd}

.control
tran 5p $&tstop 0 10p
let tx = $&tcross
let half = $&supply/2
let before = tx - 2n
let after = tx + 6n

* delay and kickback at both ends and the middle of each window
foreach run nl nm nh
  meas tran tfall when v(seen_$run) = $&half fall = 1
  meas tran early min v(out_$run) from = 1n to = $&tx
  meas tran inode find i(vsense_$run) at = $&before
  meas tran qnode integ i(vsense_$run) from = $&before to = $&after
  let delay = 1e9*(tfall - tx)
  if early < half
    let delay = 1e9*($&tstop - tx)
  end
  let kick = 1e15*(qnode - inode*8n)
  echo "delay_nin_ns = $&delay"
  echo "kick_nin_fc = $&kick"
end
foreach run pl pm ph
  meas tran tfall when v(seen_$run) = $&half fall = 1
  meas tran early min v(out_$run) from = 1n to = $&tx
  meas tran inode find i(vsense_$run) at = $&before
  meas tran qnode integ i(vsense_$run) from = $&before to = $&after
  let delay = 1e9*(tfall - tx)
  if early < half
    let delay = 1e9*($&tstop - tx)
  end
  let kick = 1e15*(qnode - inode*8n)
  echo "delay_pin_ns = $&delay"
  echo "kick_pin_fc = $&kick"
end

* out held high while en is low, no early decision after en rises, one decision after 20 ns
let high = 0.9*$&supply
let low = 0.1*$&supply
foreach run rn rp
  meas tran held min v(out_$run) from = 1n to = 8n
  meas tran waited min v(out_$run) from = 8n to = 20n
  meas tran decided min v(out_$run) from = 20n to = 30n
  let reset_ok = 1
  if held < high
    let reset_ok = 0
  end
  if waited < high
    let reset_ok = 0
  end
  if decided > low
    let reset_ok = 0
  end
  echo "reset $run: held $&held V, waited $&waited V, decided $&decided V"
  echo "reset_ok = $&reset_ok"
end

* recovery: from the node's return through its threshold to out high again, which must come
* before the other comparator decides, about half a period later
let back_from = tx + 2n
meas tran tnode_n when v(node_sn) = $&threshold_n fall = 1 from = $&back_from
meas tran tout_n when v(up_sn) = $&half rise = 1 from = $&back_from
meas tran tnode_p when v(node_sp) = $&threshold_p rise = 1 from = $&back_from
meas tran tout_p when v(up_sp) = $&half rise = 1 from = $&back_from
* a comparator that has not decided when its node turns reads as recovering at tstop
let turn = tx + $&hold
meas tran held_n find v(out_sn) at = $&turn
meas tran held_p find v(out_sp) at = $&turn
let recover = 1e9*(tout_n - tnode_n)
if held_n > half
  let recover = 1e9*($&tstop - tnode_n)
end
echo "recover_nin_ns = $&recover"
let recover = 1e9*(tout_p - tnode_p)
if held_p > half
  let recover = 1e9*($&tstop - tnode_p)
end
echo "recover_pin_ns = $&recover"

* supply current over one period
meas tran idd_n avg i(vsupply_n) from = 0.5n to = 31.75n
meas tran idd_p avg i(vsupply_p) from = 0.5n to = 31.75n
let idd_nin = 1e6*idd_n
let idd_pin = 1e6*idd_p
let idd = idd_nin + idd_pin
echo "idd_nin_ua = $&idd_nin"
echo "idd_pin_ua = $&idd_pin"
echo "idd_ua = $&idd"
.endc

.end
