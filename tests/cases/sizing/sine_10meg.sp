reader input, a 10 MHz sine written by wrdata

v1 a 0 sin(0.75 0.75 10meg)
r1 a 0 1k

.control
set wr_singlescale
set wr_vecnames
tran 1n 250n
wrdata sine_10meg.txt v(a)
.endc
.end
