* sp: two-port S-parameters RFIN to OUT, 0.1 to 20 GHz, for Rollett K and mu.
* An ngspice port is 50 ohm to ground at DC too, so each port sits behind a 1 nF DC block: the amplifier
* keeps its own operating point, with the stated load (200 fF || 2 kohm) DC-coupled at OUT.
.include ip/lna.spice
Vdd  vdd 0 {vdd}
Ren  vdd en 1k
Vp1  p1 0 dc 0 ac 1 portnum 1 z0 50
Cb1  p1 rfin 1n
Vp2  p2 0 dc 0 ac 0 portnum 2 z0 50
Cb2  p2 out 1n
Xdut rfin out en vdd 0 lna
Rl   out 0 2k
Cl   out 0 200f
.control
set wr_singlescale
set wr_vecnames
op
let i1 = i(l.xdut.xls1.lser)
let i2 = i(l.xdut.xld2.lser)
wrdata bias.dat i1 i2
sp lin 200 0.1e9 20e9
let s11 = s_1_1
let s21 = s_2_1
let s12 = s_1_2
let s22 = s_2_2
wrdata sp.dat s11 s21 s12 s22
.endc
.end
