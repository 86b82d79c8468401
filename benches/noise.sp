* noise: noise figure of the LNA from .noise, 0.5 to 6 GHz, output at OUT, input the 50 ohm source.
* The source and load resistors are noiseless (noisy=0): inoise is the amplifier's own noise referred to the
* source EMF, and rfmeas adds the source's 4 k T0 Rs at 290 K (ngspice puts a resistor with an instance temp
* at temp + 300.15 K, so the source's temperature is not set here). EN is tied to VDD through 1 kohm.
.include ip/lna.spice
Vdd  vdd 0 {vdd}
Ren  vdd en 1k
Vs   src 0 dc 0 ac 1
Rs   src a 50 noisy=0
Cblk a rfin 10p
Xdut rfin out en vdd 0 lna
Rl   out 0 2k noisy=0
Cl   out 0 200f
.control
set wr_singlescale
set wr_vecnames
op
let i1 = i(l.xdut.xls1.lser)
let i2 = i(l.xdut.xld2.lser)
wrdata bias.dat i1 i2
noise v(out) Vs lin 111 0.5e9 6e9
setplot noise1
let onoise = onoise_spectrum
let inoise = inoise_spectrum
wrdata noise.dat onoise inoise
.endc
.end
