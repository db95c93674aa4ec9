budget deck that prints nothing

.param vdd = 1.5

Vdd vdd 0 {vdd}
R1 vdd 0 1k

.control
set num_threads = 1
set rndseed = 1
op
.endc

.end
