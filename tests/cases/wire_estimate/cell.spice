* cell, extracted by Magic
.subckt cell vss
X0 wire gate vss vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u
Cw0 wire vss 5e-15
Cw1 wire gate 1e-15
Cw2 gate vss 5e-16
.ends
