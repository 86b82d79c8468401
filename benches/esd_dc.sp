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
* Convergence of the unpowered sweep. With no supply, M1's gate (G1 and IB1 behind RB1) and ENB are held only by
* leakage of the order of 1 pS; cold, ngspice's Newton loop did not converge there on its own (at ss_cold
* near a pad of -0.72 V, at ff_cold elsewhere), its gmin and source stepping failed, and the operating point came
* from its transient fallback, which left the rest of the ss_cold sweep on a wrong state (about 9 nA into the pad
* at every pad voltage from -0.6 to +0.6 V, each diode carrying nA against its bias). The unpowered sweep therefore
* runs with two options of its own: rshunt = 1e13 ohm, 0.1 pS from every node to ground (a tenth of the 1 pS gmin
* that the kit's diodes already carry across their junctions), and vntol = 1 mV, Newton's voltage step tolerance
* (the currents are read from the converged solution, in which the 50 ohm source resistor is exact). Either one
* alone still fell back at ss_cold (ngspice by hand on signoff's ss_cold deck). With both, every operating point
* of the deck converges by Newton or by gmin stepping at the five locked corners; the clamp voltages and i1, i2
* are unchanged to the printed digits, and the unpowered pad currents at tt, ss_hot and ff_cold moved by at most
* 1.6 % (ff_cold's -2.45 nA at -0.3 V, by 0.04 nA) (signoff sim, extracted core, samples 0). The powered sweep
* runs before the options are set.
.subckt lna_esd_dc rfin out en vdd vss
Xbias en iref vdd vss lna_bias
Xmir  en iref ib1 ib2 ibc enb vdd vss lna_mirror
Xesd  rfin vdd vss lna_esd
Xcg   rfin d1 ib1 enb vdd vss lna_cg
Xcs   d1 out pk ib2 ibc enb vdd vss lna_cs
Xdec  vdd vss lna_decap
XLD2  vdd pk lna_ind l=3.9n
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
* unpowered: VDD held at 0 V, with the sweep's own convergence options (see the top)
option rshunt=1e13 vntol=1e-3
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
