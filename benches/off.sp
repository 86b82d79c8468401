* off: power-down current. VDD ramps to {vdd} in 1 us with EN held low (through 1 kohm to VSS). The IP's
* own current is I(VDD) less the load resistor's (the DC-coupled 2 kohm draws through LD2 and RD2 even
* with the IP off), averaged by rfmeas over the last 100 ns of 3 us.
.include ip/lna.spice
Vdd  vdd 0 pwl(0 0 1u {vdd})
Ren  0 en 1k
Vs   src 0 dc 0
Rs   src a 50
Cblk a rfin 10p
Xdut rfin out en vdd 0 lna
Rl   out 0 2k
Cl   out 0 200f
.control
set wr_singlescale
set wr_vecnames
save v(out) vdd#branch l.xdut.xls1.lser#branch l.xdut.xld2.lser#branch
tran 2n 3u 0 2n uic
let idd = -i(Vdd)
let iload = v(out)/2k
wrdata off.dat idd iload
.endc
.end
