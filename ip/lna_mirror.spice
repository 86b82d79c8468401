* lna_mirror: distributes IREF to the replica diodes of both RF stages and to the cascode bias.
* Ports: en iref ib1 ib2 ibc enb vdd vss.
* IREF (about 100 uA) enters the NMOS diode MNI; MNO turns it into a PMOS diode current, and the PMOS
* outputs source IB1 (CG replica), IB2 (CS replica) and IBC (cascode gate). L = 1 um everywhere for output
* resistance and matching; the mirror pairs are sampled in the mismatch run of the 3 GHz gain.
.subckt lna_mirror en iref ib1 ib2 ibc enb vdd vss
* EN inverter making ENB for the RF stages' gate pull-downs.
XMIP  enb  en  vdd vdd sg13_lv_pmos w=1u l=0.13u
XMIN  enb  en  vss vss sg13_lv_nmos w=0.5u l=0.13u
* NMOS input diode and its 1:1 copy, 16 um / 1 um: VGS near 0.5 V at 100 uA, well inside a 1.08 V supply.
XMNI  iref iref vss vss sg13_lv_nmos w=16u l=1u ng=4
XMNO  pd   iref vss vss sg13_lv_nmos w=16u l=1u ng=4
* PMOS diode, 24 um / 1 um per 100 uA unit as in the bias cell: VSG under 0.75 V at the hot, low-R corner's
* 130 uA, so MNO stays saturated at 1.08 V.
XMPD  pd   pd   vdd vdd sg13_lv_pmos w=24u l=1u ng=4
* Outputs: IB1 = 4 units (400 uA), IB2 = 4 units (400 uA), IBC = 0.5 unit (50 uA). Separate instances, not m,
* so that each draws its own mismatch. The replicas take 4 units each for their own matching (lna_cg, lna_cs).
XMP1  ib1  pd   vdd vdd sg13_lv_pmos w=96u l=1u ng=16
XMP2  ib2  pd   vdd vdd sg13_lv_pmos w=96u l=1u ng=16
XMPC  ibc  pd   vdd vdd sg13_lv_pmos w=12u l=1u ng=2
* Power-down: EN low lifts PD to VDD (PMOS outputs off) and grounds IREF's diode (NMOS pair off).
XMPEN pd   en   vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNEN iref enb  vss vss sg13_lv_nmos w=1u l=0.13u
.ends lna_mirror
