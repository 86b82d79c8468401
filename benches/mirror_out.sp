* mirror_out: the mirror's output currents (lna_mirror alone is drawn) against IREF, each output into its real load.
* IREF comes from the real lna_bias (schematic). The outputs feed the IP's own cells, included from ip/ through
* the configuration's [spice] include, so that the loads follow any resizing there: IB1 the CG replica M1R over
* RR1 (inside lna_cg), IB2 the cascode replica M2R under M3R (inside lna_cs), IBC the cascode gate's node (MG3
* over RG3, M3R's and M3's gates, inside lna_cs). Against the bare NMOS diodes of the replicas' sizes that this
* bench loaded before, IB1's node sits higher by RR1's drop and IB2's by M2R's drain voltage, which the IB1 and
* IB2 sources' compliance must take: on the sixth build the outputs sit at 0.59 to 0.70 V (IB1 0.695 V at
* ss_hot_bcs, leaving MP1 0.385 V of source-drain voltage at 1.08 V) and the worse error is 1.3 % at tt
* (signoff sim, five locked corners, extracted lna_mirror; the fifth build's MP1 fell 6.2 % short at
* ss_hot_bcs). The RF nodes are terminated as in ip/lna.spice at DC: RFIN to VSS through Ls1's model (lna_ind,
* 18 nH, 33.9 ohm), PK from VDD through LD2's (lna_ind, 3.9 nH), D1 fed by RD1 and the EN header inside lna_cg
* and loaded by CC only, OUT by RD2 from PK (no load at OUT: it carries no current that reaches the mirror).
* Ls1's and LD2's values must follow ip/lna.spice (a test checks).
* IB1, IB2 and IBC are read at 0 V sources between the mirror's outputs and their loads. IREF is read from a twin
* lna_bias at the same corner into an NMOS diode of MNI's size (64u/4u, 8 fingers), so that the reference is
* measured without a meter between the blocks.
* Prints ib1_ua, ib2_ua, ibc_ua, iref_ua, the outputs' voltages vib1_v, vib2_v, vibc_v, and mirror_err_pct: the
* worse of |IB1/(n_ib1 IREF) - 1| and |IB2/(n_ib2 IREF) - 1|, in percent: max(e1, e2) = (e1 + e2 + |e1 - e2|)/2.
* n_ib1 = 5 and n_ib2 = 12 are the current design's ratios, MP1's and MP2's widths over MPD's in ip/lna_mirror.spice
* (a test checks); the replicas they feed are sized in ip/ (M1R 8 units at 5 IREF, M2R 12 at 12 IREF).
.param n_ib1 = 5
.param n_ib2 = 12
.csparam n_ib1 = {n_ib1}
.csparam n_ib2 = {n_ib2}
Vdd   vdd 0 {vdd}
Ren   vdd en 1k
Xbias en iref vdd 0 lna_bias
Xdut  en iref ib1 ib2 ibc enb vdd 0 lna_mirror
* meters between the mirror's outputs and their loads
Vm1   ib1 ib1l 0
Vm2   ib2 ib2l 0
Vmc   ibc ibcl 0
* the loads: the IP's CG and CS cells, their RF nodes terminated as in ip/lna.spice at DC
Xcg   rfin d1 ib1l enb vdd 0 lna_cg
XLs1  rfin 0 lna_ind l=18n
Xcs   d1 out pk ib2l ibcl enb vdd 0 lna_cs
XLD2  vdd pk lna_ind l=3.9n
* twin reference
Xbref en irr vdd 0 lna_bias
XLR   irr irr 0 0 sg13_lv_nmos w=64u l=4u ng=8
.control
op
let ib1_ua = 1e6*i(vm1)
let ib2_ua = 1e6*i(vm2)
let ibc_ua = 1e6*i(vmc)
let iref_ua = 1e6*@n.xlr.nsg13_lv_nmos[ids]
let e1 = abs(ib1_ua/(n_ib1*iref_ua) - 1)
let e2 = abs(ib2_ua/(n_ib2*iref_ua) - 1)
let mirror_err_pct = 50*(e1 + e2 + abs(e1 - e2))
let vib1_v = v(ib1)
let vib2_v = v(ib2)
let vibc_v = v(ibc)
print ib1_ua ib2_ua ibc_ua iref_ua vib1_v vib2_v vibc_v
print mirror_err_pct
.endc
.end
