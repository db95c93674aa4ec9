* Two-pole OTA macromodels of ideal sources for the loop bench, with an optional resonant
* bump in the gain, an input offset and rail clamps (shares of the supply). The offset moves
* by vostc per kelvin, and by kref per kelvin and volt of inp away from mid-supply.
.subckt ota_pin inp inm out vdd vss en
.param a0=1e4 f1=2k f2=15meg kt=0 fr=50meg q=5 vos=0 vostc=0 kref=0 top=0.99 bottom=0.01
Bfirst first vss i = -1u*a0*(v(inp) + vos + (temper - 27)*(vostc + kref*(v(inp) - 0.5*v(vdd, vss))) - v(inm))
Rfirst first vss 1meg
Cfirst first vss {1/(6.283185307*f1*1e6)}
Btank tank vss i = -1u*kt*(v(inp) + vos - v(inm))
Rtank tank vss 1meg
Ltank tank vss {1e6/(q*6.283185307*fr)}
Ctank tank vss {q/(6.283185307*fr*1e6)}
Bsecond second vss i = -1u*(v(first) + v(tank))
Rsecond second vss 1meg
Csecond second vss {1/(6.283185307*f2*1e6)}
Bout out vss v = min(max(0.5*v(vdd, vss) + v(second), bottom*v(vdd, vss)), top*v(vdd, vss))
.ends ota_pin

.subckt ota_nin inp inm out vdd vss en
.param a0=1e4 f1=2k f2=15meg kt=0 fr=50meg q=5 vos=0 vostc=0 kref=0 top=0.99 bottom=0.01
Bfirst first vss i = -1u*a0*(v(inp) + vos + (temper - 27)*(vostc + kref*(v(inp) - 0.5*v(vdd, vss))) - v(inm))
Rfirst first vss 1meg
Cfirst first vss {1/(6.283185307*f1*1e6)}
Btank tank vss i = -1u*kt*(v(inp) + vos - v(inm))
Rtank tank vss 1meg
Ltank tank vss {1e6/(q*6.283185307*fr)}
Ctank tank vss {q/(6.283185307*fr*1e6)}
Bsecond second vss i = -1u*(v(first) + v(tank))
Rsecond second vss 1meg
Csecond second vss {1/(6.283185307*f2*1e6)}
Bout out vss v = min(max(0.5*v(vdd, vss) + v(second), bottom*v(vdd, vss)), top*v(vdd, vss))
.ends ota_nin
