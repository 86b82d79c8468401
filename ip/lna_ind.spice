* lna_ind: lumped model of an off-core spiral inductor (the kit has no inductor model).
* A series L with the series R that gives Q = 10 at 3 GHz: R = 2*pi*3e9*l/10 = 1.885 ohm per nH.
* The R is there at DC too, so it carries the bias drop of Ls1 and LD2.
* Ports: a b.  Parameter: l (henry).
.subckt lna_ind a b l=1n
Lser a mid {l}
Rser mid b {1.884956e9*l}
.ends lna_ind
