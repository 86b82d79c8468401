* esd_dc: the RF input's ESD diodes at DC, with the core attached, powered and unpowered.
* A source behind 50 ohm drives RFIN from -2.0 V to VDD + 1.5 V in 10 mV steps, first with VDD at the corner's
* supply (EN tied to VDD through 1 kohm: the IP on), then with VDD at 0 V (the IP unpowered, EN with it).
* The bottom is -2.0 V, not -1.5 V: powered, M1's channel (its gate near 0.5 V, its source at the pad) takes most
* of a negative pad current, and at ff_cold a -1.5 V source left the diode to VSS at 0.86 mA (pad -0.93 V).
* The off-core Ls1 is left out: its 34 ohm to VSS would hold RFIN at 0.4 of the source voltage, under either
* diode's knee, so the top level here is ip/lna.spice's less XLs1 (lna_esd_dc below; a test checks that its
* instances are ip/lna.spice's). Without Ls1, M1's source current leaves through the 50 ohm source, so at a
* source of 0 V RFIN sits near 0.1 V and the stage currents are near their design values (printed, checked).
* The wire loads and the off-core inductors' reactance play no part at DC and are left out; LD2 keeps its R.
* Unpowered, VDD is held at 0 V by its source, not left to float: the rest of a chip's VDD rail (its other
* blocks, its decoupling and the off supply) is a low impedance, and a held rail is the worst case for the
* pad: the whole diode current to VDD flows, and it is that current the IP puts into the chip's rail.
* Each diode's own current is the kit's junction's current, read at the diode instance inside the kit's ESD cell
* (idp: pad to VDD in diodevdd_2kv; idn: VSS to pad in diodevss_2kv); rfmeas esd_dc finds where each reaches
* 1 mA and the currents of the unpowered IP at stated pad voltages.
.subckt lna_esd_dc rfin out en vdd vss
Xbias en iref vdd vss lna_bias
Xmir  en iref ib1 ib2 ibc enb vdd vss lna_mirror
Xesd  rfin vdd vss lna_esd
Xcg   rfin d1 ib1 enb vdd vss lna_cg
Xcs   d1 out pk ib2 ibc enb vdd vss lna_cs
Xdec  vdd vss lna_decap
XLD2  vdd pk lna_ind l=3.0n
.ends lna_esd_dc
Vdd  vdd 0 {vdd}
Ren  vdd en 1k
Vs   src 0 dc 0
Rs   src rfin 50
Xdut rfin out en vdd 0 lna_esd_dc
Rl   out 0 2k
.control
set wr_singlescale
set wr_vecnames
save v(src) v(rfin) v(vdd) vdd#branch l.xdut.xld2.lser#branch
+ @d.xdut.xesd.xdp.diodevdd_2kv[id] @d.xdut.xesd.xdn.diodevss_2kv[id]
* powered: the corner's supply
op
let vtop = v(vdd) + 1.5
dc vs -2.0 $&vtop 0.01
let vpad = v(rfin)
let vrail = v(vdd)
let ipad = (v(src) - v(rfin))/50
let ivdd = i(vdd)
let i2 = i(l.xdut.xld2.lser)
let idp = @d.xdut.xesd.xdp.diodevdd_2kv[id]
let idn = @d.xdut.xesd.xdn.diodevss_2kv[id]
wrdata esd_dc_on.dat vpad vrail ipad ivdd i2 idp idn
* unpowered: VDD held at 0 V
alter vdd dc = 0
dc vs -2.0 1.5 0.01
let vpad = v(rfin)
let vrail = v(vdd)
let ipad = (v(src) - v(rfin))/50
let ivdd = i(vdd)
let i2 = i(l.xdut.xld2.lser)
let idp = @d.xdut.xesd.xdp.diodevdd_2kv[id]
let idn = @d.xdut.xesd.xdn.diodevss_2kv[id]
wrdata esd_dc_off.dat vpad vrail ipad ivdd i2 idp idn
.endc
.end
