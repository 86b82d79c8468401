* bias_gm: the constant-gm property of lna_bias alone (the drawn cell's row, signoff/lna_bias.toml).
* The core holds I2 RS = VGS1 - VGS2 with MN1 at KM = 16 times MN2's current density, so each MN1 unit runs at
* gm RS = c/4 whatever the process and temperature: c = 2(1 - 1/sqrt(KM)) = 1.5 in strong inversion, ln KM = 2.8 in
* weak, about 1.7 at tt (ip/lna_bias.spice). What leaves the cell is IREF, and every RF stage's gm follows it.
* The bench loads IREF with a diode of the mirror input MNI's size (64 um / 4 um, 8 fingers, ip/lna_mirror.spice:
* a test checks), so that the bias sees its real load, and copies the current through the meter Vm 1:1 (F source)
* into a replica of two MN1 units (20.92 um / 0.17 um, 2 fingers, a test checks): at tt IREF is twice an MN1 unit's
* current (97.4 against 49.4 uA at tt, schematic), so the replica sits at MN1's density and its gm per unit is
* what the core sets, less the compensation IC that MP3's copy hands on (by design, ip/lna_bias.spice). A
* replica of RS (rppd 8 um x 16 um, a test checks) at 0.1 V, RS's own drop within 25 mV at every corner, gives RS
* at the corner. Figures: iref_ua, gm_unit_ms (the replica's gm over its two units), rs_ohm, and gm_rs = gm_unit RS
* (dimensionless), the row's figure. A core left in its zero-current state (an operating point that missed the
* loop's on state) gives gm_rs near 0, which the row's minimum refuses.
Vdd   vdd 0 {vdd}
Ren   vdd en 1k
Xdut  en iref vdd 0 lna_bias
* IREF into a diode of MNI's size, through the meter
Vm    iref irefm 0
XLR   irefm irefm 0 0 sg13_lv_nmos w=64u l=4u ng=8
* the copy into the replica of two MN1 units
Fcp   0 gr Vm 1
XGR   gr gr 0 0 sg13_lv_nmos w=20.92u l=0.17u ng=2
* RS's replica
Vr    rr 0 0.1
XRR   rr 0 0 rppd w=8u l=16u
.control
op
let iref_ua = 1e6*i(vm)
let irep_ua = 1e6*@n.xgr.nsg13_lv_nmos[ids]
let gm_unit_ms = 1e3*@n.xgr.nsg13_lv_nmos[gm]/2
let rs_ohm = 0.1/abs(i(vr))
let gm_rs = 1e-3*gm_unit_ms*rs_ohm
print iref_ua irep_ua gm_unit_ms rs_ohm
print gm_rs
.endc
.end
