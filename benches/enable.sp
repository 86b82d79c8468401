* enable: EN toggled with the supply steady. VDD ramps to {vdd} in 1 us with EN low; EN (1 ns edges, through
* 1 kohm) rises at 2 us, falls at 4 us and rises again at 6 us; the run ends at 8 us. rfmeas holds I1 and I2 at
* the end of each high window to the forced-on reference (.op with the .nodeset below, EN and VDD at their DC
* values), and the IP's own current at the end of each low window: the VDD pin's current less the stated load's DC
* current, V(OUT)/2 kohm, which flows from VDD through LD2 and RD2 into the load while EN is low.
.include ip/lna.spice
Vdd  vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Ven  end 0 dc {vdd} pwl(0 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0 6u 0 6.001u {vdd})
Ren  end en 1k
Vs   src 0 dc 0
Rs   src a 50
Cblk a rfin 10p
Xdut rfin out en vdd 0 lna
Rl   out 0 2k
Cl   out 0 200f
.nodeset v(xdut.xbias.nb)=0.55 v(xdut.xbias.nd)=0.55 v(xdut.xbias.pb)=0.42 v(xdut.xbias.ns)=0.07 v(xdut.xbias.tl)=0.2 v(xdut.xbias.su)=0
.control
set wr_singlescale
set wr_vecnames
op
let i1 = i(l.xdut.xls1.lser)
let i2 = i(l.xdut.xld2.lser)
wrdata ref.dat i1 i2
save v(out) v(en) vdd#branch l.xdut.xls1.lser#branch l.xdut.xld2.lser#branch
tran 2n 8u 0 2n uic
let en = v(en)
let idd = -i(Vdd)
let iload = v(out)/2k
let i1 = i(l.xdut.xls1.lser)
let i2 = i(l.xdut.xld2.lser)
wrdata enable.dat en idd iload i1 i2
.endc
.end
