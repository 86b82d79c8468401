* power: supply power with EN high and no signal. VDD ramps to {vdd} in 1 us, EN with it (through 1 kohm);
* the idle current is the mean of I(VDD) over the last 1 us of a 3 us transient, never a .op figure.
.include ip/lna.spice
Vdd  vdd 0 pwl(0 0 1u {vdd})
Ren  vdd en 1k
Vs   src 0 dc 0
Rs   src a 50
Cblk a rfin 10p
Xdut rfin out en vdd 0 lna
Rl   out 0 2k
Cl   out 0 200f
.control
set wr_singlescale
set wr_vecnames
save v(vdd) vdd#branch l.xdut.xls1.lser#branch l.xdut.xld2.lser#branch
tran 2n 3u 0 2n uic
let vdd = v(vdd)
let idd = -i(Vdd)
wrdata power.dat vdd idd
let n = length(time) - 1
let i1_t = i(l.xdut.xls1.lser)
let i2_t = i(l.xdut.xld2.lser)
set tp = $curplot
setplot new
let i1 = {$tp}.i1_t[{$tp}.n]
let i2 = {$tp}.i2_t[{$tp}.n]
wrdata bias.dat i1 i2
.endc
.end
