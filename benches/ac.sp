* ac: input match and voltage gain of the LNA, RFIN pin to OUT, 0.5 to 6 GHz
* A 50 ohm source drives RFIN through an outside 10 pF DC block; OUT carries the stated next stage,
* 200 fF in parallel with 2 kohm, DC-coupled to VSS. EN is tied to VDD through 1 kohm.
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
set wr_singlescale
set wr_vecnames
op
* Bias currents from the off-core inductors' branches: I1 through Ls1, I2 through LD2 (CS stage and load).
let i1 = i(l.xdut.xls1.lser)
let i2 = i(l.xdut.xld2.lser)
wrdata bias.dat i1 i2
ac lin 111 0.5e9 6e9
let vin = v(rfin)
let iin = (v(src) - v(a))/50
let vout = v(out)
wrdata ac.dat vin iin vout
.endc
.end
