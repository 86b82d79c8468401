* p1db: input 1 dB compression point at 4 GHz, single-tone power sweep on the transistors (outside CI).
* A 50 ohm source drives RFIN through the outside 10 pF DC block with one 4 GHz sine of Pin available power,
* P = A^2/(8 Rs), so the EMF amplitude is A = 2 sqrt(2 Rs P); OUT carries the stated next stage, 200 fF in
* parallel with 2 kohm; EN is tied to VDD through 1 kohm. Operating point first (bias.dat), then for each power a
* transient from its own operating point, 60 ns with a fixed 5 ps maximum step (50 points a period), recorded from
* 47 ns (p1db_<Pin>.dat: the EMF, OUT and RFIN). The slowest bias node, G1 behind RB1 and CB1 (35 ns), moves
* with the rectified signal: at tt, -8 dBm, 3.6 dB into compression, the gain over 10 periods ending at 60 ns was
* 0.004 dB from its value at 150 ns. rfmeas reads each power back from the EMF, takes the gain over the last 10
* periods and the one ending 10 ns earlier (the settling check), and interpolates the 1 dB point.
* Powers: two small-signal points (-40, -30 dBm), then through compression, 1 dB apart from -20 to -7 dBm (at tt
* the gain falls 0.008 dB from -40 to -30 dBm, 1 dB near -12.8 dBm and 4.4 dB at -7 dBm).
.include ip/lna.spice
Vdd  vdd 0 {vdd}
Ren  vdd en 1k
Vs   src 0 dc 0 sin(0 1m 4e9 0)
Rs   src a 50
Cblk a rfin 10p
Xdut rfin out en vdd 0 lna
Rl   out 0 2k
Cl   out 0 200f
.save v(src) v(out) v(rfin) l.xdut.xls1.lser#branch l.xdut.xld2.lser#branch
.control
set wr_singlescale
set wr_vecnames
op
* Bias currents from the off-core inductors' branches: I1 through Ls1, I2 through LD2 (CS stage and load).
let i1 = i(l.xdut.xls1.lser)
let i2 = i(l.xdut.xld2.lser)
wrdata bias.dat i1 i2
foreach pin -40 -30 -25 -22 -20 -19 -18 -17 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7
  let vamp = 2*sqrt(2*50*1e-3*10^($pin/10))
  alter @vs[sin] = [ 0 $&vamp 4e9 ]
  tran 5p 60n 47n 5p
  let vemf = v(src)
  let vout = v(out)
  let vin = v(rfin)
  wrdata p1db_{$pin}.dat vemf vout vin
end
.endc
.end
