comparator input pairs and their tails, headroom at the lowest thresholds

.param vdd = 1.35
.param load = 0.5
.param second = 0.66

* Each pair is one half with half the tail current forced into its source, so the
* source settles where the tail would sit. Headroom is measured from the pair's own
* rail (vss for NMOS, vdd for PMOS), and so is rail, the gate's distance from it.
.subckt nhalf drain gate headroom w=20 current=2.5u
X1 drain gate headroom 0 sky130_fd_pr__nfet_01v8_lvt w={w} l=0.35
I1 headroom 0 {current}
.ends

.subckt phalf drain gate headroom vdd w=20 current=2.5u
X1 drain gate source vdd sky130_fd_pr__pfet_01v8_lvt w={w} l=0.35
I1 vdd source {current}
E1 headroom 0 vdd source 1
.ends

* the same with its n-well on its source
.subckt phalf_tied drain gate headroom vdd w=20 current=2.5u
X1 drain gate source source sky130_fd_pr__pfet_01v8_lvt w={w} l=0.35
I1 vdd source {current}
E1 headroom 0 vdd source 1
.ends

* tail mirrors, the output drain brought out
.subckt ntail out vdd w=5 length=1 current=5u
I1 vdd gate {current}
XD gate gate 0 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={length}
XO out gate 0 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={length}
.ends

.subckt ptail out vdd w=5 length=1 current=5u
I1 gate 0 {current}
XD gate gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w} l={length}
XO out gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w} l={length}
.ends

Vdd vdd 0 {vdd}
Btemp temp_sense 0 v = temper
Vedge edge 0 {0.525*vdd}
Vsecond low 0 {second}

* pair gates
Vrail rail 0 0.7
En gn 0 rail 0 1
Ep vdd gp rail 0 1
Vdn dn 0 {vdd - load}
Vdp dp 0 {load}

* pairs, named by flavour, width and whole tail current
Xn4_5 dn gn hn4_5 nhalf w=4 current=2.5u
Xn4_10 dn gn hn4_10 nhalf w=4 current=5u
Xn20_5 dn gn hn20_5 nhalf w=20 current=2.5u
Xn20_10 dn gn hn20_10 nhalf w=20 current=5u
Xn40_5 dn gn hn40_5 nhalf w=40 current=2.5u
Xn40_10 dn gn hn40_10 nhalf w=40 current=5u
Xp4_5 dp gp hp4_5 vdd phalf w=4 current=2.5u
Xp4_10 dp gp hp4_10 vdd phalf w=4 current=5u
Xp20_5 dp gp hp20_5 vdd phalf w=20 current=2.5u
Xp20_10 dp gp hp20_10 vdd phalf w=20 current=5u
Xp40_5 dp gp hp40_5 vdd phalf w=40 current=2.5u
Xp40_10 dp gp hp40_10 vdd phalf w=40 current=5u
Xp40_20 dp gp hp40_20 vdd phalf w=40 current=10u
Xp80_20 dp gp hp80_20 vdd phalf w=80 current=10u
Xp40t_20 dp gp hp40t_20 vdd phalf_tied w=40 current=10u
Xp80t_20 dp gp hp80t_20 vdd phalf_tied w=80 current=10u
Xp80_15 dp gp hp80_15 vdd phalf w=80 current=7.5u
Xp80t_15 dp gp hp80t_15 vdd phalf_tied w=80 current=7.5u
Xp20t_5 dp gp hp20t_5 vdd phalf_tied w=20 current=2.5u
Xp40t_5 dp gp hp40t_5 vdd phalf_tied w=40 current=2.5u
Xp20t_10 dp gp hp20t_10 vdd phalf_tied w=20 current=5u
Xp40t_10 dp gp hp40t_10 vdd phalf_tied w=40 current=5u
Xp80t_5 dp gp hp80t_5 vdd phalf_tied w=80 current=2.5u
Xp80_5 dp gp hp80_5 vdd phalf w=80 current=2.5u

