* demo_ota5: five-transistor OTA, NMOS input pair, PMOS mirror load, NMOS tail mirror
* One instance per finger in row order, dummies included, as the primitives draw them.
* pair: w=2 l=0.5, units=2 (ABBA); load: w=2 l=1, ODDO; tail: w=2 l=1, ODO (1:2)
.subckt demo_ota5 inp inm out ibias vdd vss

* input pair
XPAIR_DUMMY0 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XPAIR_A0 d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XPAIR_A1 d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XPAIR_B0 out inm tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XPAIR_B1 out inm tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XPAIR_B2 out inm tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XPAIR_B3 out inm tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XPAIR_A2 d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XPAIR_A3 d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XPAIR_DUMMY1 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5

* load mirror, diode on d1
XLOAD_DUMMY0 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XLOAD_O0 out d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XLOAD_O1 out d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XLOAD_D0 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XLOAD_D1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XLOAD_D2 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XLOAD_D3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XLOAD_O2 out d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XLOAD_O3 out d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XLOAD_DUMMY1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1

* tail mirror, diode on ibias
XTAIL_DUMMY0 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XTAIL_O0 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XTAIL_O1 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XTAIL_D0 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XTAIL_D1 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XTAIL_O2 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XTAIL_O3 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XTAIL_DUMMY1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
.ends demo_ota5
