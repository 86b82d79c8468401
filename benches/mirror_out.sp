* mirror_out: the mirror's output currents (lna_mirror alone is drawn) against IREF.
* IREF comes from the real lna_bias (schematic). Each output feeds a kit-device load like the replica that
* it feeds in the LNA: IB1 and IB2 an NMOS diode of their replica's size (M1R 32u/0.13u, 8 fingers; M2R
* 48u/0.13u, 12 fingers), IBC a unit diode over a 20 um rppd as MG3 and RG3 in lna_cs. The loads' currents are read from the bench's own
* devices. IREF is read from a twin lna_bias at the same corner into an NMOS diode of MNI's size (64u/4u,
* 8 fingers), so that the reference is measured without a meter between the blocks.
* Prints ib1_ua, ib2_ua, ibc_ua, iref_ua, and mirror_err_pct: the worse of |IB1/(8 IREF) - 1| and
* |IB2/(12 IREF) - 1| (MP1 is 8 MPD units, MP2 12), in percent: max(e1, e2) = (e1 + e2 + |e1 - e2|)/2.
Vdd   vdd 0 {vdd}
Ren   vdd en 1k
Xbias en iref vdd 0 lna_bias
Xdut  en iref ib1 ib2 ibc enb vdd 0 lna_mirror
XL1   ib1 ib1 0 0 sg13_lv_nmos w=32u l=0.13u ng=8
XL2   ib2 ib2 0 0 sg13_lv_nmos w=48u l=0.13u ng=12
XL3   ibc ibc r3 0 sg13_lv_nmos w=4u l=0.13u ng=1
XR3   r3 0 0 rppd w=0.5u l=20u
* twin reference
Xbref en irr vdd 0 lna_bias
XLR   irr irr 0 0 sg13_lv_nmos w=64u l=4u ng=8
.control
op
let ib1_ua = 1e6*@n.xl1.nsg13_lv_nmos[ids]
let ib2_ua = 1e6*@n.xl2.nsg13_lv_nmos[ids]
let ibc_ua = 1e6*@n.xl3.nsg13_lv_nmos[ids]
let iref_ua = 1e6*@n.xlr.nsg13_lv_nmos[ids]
let e1 = abs(ib1_ua/(5*iref_ua) - 1)
let e2 = abs(ib2_ua/(12*iref_ua) - 1)
let mirror_err_pct = 50*(e1 + e2 + abs(e1 - e2))
print ib1_ua ib2_ua ibc_ua iref_ua
print mirror_err_pct
.endc
.end
