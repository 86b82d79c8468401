* a made-up core of two leaves, as Magic would write it: leaf A (xa: ports p q vss, inner net n) and leaf B
* (xb: ports q vss), joined on net q, with the core's own net x to the ports' wiring
.subckt core p x vss
X0 p xa_n vss vss sg13_lv_nmos w=1u l=0.13u
Cw0 p vss 3f
Cw1 p q 1.5f
Cw2 q vss 7f
Cw3 q xa_n 0.5f
Cw4 xa_n vss 2.25f
Cw5 q x 0.02f
Cw6 p x 0.6f
Cw7 x vss 1f
Cw8 q net_1_2 0.1f
Cw9 vss net_1_2 0.4f
.ends core
