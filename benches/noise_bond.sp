* noise_bond: noise figure at the package pin, a bond wire of {lbond} from the pin to RFIN, 0.5 to 6 GHz.
* The noise bench with the bond wire (lna_ind: series L with R for Q = 10 at 3 GHz; its R is noisy, as a wire's
* is). Source and load resistors noiseless (noisy=0): inoise is referred to the source EMF, and rfmeas adds the
* source's 4 k T0 Rs at 290 K. EN is tied to VDD through 1 kohm.
.include ip/lna.spice
Vdd  vdd 0 {vdd}
Ren  vdd en 1k
Vs   src 0 dc 0 ac 1
Rs   src a 50 noisy=0
Cblk a pin 10p
XLb  pin rfin lna_ind l={lbond}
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
