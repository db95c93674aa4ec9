budget deck whose measurement never crosses its level

.param vdd = 1.5

Vdd vdd 0 {vdd}
Btemp temp_sense 0 v = temper
R1 vdd 0 1k

.control
set num_threads = 1
set rndseed = 1
op
let t = v(temp_sense)
let supply = v(vdd)
echo "temp_c = $&t"
echo "vdd = $&supply"
dc Vdd 0 1 0.1
meas dc crossing when v(vdd) = 2
.endc

.end
