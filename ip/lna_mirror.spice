* lna_mirror: distributes IREF to the replica diodes of both RF stages and to the cascode bias.
* Ports: en iref ib1 ib2 ibc enb vdd vss.
* IREF (about 100 uA) enters the NMOS diode MNI; MNO turns it into the PMOS input MPD's current, and the PMOS
* outputs source IB1 (CG replica), IB2 (CS replica) and IBC (cascode gate). L = 1 um in the mirror devices for
* output resistance and matching; the mirror pairs are sampled in the mismatch run of the 3 GHz gain.
.subckt lna_mirror en iref ib1 ib2 ibc enb vdd vss
* EN inverter making ENB for the RF stages' gate pull-downs.
XMIP  enb  en  vdd vdd sg13_lv_pmos w=1u l=0.13u
XMIN  enb  en  vss vss sg13_lv_nmos w=0.5u l=0.13u
* NMOS input diode and its 1:1 copy, 64 um / 4 um (the W/L of 16 um / 1 um, VGS near 0.5 V at 100 uA): 256 um^2
* each, so the pair's threshold error, the largest term of the mirror in the gain's mismatch, is a quarter of
* 16 um / 1 um's.
XMNI  iref iref vss vss sg13_lv_nmos w=64u l=4u ng=8
XMNO  pd   iref vss vss sg13_lv_nmos w=64u l=4u ng=8
* PMOS input, 48 um / 1 um per 100 uA unit in 12 um fingers, with its gate PG set by a drain equalizer rather
* than tied to its drain: MA1/MA2 and the diode load ML hold PD (MNO's drain) at IREF's node (MNI's drain),
* so MNO copies IREF at any supply (tied as a diode, PD would sit at VDD - VSG and the ratio would follow VDD).
XMPD  pd   pg   vdd vdd sg13_lv_pmos w=48u l=1u ng=4
* MA1/MA2: 16 um / 0.5 um in weak inversion; tail MT from IREF's node (0.75 IREF, MNI's length); ML 1/15 of MPD.
* The tail's excess leaves a fixed offset of PD against IREF's node, the same at any supply. MTS: EN footer of
* the tail; with EN low MT alone (long, so leaky when hot) passed about 0.13 uA from MA1 and MA2.
XMA1  vdd  pd   tl  vss sg13_lv_nmos w=16u l=0.5u ng=4
XMA2  pg   iref tl  vss sg13_lv_nmos w=16u l=0.5u ng=4
XMT   tl   iref ts  vss sg13_lv_nmos w=48u l=4u ng=6
XMTS  ts   en   vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XML   pg   pg   vdd vdd sg13_lv_pmos w=2.4u l=1u ng=1
* CPG: makes PG the mirror equalizer's dominant pole; one 70 um tile, 7.35 pF, to VSS like CPB in lna_bias.
* RPG (rppd 1 um x 2 um, about 0.6 kohm) in series puts a zero near 36 MHz, above the loop's crossing (14 to
* 20 MHz): the 64 um / 4 um input pair's capacitance had taken the phase margin under 45 deg at ff_cold
* (lg_mirror bench); 59 deg at worst with it.
XRPG  pg   pgc  vss rppd w=1u l=2u
XCPG  pgc  vss  cap_cmim w=70u l=70u
* Outputs: IB1 = 5 units (500 uA), IB2 = 12 units (1.2 mA), IBC = 0.5 unit (50 uA); separate instances, not m,
* so that each draws its own mismatch. IB1 sets M1's current density (N1 = 4 over M1R's 8 units), IB2 M2's (M2R
* 12 units). The 48 um unit (24 um before) puts both sources 0.1 V over their saturation voltage at 1.08 V
* (error budget, table 4: 108 and 118 mV at ss_hot_bcs; 24, 36 and 42 um gave 33, 78 and 96 mV for IB1), for
* 0.15 uA more of power-down leakage at ff, 1.32 V, 105 C (table 8).
XMP1  ib1  pg   vdd vdd sg13_lv_pmos w=240u l=1u ng=20
XMP2  ib2  pg   vdd vdd sg13_lv_pmos w=576u l=1u ng=48
XMPC  ibc  pg   vdd vdd sg13_lv_pmos w=24u l=1u ng=2
* Power-down: EN low lifts PG to VDD (PMOS off) and grounds IREF's diode (NMOS pair and tail off).
XMPEN pg   en   vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNEN iref enb  vss vss sg13_lv_nmos w=1u l=0.13u
.ends lna_mirror
