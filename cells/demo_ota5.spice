* demo_ota5: five-transistor OTA, NMOS input pair, PMOS mirror load, NMOS tail mirror
* One instance per finger in row order, dummies and separators included, as the primitives draw them.
* pair: w=1 l=0.5, 4 units per device (ABBABAAB); load: w=2 l=1, ODDO; tail: w=2 l=1, ODO (1:2)
.subckt demo_ota5 inp inm out ibias vdd vss

* input pair
XPAIR_DUMMY0 d1 vss d1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XPAIR_A0 d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XPAIR_A1 d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XPAIR_SEP0 d1 vss out vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XPAIR_B0 out inm tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XPAIR_B1 out inm tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XPAIR_B2 out inm tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XPAIR_B3 out inm tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XPAIR_SEP1 out vss d1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XPAIR_A2 d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XPAIR_A3 d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XPAIR_SEP2 d1 vss out vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XPAIR_B4 out inm tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XPAIR_B5 out inm tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XPAIR_SEP3 out vss d1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XPAIR_A4 d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XPAIR_A5 d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XPAIR_A6 d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XPAIR_A7 d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XPAIR_SEP4 d1 vss out vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XPAIR_B6 out inm tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XPAIR_B7 out inm tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XPAIR_DUMMY1 out vss out vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5

* load mirror, diode on d1
XLOAD_DUMMY0 out vdd out vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XLOAD_O0 out d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XLOAD_O1 out d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XLOAD_SEP0 out vdd d1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XLOAD_D0 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XLOAD_D1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XLOAD_D2 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XLOAD_D3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XLOAD_SEP1 d1 vdd out vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XLOAD_O2 out d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XLOAD_O3 out d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XLOAD_DUMMY1 out vdd out vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1

* tail mirror, diode on ibias
XTAIL_DUMMY0 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XTAIL_O0 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XTAIL_O1 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XTAIL_SEP0 tail vss ibias vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XTAIL_D0 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XTAIL_D1 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XTAIL_SEP1 ibias vss tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XTAIL_O2 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XTAIL_O3 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XTAIL_DUMMY1 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
.ends demo_ota5
