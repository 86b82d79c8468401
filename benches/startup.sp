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
* Meters of the bias cell's inner currents that do not depend on its devices' names (lna_bias is simulated from its
* extraction, whose devices Magic renames): a copy of MS4, of MS2 and of MP2 at the bench's top level, each of the
* schematic's size (a test checks) with its terminals held at the voltages of the real device's nets by unit-gain
* voltage sources (its own source at VSS or VDD), carries the real device's current. At the last time point, the
* only one read, the bias is settled and the copies' own capacitances carry nothing. With mismatch on, each copy
* draws its own: a few per cent of the figure, whose bar is 2 % against a figure near 0.1 %.
Esx  sx_m  0 xdut.xbias.sx 0 1
XMS4m sx_m en 0 0 sg13_lv_nmos w=1u l=0.13u
Esu  su_m  0 xdut.xbias.su 0 1
XMS2m su_m 0 vdd vdd sg13_lv_pmos w=0.15u l=20u
Epb  pb_m  0 xdut.xbias.pb 0 1
End  nd_m  0 xdut.xbias.nd 0 1
XMP2m nd_m pb_m vdd vdd sg13_lv_pmos w=96u l=2u ng=16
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
save v(vdd) l.xdut.xls1.lser#branch l.xdut.xld2.lser#branch esx#branch esu#branch end#branch
tran $&tmax $&tstop 0 $&tmax uic
let vdd = v(vdd)
let i1 = i(l.xdut.xls1.lser)
let i2 = i(l.xdut.xld2.lser)
wrdata startup.dat vdd i1 i2
* The start-up branch's current once settled (the kick through its EN switch MS4, and the pull-up MS2), from
* their copies' meters, against the bias core's MN2 branch current (MP2's copy, about 200 uA: a quarter of MN1's
* branch), and the bias currents, all at the last time point, written from a plot of their own.
let n = length(time) - 1
let isu_t = abs(i(esx)) + abs(i(esu))
let iref_t = abs(i(end))
set tp = $curplot
setplot new
let i1 = {$tp}.i1[{$tp}.n]
let i2 = {$tp}.i2[{$tp}.n]
let isu = {$tp}.isu_t[{$tp}.n]
let iref = {$tp}.iref_t[{$tp}.n]
wrdata bias.dat i1 i2 isu iref
.endc
.end
