* cg_rin: the CG stage's input resistance at 3 GHz (lna_cg alone is drawn; the rest of the LNA is its schematic).
* The whole top level (ip/lna.spice) is instantiated so that lna_cg sees its real neighbours: IB1 from the
* real lna_bias and lna_mirror, and D1 loaded by the real lna_cs input (CC into G2), with Ls1 off-core.
* A 50 ohm source drives RFIN through an outside 10 pF DC block; OUT carries 200 fF || 2 kohm.
* Prints rin_3g_ohm = Re(V(rfin)/I(rfin)) at 3 GHz (Ls1 in parallel included), I1 from Ls1's branch, and
* the CG stage's own gain at 3 GHz, av1_3g_db = |V(d1)/V(rfin)| in dB (printed, not a row).
.include ip/lna.spice
Vdd  vdd 0 {vdd}
Ren  vdd en 1k
Vs   src 0 dc 0 ac 1
Rs   src a 50
Cblk a rfin 10p
Xdut rfin out en vdd 0 lna
Rl   out 0 2k
Cl   out 0 200f
.control
op
let i1_ma = 1e3*i(l.xdut.xls1.lser)
print i1_ma
ac lin 3 2.9e9 3.1e9
let zr = real(v(rfin)/((v(src) - v(a))/50))
meas ac rin_3g_ohm find zr at=3e9
let av1 = db(v(xdut.d1)/v(rfin))
meas ac av1_3g_db find av1 at=3e9
.endc
.end
