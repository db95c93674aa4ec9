ideal two-integrator single-edge oscillator, period against the sizing solver

.param vsup = 1.5
.param alpha = 0.25
.param tau = 13.88359n
.param ratio = 6
.param cap = 200f
.param r12 = {tau/cap}
.param r1 = {r12/ratio}
.param r2 = {r12 - r1}
.param rint = 500k
.param cint = 0.1p
.param cin = 0
.param tcomp = 1n
.param gbw = 50meg
.param gain = 1e4
.param chain = 0.3n
.param ron = 1
.param roff = 1t
.param width = 1m
.param edge = 1p
.param ten = 20n
.param tstop = 6u
.param expect = 31.25n
.param qkick = 0

* start state, the reset state unless seeded
.param seeded = 0
.param vosca0 = 0
.param voscb0 = {vsup}
.param vca0 = {vsup}
.param vcb0 = 0
.param inma0 = {alpha*vsup}
.param inmb0 = {(1 - alpha)*vsup}

vdd vdd 0 {vsup}
ven en 0 pwl(0 {seeded*vsup} {ten} {seeded*vsup} {ten + 10p} {vsup})
vrefa vrefa 0 {alpha*vsup}
vrefb vrefb 0 {(1 - alpha)*vsup}

* A switch conducts only past half of its control signal, as in the overlap
* deck. Its edges are 1 ps long: the switch acts where its conductance passes
* that of R1, not at half the edge, and every picosecond of on-time error that
* a slow edge leaves moves the period by about 3 ps.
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

* integrators, one-pole OTAs clamped to the rails and held at their reset rail while en is low
.param rx = 1meg
.param cx = {gain/(6.283185307*gbw*rx)}
.param gclamp = {1e8/rx}
rinta vosca inma {rint}
cinta inma vca {cint}
cina inma vrefa {cin}
bota 0 xa i = (gain*(v(vrefa) - v(inma)) - v(xa))/rx
cxa xa 0 {cx}
bclampa 0 xa i = gclamp*(max(-v(xa), 0) - max(v(xa) - vsup, 0)) + 100*(1 - v(en)/vsup)*(vsup - v(xa))
evca vca 0 xa 0 1
rintb voscb inmb {rint}
cintb inmb vcb {cint}
cinb inmb vrefb {cin}
botb 0 xb i = (gain*(v(vrefb) - v(inmb)) - v(xb))/rx
cxb xb 0 {cx}
bclampb 0 xb i = gclamp*(max(-v(xb), 0) - max(v(xb) - vsup, 0)) - 100*(1 - v(en)/vsup)*v(xb)
evcb vcb 0 xb 0 1

* comparators, delayed in the digital domain and held low in reset
bca cmpa 0 v = 0.5*(1 + tanh((v(vosca) - v(vca))/width))
bcb cmpb 0 v = 0.5*(1 + tanh((v(vcb) - v(voscb))/width))
ben enable 0 v = v(en)/vsup
asense [cmpa cmpb enable] [cmpa_d cmpb_d en_d] sense
adelaya cmpa_d seta_d comparator
adelayb cmpb_d reseta_d comparator
agatea [seta_d en_d] seta gate
agateb [reseta_d en_d] reseta gate
aclear en_d clear inverter

* kickback: each comparator draws qkick from its timing node as it decides and returns it as
* it resets, both over 0.2 ns
akicka [seta_d] [kicka] kickdrive
akickb [reseta_d] [kickb] kickdrive
.model kickdrive dac_bridge(out_low = 0 out_high = 1 t_rise = 0.2n t_fall = 0.2n)
bkicka vosca 0 i = {qkick}*ddt(v(kicka))
bkickb 0 voscb i = {qkick}*ddt(v(kickb))

* latch and switch edges; sd1 drives both S1, S2 covers until sd1 has switched
alatch seta reseta one zero clear ssc_d nssc_d latch
aone one high
azero zero low
achain ssc_d sd1_d chain
adrive [ssc_d sd1_d] [ssc sd1] drive

.model sense adc_bridge(in_low = 0.5 in_high = 0.5 rise_delay = 1p fall_delay = 1p)
.model comparator d_buffer(rise_delay = {max(tcomp, 1p)} fall_delay = {max(tcomp, 1p)})
.model gate d_and(rise_delay = 1p fall_delay = 1p)
.model inverter d_inverter(rise_delay = 1p fall_delay = 1p)
.model latch d_srlatch(ic = 0 sr_delay = 10p enable_delay = 10p set_delay = 10p reset_delay = 10p rise_delay = 1p fall_delay = 1p)
.model high d_pullup
.model low d_pulldown
.model chain d_buffer(rise_delay = {chain} fall_delay = {chain})
.model drive dac_bridge(out_low = 0 out_high = 1 t_rise = {edge} t_fall = {edge})

* switch controls, 1 is on, both sides held in reset while en is low
bk1a k1a 0 v = max(v(sd1), 1 - v(enable))
bk2a k2a 0 v = v(enable)*(1 - min(v(ssc), v(sd1)))
bk1b k1b 0 v = max(1 - v(sd1), 1 - v(enable))
bk2b k2b 0 v = v(enable)*max(v(ssc), v(sd1))

.ic v(vosca) = {vosca0} v(voscb) = {voscb0} v(xa) = {vca0} v(xb) = {vcb0} v(inma) = {inma0} v(inmb) = {inmb0}

.csparam tstop = {tstop}
.csparam expect = {expect}
.csparam ten = {ten}

.control
set num_threads = 1
set rndseed = 1
set noaskquit
set wr_singlescale
set wr_vecnames

tran 10p $&tstop 0 20p
wrdata waveform.txt v(sd1) v(vca) v(vcb) v(vosca) v(voscb) v(xa) v(xb) v(inma) v(inmb)

* second measurement inside ngspice, 24 periods in the last microsecond
let tlast = tstop - 1u
meas tran tfirst when v(sd1) = 0.5 rise = 1 from = $&tlast
meas tran tlater when v(sd1) = 0.5 rise = 25 from = $&tlast
let period_meas_ns = 1e9*(tlater - tfirst)/24
echo "period_meas_ns = $&period_meas_ns"

shell python3 -m lugworm.sizing.reader waveform.txt --signal "v(sd1)" --threshold 0.5 --edge rising --expect $&expect --start "v(vca)" --start "v(vcb)" --settle-from $&ten
.endc
.end
