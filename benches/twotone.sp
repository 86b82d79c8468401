* twotone: third-order intermodulation of the whole amplifier, tones at 4.0 and 4.04 GHz (outside CI).
* A 50 ohm source drives RFIN through the outside 10 pF DC block with two sines of {pin_dbm} available power
* each: P = A^2/(8 Rs), so the EMF amplitude of each tone is A = 2 sqrt(2 Rs P). OUT carries the stated next
* stage, 200 fF in parallel with 2 kohm; EN is tied to VDD through 1 kohm. Operating point first (bias.dat),
* then the transient from it: 70 ns of settling (the tones start at zero phase at t = 0; the slowest bias
* node, G1 behind RB1 and CB1, has a 35 ns time constant), then two beat periods of 1/40 MHz = 25 ns, recorded
* with the source EMF (rfmeas reads the available power back from it). rfmeas takes IIP3 over the last beat
* and its change from the beat before (iip3_settle_db, the settling check). At tt, -35 dBm, an earlier trial
* with 20 ns of settling moved by 0.21, then 0.027 dB from beat to beat.
.include ip/lna.spice
.param pin = {pin_dbm}
.param vtone = {2*sqrt(2*50*1e-3*pow(10, pin/10))}
Vdd  vdd 0 {vdd}
Ren  vdd en 1k
* The source EMF: the two tones in series, then the 50 ohm source resistance.
Vs1  src1 0 dc 0 sin(0 {vtone} 4.0e9 0)
Vs2  src src1 dc 0 sin(0 {vtone} 4.04e9 0)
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
save v(src) v(out)
* Fixed maximum step 5 ps: 16.5 points a period at 3 x 4.04 GHz, the third-harmonic region (rfmeas resamples
* at 16 a period there). Recorded from 69 ns to 120 ns: two whole beats and 1 ns before them.
tran 5p 120n 69n 5p
let vemf = v(src)
let vout = v(out)
wrdata twotone.dat vemf vout
.endc
.end
