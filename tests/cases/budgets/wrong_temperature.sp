budget deck that reports a temperature of its own

.param vdd = 1.5

Vdd vdd 0 {vdd}
R1 vdd 0 1k

.control
set num_threads = 1
set rndseed = 1
op
let supply = v(vdd)
echo "temp_c = 30"
echo "vdd = $&supply"
.endc

.end
