* Comparator stand-ins for the loop bench on macromodels: a small load on the threshold
* input, which the ideal macromodel output does not feel
.subckt comp_nin inp inm out vdd vss en
Cin inp vss 20f
Rout out vdd 1meg
.ends comp_nin

.subckt comp_pin inp inm out vdd vss en
Cin inp vss 20f
Rout out vdd 1meg
.ends comp_pin
