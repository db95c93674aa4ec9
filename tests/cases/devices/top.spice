* Top level of two units from another file
.subckt top a b vss
X1 a b vss vss unit
X2 b a vss vss unit
.ends
