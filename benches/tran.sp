* tran: the whole amplifier in time. VDD ramps to {vdd} in 1 us with EN (through 1 kohm); at 1.5 us a 3 GHz
* tone of -30 dBm available power (20 mV EMF amplitude from 50 ohm, starting at zero phase) is switched on.
* rfmeas takes the fundamental at OUT over that at RFIN from the last 10 periods.
.include ip/lna.spice
Vdd  vdd 0 pwl(0 0 1u {vdd})
Ren  vdd en 1k
Vs   src 0 dc 0 sin(0 20m 3e9 1.5u)
Rs   src a 50
Cblk a rfin 10p
Xdut rfin out en vdd 0 lna
Rl   out 0 2k
Cl   out 0 200f
.control
set wr_singlescale
set wr_vecnames
save v(rfin) v(out) l.xdut.xls1.lser#branch l.xdut.xld2.lser#branch
* 20 steps a period at most while the tone runs; record from 1.49 us (40 periods to 1.5133 us).
tran 16.7p 1.51334u 1.49u 16.7p uic
let vin = v(rfin)
let vout = v(out)
wrdata tran.dat vin vout
* Bias currents as their means over the tone's last 10 periods (the tone rides on both).
meas tran i1_m avg i(l.xdut.xls1.lser) from=1.51001u to=1.51334u
meas tran i2_m avg i(l.xdut.xld2.lser) from=1.51001u to=1.51334u
set tp = $curplot
setplot new
let i1 = {$tp}.i1_m
let i2 = {$tp}.i2_m
wrdata bias.dat i1 i2
.endc
.end
