* leaf A alone
.subckt a p q vss
X0 p n vss vss sg13_lv_nmos w=1u l=0.13u
Cw0 p vss 2f
Cw1 p q 1f
Cw2 q vss 3f
C3 q n 0.5f
Cw4 n vss 2f
Cw5 q net_9_9 0.1f
Cw6 vss net_9_9 0.4f
.ends a
