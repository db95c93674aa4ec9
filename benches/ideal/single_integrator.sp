ideal single-integrator oscillator with voltage averaging feedback, period against the sizing solver

.param vsup = 1.5
.param alpha = 0.25
.param rc = 25.94107n
.param cap = 200f
.param res = {rc/cap}
.param rint = {14*res}
.param cint = 0.1p
.param tcomp = 1n
.param gbw = 50meg
.param gain = 1e4
.param ron = 1
.param roff = 1t
.param width = 1m
.param edge = 1p
.param ten = 20n
.param tstop = 6u
.param expect = 31.25n

vdd vdd 0 {vsup}
ven en 0 pwl(0 0 {ten} 0 {ten + 10p} {vsup})
vref vref 0 {alpha*vsup}

* Switch edges are 1 ps long, as in the two-integrator deck.
.func on(k) = {0.5*(1 + tanh((k - 0.5)/0.02))}

* side a charges while ssc is low, side b while it is high; the other is held at vss
ra vdd osca {res}
ca osca 0 {cap}
bsa osca 0 i = v(osca)*(on(v(kresa))/ron + 1/roff)
rb vdd oscb {res}
cb oscb 0 {cap}
bsb oscb 0 i = v(oscb)*(on(v(kresb))/ron + 1/roff)

* Each side has its own Rint, switched to the virtual ground while it charges.
rinta osca taila {rint}
bja taila inm i = v(taila, inm)*(on(v(kinta))/ron + 1/roff)
rintb oscb tailb {rint}
bjb tailb inm i = v(tailb, inm)*(on(v(kintb))/ron + 1/roff)

* integrator, one-pole OTA clamped to the rails and held at vdd while en is low
.param rx = 1meg
.param cx = {gain/(6.283185307*gbw*rx)}
.param gclamp = {1e8/rx}
cint inm vc {cint}
bota 0 x i = (gain*(v(vref) - v(inm)) - v(x))/rx
cx x 0 {cx}
bclamp 0 x i = gclamp*(max(-v(x), 0) - max(v(x) - vsup, 0)) + 100*(1 - v(en)/vsup)*(vsup - v(x))
evc vc 0 x 0 1

* comparators, delayed in the digital domain and held low in reset
bca cmpa 0 v = 0.5*(1 + tanh((v(osca) - v(vc))/width))
bcb cmpb 0 v = 0.5*(1 + tanh((v(oscb) - v(vc))/width))
ben enable 0 v = v(en)/vsup
asense [cmpa cmpb enable] [cmpa_d cmpb_d en_d] sense
adelaya cmpa_d seta_d comparator
adelayb cmpb_d reseta_d comparator
agatea [seta_d en_d] seta gate
agateb [reseta_d en_d] reseta gate
aclear en_d clear inverter

alatch seta reseta one zero clear ssc_d nssc_d latch
aone one high
azero zero low
adrive [ssc_d] [ssc] drive

.model sense adc_bridge(in_low = 0.5 in_high = 0.5 rise_delay = 1p fall_delay = 1p)
.model comparator d_buffer(rise_delay = {max(tcomp, 1p)} fall_delay = {max(tcomp, 1p)})
.model gate d_and(rise_delay = 1p fall_delay = 1p)
.model inverter d_inverter(rise_delay = 1p fall_delay = 1p)
.model latch d_srlatch(ic = 0 sr_delay = 10p enable_delay = 10p set_delay = 10p reset_delay = 10p rise_delay = 1p fall_delay = 1p)
.model high d_pullup
.model low d_pulldown
.model drive dac_bridge(out_low = 0 out_high = 1 t_rise = {edge} t_fall = {edge})

* switch controls, 1 is on, both capacitors held at vss while en is low
bkresa kresa 0 v = max(v(ssc), 1 - v(enable))
bkinta kinta 0 v = v(enable)*(1 - v(ssc))
bkresb kresb 0 v = max(1 - v(ssc), 1 - v(enable))
bkintb kintb 0 v = v(enable)*v(ssc)

.ic v(osca) = 0 v(oscb) = 0 v(x) = {vsup} v(inm) = {alpha*vsup}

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
wrdata waveform.txt v(ssc) v(vc) v(osca) v(oscb) v(inm)

* second measurement inside ngspice, 24 periods in the last microsecond
let tlast = tstop - 1u
meas tran tfirst when v(ssc) = 0.5 rise = 1 from = $&tlast
meas tran tlater when v(ssc) = 0.5 rise = 25 from = $&tlast
let period_meas_ns = 1e9*(tlater - tfirst)/24
echo "period_meas_ns = $&period_meas_ns"

shell python3 -m lugworm.sizing.reader waveform.txt --signal "v(ssc)" --threshold 0.5 --edge rising --expect $&expect --start "v(vc)" --settle-from $&ten
.endc
.end
