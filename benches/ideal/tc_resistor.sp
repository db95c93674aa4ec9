poly resistor strings over temperature
.lib "${library}" ${section}
${definitions}
.param test_volts = 0.01

${strings}

.control
dc temp ${first} ${last} ${step}
${resistances}
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata tables.txt ${names}
.endc
.end
