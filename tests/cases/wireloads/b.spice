* leaf B alone
.subckt b q vss
X0 q q vss vss sg13_lv_nmos w=1u l=0.13u
Cw0 q vss 1.5e-15
.ends b
