ideal two-integrator single-edge oscillator, switch overlap against period

.param vsup = 1.5
.param alpha = 0.25
.param tau = 13.9n
.param ratio = 6
.param cap = 200f
.param r12 = {tau/cap}
.param r1 = {r12/ratio}
.param r2 = {r12 - r1}
.param rint = 200k
.param cint = 0.5p
.param ron = 1
.param roff = 1g
.param width = 1m
.param overlap = 0
.param same_edge = 0
.param skew = 0
.param stretch = 0

vdd vdd 0 {vsup}

* A switch conducts only past half of its control signal. With a linear
* conductance the switches began to act while the latch was still in transit
* and held the comparator at its threshold.
.func on(k) = {0.5*(1 + tanh((k - 0.5)/0.02))}

* side a, referred to vss
bs2a vdd tapa i = v(vdd, tapa)*(on(v(k2a))/ron + 1/roff)
r2a tapa mida {r2}
bs1a mida 0 i = v(mida)*(on(v(k1a))/ron + 1/roff)
r1a mida vosca {r1}
ca vosca 0 {cap}

* side b, referred to vdd
bs2b tapb 0 i = v(tapb)*(on(v(k2b))/ron + 1/roff)
r2b midb tapb {r2}
bs1b vdd midb i = v(vdd, midb)*(on(v(k1b))/ron + 1/roff)
r1b voscb midb {r1}
cb vdd voscb {cap}

* integrators, inverting and without load on the timing nodes
bia vca 0 i = (v(vosca) - alpha*vsup)/rint
cia vca 0 {cint}
bib vcb 0 i = (v(voscb) - (1 - alpha)*vsup)/rint
cib vcb 0 {cint}

* comparators, latch and switch edges
bca cmpa 0 v = 0.5*(1 + tanh((v(vosca) - v(vca))/width))
bcb cmpb 0 v = 0.5*(1 + tanh((v(vcb) - v(voscb))/width))
asense [cmpa cmpb] [seta reseta] sense
alatch seta reseta one zero zero ssc_d nssc_d latch
aone one high
azero zero low
aearly ssc_d early_d early
alate ssc_d late_d late
as1a ssc_d s1a_d s1a
adrive [ssc_d early_d late_d s1a_d] [ssc early late s1a] drive

.model sense adc_bridge(in_low = 0.5 in_high = 0.5 rise_delay = 1p fall_delay = 1p)
.model latch d_srlatch(ic = 0 sr_delay = 10p enable_delay = 10p set_delay = 10p reset_delay = 10p rise_delay = 1p fall_delay = 1p)
.model high d_pullup
.model low d_pulldown
.model early d_buffer(rise_delay = 100p fall_delay = 100p)
.model late d_buffer(rise_delay = {100p + overlap} fall_delay = {100p + overlap})
.model s1a d_buffer(rise_delay = {100p + skew} fall_delay = {100p + skew + stretch})
.model drive dac_bridge(out_low = 0 out_high = 1 t_rise = 20p t_fall = 20p)

* switch controls, 1 is on
bn early_n 0 v = max(v(early), v(late))
bp early_p 0 v = 1 - min(v(early), v(late))
bk1a k1a 0 v = same_edge > 0 ? v(s1a) : v(early_n)
bk2b k2b 0 v = v(early_n)
bk2a k2a 0 v = v(early_p)
bk1b k1b 0 v = same_edge > 0 ? 1 - v(early) : v(early_p)

* near the solved steady state without overlap
.ic v(vosca) = 0.0012 v(voscb) = 1.4988 v(vca) = 1.013 v(vcb) = 0.487

.control
set num_threads = 1
set rndseed = 1
set noaskquit

* overlap as planned, S1 on the common edge, S1a delayed or stretched
let cases = 8
let overlaps = vector(8)
let edges = vector(8)
let skews = vector(8)
let stretches = vector(8)
compose overlaps values 0 0.1n 0.3n 0.1n 0.3n 0.3n 0 0
compose edges values 0 0 0 1 1 1 1 1
compose skews values 0 0 0 0 0 0.2n 0 0.3n
compose stretches values 0 0 0 0 0 0 0.1n 0
let periods = vector(8)
let settles = vector(8)

let i = 0
while i < cases
  let o = overlaps[i]
  let e = edges[i]
  let s = skews[i]
  let t = stretches[i]
  alterparam overlap = $&o
  alterparam same_edge = $&e
  alterparam skew = $&s
  alterparam stretch = $&t
  reset
  tran 10p 7u 0 20p
  meas tran t100 when v(ssc) = 0.5 rise = 100
  meas tran t150 when v(ssc) = 0.5 rise = 150
  meas tran t200 when v(ssc) = 0.5 rise = 200
  let p = (t200 - t150)/50
  let q = 1e6*abs((t200 - t150) - (t150 - t100))/(t200 - t150)
  set pval = "$&p"
  set qval = "$&q"
  setplot const
  destroy all
  let periods[i] = $pval
  let settles[i] = $qval
  let i = i + 1
end

let base = periods[0]
let shift = 100*(periods/base - 1)
let period_ns = 1e9*base
let overlap_100p_ns = 1e9*periods[1]
let overlap_300p_ns = 1e9*periods[2]
let slope_100p = (periods[1] - base)/0.1n
let slope_300p = (periods[2] - base)/0.3n
let overlap_100p_pct = shift[1]
let overlap_300p_pct = shift[2]
let same_edge_100p_pct = shift[3]
let same_edge_300p_pct = shift[4]
let s1a_delay_200p_pct = shift[5]
let s1a_stretch_100p_pct = shift[6]
let s1a_gap_300p_pct = shift[7]
let settle_max = maximum(settles)

echo "period_ns = $&period_ns"
echo "period_overlap_100p_ns = $&overlap_100p_ns"
echo "period_overlap_300p_ns = $&overlap_300p_ns"
echo "shift_overlap_100p_pct = $&overlap_100p_pct"
echo "shift_overlap_300p_pct = $&overlap_300p_pct"
echo "slope_overlap_100p = $&slope_100p"
echo "slope_overlap_300p = $&slope_300p"
echo "shift_same_edge_100p_pct = $&same_edge_100p_pct"
echo "shift_same_edge_300p_pct = $&same_edge_300p_pct"
echo "shift_s1a_delay_200p_pct = $&s1a_delay_200p_pct"
echo "shift_s1a_stretch_100p_pct = $&s1a_stretch_100p_pct"
echo "shift_s1a_gap_300p_pct = $&s1a_gap_300p_pct"
echo "settle_max_ppm = $&settle_max"
.endc
.end
