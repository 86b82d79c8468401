* startup: bias settling after power-up. VDD ramps from 0 to {vdd} in {tramp}, EN with it (through 1 kohm).
* Reference: a .dc sweep of VDD from 1.08 V up, started from a .nodeset that forces the beta multiplier on,
* so a bias that never starts can't be its own reference. rfmeas reads both and prints settle_us.
.include ip/lna.spice
.csparam vfin = {vdd}
.csparam tstop = {tramp + 3e-6}
.csparam tmax = {tramp/2000}
Vdd  vdd 0 pwl(0 0 {tramp} {vdd})
Ren  vdd en 1k
Vs   src 0 dc 0
Rs   src a 50
Cblk a rfin 10p
Xdut rfin out en vdd 0 lna
Rl   out 0 2k
Cl   out 0 200f
* Forces the loop on for the reference sweep only (a .nodeset is a first guess of the .dc solution).
.nodeset v(xdut.xbias.nb)=0.55 v(xdut.xbias.nd)=0.55 v(xdut.xbias.pb)=0.42 v(xdut.xbias.ns)=0.07 v(xdut.xbias.tl)=0.2 v(xdut.xbias.su)=0
.control
set wr_singlescale
set wr_vecnames
* Reference: supply from 1.08 V to just above its final value.
let vtop = vfin + 0.02
dc Vdd 1.08 $&vtop 0.01
let i1 = i(l.xdut.xls1.lser)
let i2 = i(l.xdut.xld2.lser)
wrdata ref.dat i1 i2
* Power-up transient from all nodes at 0 V.
save v(vdd) l.xdut.xls1.lser#branch l.xdut.xld2.lser#branch @n.xdut.xbias.xms4.nsg13_lv_nmos[ids] @n.xdut.xbias.xms2.nsg13_lv_pmos[ids] @n.xdut.xbias.xmp2.nsg13_lv_pmos[ids]
tran $&tmax $&tstop 0 $&tmax uic
let vdd = v(vdd)
let i1 = i(l.xdut.xls1.lser)
let i2 = i(l.xdut.xld2.lser)
wrdata startup.dat vdd i1 i2
* The start-up branch's current once settled (the kick through its EN switch MS4, and the pull-up MS2),
* against the bias core's MN2 branch current (MP2, about 400 uA: a quarter of MN1's branch),
* and the bias currents, all at the last time point, written from a plot of their own.
let n = length(time) - 1
let isu_t = abs(@n.xdut.xbias.xms4.nsg13_lv_nmos[ids]) + abs(@n.xdut.xbias.xms2.nsg13_lv_pmos[ids])
let iref_t = abs(@n.xdut.xbias.xmp2.nsg13_lv_pmos[ids])
set tp = $curplot
setplot new
let i1 = {$tp}.i1[{$tp}.n]
let i2 = {$tp}.i2[{$tp}.n]
let isu = {$tp}.isu_t[{$tp}.n]
let iref = {$tp}.iref_t[{$tp}.n]
wrdata bias.dat i1 i2 isu iref
.endc
.end
