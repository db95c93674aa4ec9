off current of single switches, a PMOS T-switch and a trim-tree half

.param vdd = 1.5
.param far = 0.8
.param tap = 0.25
.param step = 0.028
.param w_switch = 28

* The default gmin of 1 pS across every junction would read as 1 pA of leakage, which is
* the size of the currents read here.
.option gmin = 1e-15

* Plain devices of 10 um, gate on their source, drain junction left out, drain Vds or Vsd
* from their own rail. Named by flavour, L and Vds.
.subckt plain_n drain l=0.35
X1 drain 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l={l}
.ends

.subckt plain_p drain vdd l=0.35
X1 drain vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l={l}
.ends

Vdd vdd 0 {vdd}
Btemp temp_sense 0 v = temper
Bwidth width_sense 0 v = {w_switch}
Vn0v8 n0v8 0 0.8
Vn0v4 n0v4 0 0.4
Vp0v8 vdd p0v8 0.8
Vp0v4 vdd p0v4 0.4

Xn_l0p35_0v8 dn_l0p35_0v8 plain_n l=0.35
Xn_l0p5_0v8 dn_l0p5_0v8 plain_n l=0.5
Xn_l1_0v8 dn_l1_0v8 plain_n l=1
Xn_l0p35_0v4 dn_l0p35_0v4 plain_n l=0.35
Xn_l0p5_0v4 dn_l0p5_0v4 plain_n l=0.5
Xn_l1_0v4 dn_l1_0v4 plain_n l=1
Vn_l0p35_0v8 n0v8 dn_l0p35_0v8 0
Vn_l0p5_0v8 n0v8 dn_l0p5_0v8 0
Vn_l1_0v8 n0v8 dn_l1_0v8 0
Vn_l0p35_0v4 n0v4 dn_l0p35_0v4 0
Vn_l0p5_0v4 n0v4 dn_l0p5_0v4 0
Vn_l1_0v4 n0v4 dn_l1_0v4 0

Xp_l0p35_0v8 dp_l0p35_0v8 vdd plain_p l=0.35
Xp_l0p5_0v8 dp_l0p5_0v8 vdd plain_p l=0.5
Xp_l1_0v8 dp_l1_0v8 vdd plain_p l=1
Xp_l0p35_0v4 dp_l0p35_0v4 vdd plain_p l=0.35
Xp_l0p5_0v4 dp_l0p5_0v4 vdd plain_p l=0.5
Xp_l1_0v4 dp_l1_0v4 vdd plain_p l=1
Vp_l0p35_0v8 dp_l0p35_0v8 p0v8 0
Vp_l0p5_0v8 dp_l0p5_0v8 p0v8 0
Vp_l1_0v8 dp_l1_0v8 p0v8 0
Vp_l0p35_0v4 dp_l0p35_0v4 p0v4 0
Vp_l0p5_0v4 dp_l0p5_0v4 p0v4 0
Vp_l1_0v4 dp_l1_0v4 p0v4 0

* S1b, off, into a node held at vdd - far. The junction variant carries the diffusion of
* one finger with 0.29 um of contacted drain, which the extracted device will replace.
.param ad_switch = {0.29*w_switch}
.param pd_switch = {2*(w_switch + 0.29)}
Vfar vdd far {far}
Xplain dplain vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w_switch} l=0.35
Vplain dplain far 0
Xplainj dplainj vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w_switch} l=0.35
+ ad={ad_switch} as={ad_switch} pd={pd_switch} ps={pd_switch}
Vplainj dplainj far 0

* T-switch, off, middle held at vss
Xtouter mid vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w_switch} l=0.35
Xtinner dtee vdd mid vdd sky130_fd_pr__pfet_01v8_lvt w={w_switch} l=0.35
Xthold mid vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
Vtee dtee far 0
Xtouterj midj vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w_switch} l=0.35
+ ad={ad_switch} as={ad_switch} pd={pd_switch} ps={pd_switch}
Xtinnerj dteej vdd midj vdd sky130_fd_pr__pfet_01v8_lvt w={w_switch} l=0.35
+ ad={ad_switch} as={ad_switch} pd={pd_switch} ps={pd_switch}
Xtholdj midj vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Vteej dteej far 0

* Trim-tree halves of 1/1, off, between a deselected tap and the node that feeds the OTA
* gate, at vrefa (tap) and vrefb (1 - tap). The node is held here and its current read.
Vtapa tapa 0 {tap*vdd}
Vnexta nexta 0 {(tap + step)*vdd}
Vtapb tapb 0 {(1 - tap)*vdd}
Vnextb nextb 0 {(1 - tap - step)*vdd}
Xtrimpa nexta vdd dtrimpa vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Vtrimpa dtrimpa tapa 0
Xtrimpb nextb vdd dtrimpb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Vtrimpb dtrimpb tapb 0
Xtrimna nexta 0 dtrimna 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Vtrimna dtrimna tapa 0
Xtrimnb nextb 0 dtrimnb 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Vtrimnb dtrimnb tapb 0

.control
set num_threads = 1
set rndseed = 1
set noaskquit

op
let t = v(temp_sense)
let supply = v(vdd)
echo "temp_c = $&t"
echo "vdd = $&supply"
let width = v(width_sense)
echo "w_switch_um = $&width"

* off current per um, from the drain into its rail
foreach tag n_l0p35_0v8 n_l0p5_0v8 n_l1_0v8 n_l0p35_0v4 n_l0p5_0v4 n_l1_0v4
  let leak = 1e9*i(v{$tag})/10
  echo "ioff_{$tag}_na_um = $&leak"
end
foreach tag p_l0p35_0v8 p_l0p5_0v8 p_l1_0v8 p_l0p35_0v4 p_l0p5_0v4 p_l1_0v4
  let leak = 1e9*i(v{$tag})/10
  echo "ioff_{$tag}_na_um = $&leak"
end

* current into the far node, positive from the switch
let leak = 1e9*i(vplain)
echo "plain_na = $&leak"
let leak = 1e9*i(vplainj)
echo "plain_junction_na = $&leak"
let leak = 1e9*i(vtee)
echo "tee_na = $&leak"
let leak = 1e9*i(vteej)
echo "tee_junction_na = $&leak"
let level = 1000*v(midj)
echo "tee_mid_mv = $&level"

* current into the reference node, positive into it
let leak = 1e12*i(vtrimpa)
echo "trim_p_vrefa_pa = $&leak"
let leak = 1e12*i(vtrimpb)
echo "trim_p_vrefb_pa = $&leak"
let leak = 1e12*i(vtrimna)
echo "trim_n_vrefa_pa = $&leak"
let leak = 1e12*i(vtrimnb)
echo "trim_n_vrefb_pa = $&leak"
.endc

.end
