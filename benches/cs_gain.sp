* cs_gain: voltage gain of the cascode CS stage (lna_cs alone is drawn) from IN to OUT at 3 GHz, into the
* stated next stage (200 fF || 2 kohm), driven from D1's source impedance: an rppd of RD1's size (w 4u,
* l 3.6u, about 250 ohm) from the source. IB2 and IBC come from the real lna_bias and lna_mirror
* (schematic), LD2 (3.9 nH, Q = 10 at 3 GHz) from VDD to PK as in ip/lna.spice.
* Prints gain_3g_db = 20 log10 |V(out)/V(in)| at 3 GHz, and I2 from LD2's branch.
Vdd  vdd 0 {vdd}
Ren  vdd en 1k
Xbias en iref vdd 0 lna_bias
Xmir  en iref ib1 ib2 ibc enb vdd 0 lna_mirror
* IB1 into a replica-sized NMOS diode (as M1R's), so that the mirror works as in the LNA
XL1  ib1 ib1 0 0 sg13_lv_nmos w=16u l=0.13u ng=4
Vs   src 0 dc 0 ac 1
XRs  src in 0 rppd w=4u l=3.6u
Xdut in out pk ib2 ibc enb vdd 0 lna_cs
XLD2 vdd pk lna_ind l=3.9n
Rl   out 0 2k
Cl   out 0 200f
.control
op
let i2_ma = 1e3*i(l.xld2.lser)
print i2_ma
ac lin 3 2.9e9 3.1e9
let gdb = db(v(out)/v(in))
meas ac gain_3g_db find gdb at=3e9
.endc
.end
