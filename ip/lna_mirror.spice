* lna_mirror: distributes IREF to the replica diodes of both RF stages and to the cascode bias.
* Ports: en iref ib1 ib2 ibc enb vdd vss.
* IREF (about 100 uA) enters the NMOS diode MNI; MNO turns it into a PMOS diode current, and the PMOS
* outputs source IB1 (CG replica), IB2 (CS replica) and IBC (cascode gate). L = 1 um everywhere for output
* resistance and matching; the mirror pairs are sampled in the mismatch run of the 3 GHz gain.
.subckt lna_mirror en iref ib1 ib2 ibc enb vdd vss
* EN inverter making ENB for the RF stages' gate pull-downs.
XMIP  enb  en  vdd vdd sg13_lv_pmos w=1u l=0.13u
XMIN  enb  en  vss vss sg13_lv_nmos w=0.5u l=0.13u
* NMOS input diode and its 1:1 copy, 8 um / 1 um: VGS near 0.55 V at 100 uA, well inside a 1.08 V supply.
XMNI  iref iref vss vss sg13_lv_nmos w=8u l=1u ng=2
XMNO  pd   iref vss vss sg13_lv_nmos w=8u l=1u ng=2
* PMOS diode, 12 um / 1 um per 100 uA unit, as the bias cell's mirror.
XMPD  pd   pd   vdd vdd sg13_lv_pmos w=12u l=1u ng=2
* Outputs: IB1 = 1 unit (100 uA), IB2 = 1 unit (100 uA), IBC = 0.5 unit (50 uA). Separate instances, not m,
* so that each draws its own mismatch.
XMP1  ib1  pd   vdd vdd sg13_lv_pmos w=12u l=1u ng=2
XMP2  ib2  pd   vdd vdd sg13_lv_pmos w=24u l=1u ng=4
XMPC  ibc  pd   vdd vdd sg13_lv_pmos w=6u l=1u ng=1
* Power-down: EN low lifts PD to VDD (PMOS outputs off) and grounds IREF's diode (NMOS pair off).
XMPEN pd   en   vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNEN iref enb  vss vss sg13_lv_nmos w=1u l=0.13u
.ends lna_mirror