* tail drains, swept from their own rail; L = 1 unless the tag gives it
Vdrop drop 0 0.4
Epdrop vdd pdrop drop 0 1
Xtn2_5 otn2_5 vdd ntail w=2 current=5u
Xtn2_10 otn2_10 vdd ntail w=2 current=10u
Xtn5_5 otn5_5 vdd ntail w=5 current=5u
Xtn5_10 otn5_10 vdd ntail w=5 current=10u
Xtn10_5 otn10_5 vdd ntail w=10 current=5u
Xtn10_10 otn10_10 vdd ntail w=10 current=10u
Xtn20_5 otn20_5 vdd ntail w=20 current=5u
Xtn20_10 otn20_10 vdd ntail w=20 current=10u
Xtn40_5 otn40_5 vdd ntail w=40 current=5u
Xtn40_10 otn40_10 vdd ntail w=40 current=10u
Vtn2_5 drop otn2_5 0
Vtn2_10 drop otn2_10 0
Vtn5_5 drop otn5_5 0
Vtn5_10 drop otn5_10 0
Vtn10_5 drop otn10_5 0
Vtn10_10 drop otn10_10 0
Vtn20_5 drop otn20_5 0
Vtn20_10 drop otn20_10 0
Vtn40_5 drop otn40_5 0
Vtn40_10 drop otn40_10 0
Xtn20l2_10 otn20l2_10 vdd ntail w=20 length=2 current=10u
Vtn20l2_10 drop otn20l2_10 0
Xtp2_5 otp2_5 vdd ptail w=2 current=5u
Xtp2_10 otp2_10 vdd ptail w=2 current=10u
Xtp5_5 otp5_5 vdd ptail w=5 current=5u
Xtp5_10 otp5_10 vdd ptail w=5 current=10u
Xtp10_5 otp10_5 vdd ptail w=10 current=5u
Xtp10_10 otp10_10 vdd ptail w=10 current=10u
Xtp20_5 otp20_5 vdd ptail w=20 current=5u
Xtp20_10 otp20_10 vdd ptail w=20 current=10u
Xtp40_5 otp40_5 vdd ptail w=40 current=5u
Xtp40_10 otp40_10 vdd ptail w=40 current=10u
Vtp2_5 otp2_5 pdrop 0
Vtp2_10 otp2_10 pdrop 0
Vtp5_5 otp5_5 pdrop 0
Vtp5_10 otp5_10 pdrop 0
Vtp10_5 otp10_5 pdrop 0
Vtp10_10 otp10_10 pdrop 0
Vtp20_5 otp20_5 pdrop 0
Vtp20_10 otp20_10 pdrop 0
Vtp40_5 otp40_5 pdrop 0
Vtp40_10 otp40_10 pdrop 0
Xtp88l2_10 otp88l2_10 vdd ptail w=88 length=2 current=10u
Vtp88l2_10 otp88l2_10 pdrop 0
Xtp176l2_20 otp176l2_20 vdd ptail w=176 length=2 current=20u
Vtp176l2_20 otp176l2_20 pdrop 0
Xtp132l2_15 otp132l2_15 vdd ptail w=132 length=2 current=15u
Vtp132l2_15 otp132l2_15 pdrop 0
Xtp60l2_5 otp60l2_5 vdd ptail w=60 length=2 current=5u
Vtp60l2_5 otp60l2_5 pdrop 0

.control
set num_threads = 1
set rndseed = 1
set noaskquit

* corner checks and the two thresholds
op
let t = v(temp_sense)
let supply = v(vdd)
let edge = v(edge)
let low = v(low)
set edge = "$&edge"
set low = "$&low"
echo "temp_c = $&t"
echo "vdd = $&supply"
echo "rail_edge = $edge"
echo "rail_low = $low"

* BSIM vdsat of each tail output at 0.4 V from its rail
foreach tag tn2_5 tn2_10 tn5_5 tn5_10 tn10_5 tn10_10 tn20_5 tn20_10 tn40_5 tn40_10 tn20l2_10
  let vdsat = @m.x{$tag}.xo.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  echo "vdsat_{$tag} = $&vdsat"
end
foreach tag tp2_5 tp2_10 tp5_5 tp5_10 tp10_5 tp10_10 tp20_5 tp20_10 tp40_5 tp40_10 tp88l2_10 tp176l2_20 tp132l2_15 tp60l2_5
  let vdsat = abs(@m.x{$tag}.xo.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "vdsat_{$tag} = $&vdsat"
end

* Tail voltage at which the output current falls 5 % below the straight line through its
* values at 0.4 and 0.6 V. The output conductance alone takes 5 % off over 0.2 V, so a
* plain 95 % point would mark the slope rather than the knee.
dc Vdrop 0 0.6 1m
foreach tag tn2_5 tn2_10 tn5_5 tn5_10 tn10_5 tn10_10 tn20_5 tn20_10 tn40_5 tn40_10 tn20l2_10 tp2_5 tp2_10 tp5_5 tp5_10 tp10_5 tp10_10 tp20_5 tp20_10 tp40_5 tp40_10 tp88l2_10 tp176l2_20 tp132l2_15 tp60l2_5
  let current = i(v{$tag})
  let slope = (current[600] - current[400])/0.2
  let ratio = current/(current[600] + slope*(v(drop) - 0.6))
  meas dc vmin_{$tag} when ratio = 0.95
end

* pair headroom and Vgs at both thresholds, and the rail that leaves a given headroom
dc Vrail -0.3 1.3 1m
foreach tag n4_5 n4_10 n20_5 n20_10 n40_5 n40_10 p4_5 p4_10 p20_5 p20_10 p40_5 p40_10 p40_20 p80_20 p40t_20 p80t_20 p80_15 p80t_15 p20t_5 p40t_5 p20t_10 p40t_10 p80t_5 p80_5
  meas dc tail_{$tag}_edge find v(h{$tag}) at=$edge
  meas dc tail_{$tag}_low find v(h{$tag}) at=$low
  let vgs = $edge - tail_{$tag}_edge
  echo "vgs_{$tag}_edge = $&vgs"
  let vgs = $low - tail_{$tag}_low
  echo "vgs_{$tag}_low = $&vgs"
  foreach mv 050 075 100 125 150 175 200 225 250 275 300 325 350
    meas dc rail_{$tag}_h{$mv} when v(h{$tag}) = 0.{$mv}
  end
end
.endc

.end
