* lna_cs: cascode common-source second stage with the series R-L peaking load (RD2 here, LD2 off-core
* from VDD to PK). It drives the next stage, 200 fF in parallel with 2 kohm, DC-coupled.
* Ports: in out pk ib2 ibc enb vdd vss.
* Unit device: one finger of 4 um / 0.13 um, run at the bias cell's current per unit (MN1's 5.23 um / 0.17 um).
* M2 = 30 units, M2R = 12 units fed with IB2 = 12 IREF, so I2 = 2.5 IB2 = 30 IREF and gm2 = 30 gm(MN1 unit).
.subckt lna_cs in out pk ib2 ibc enb vdd vss
* CC: AC coupling from D1, 1.2 pF against about 0.2 pF at G2: about 1.4 dB of division (1 pF gave 1.6 dB; the
* larger CC is part of what buys back the least in-band gain that the sixth build's drawn M1 cost at 5 GHz).
XCC   in  g2  cap_cmim w=28.5u l=28.5u
* RB2: 4.7 kohm bias feed from the replica; with CC it puts the high-pass corner near 25 MHz. During a supply
* ramp D1 follows VDD and CC's displacement current flows out through RB2: at 9.4 kohm a 5.5 us ramp to 1.32 V
* held I2 2.5 % over its static value past the ramp's end (startup bench, ff_cold); at 4.7 kohm it settles.
XRB2  ib2 g2  vss rppd w=0.5u l=9u
* Replica of the cascode stage, 1/2.5 of M2, one instance a unit: M2R (12 units: its threshold error was the
* second term of the gain's mismatch with four) under M3R (12 units, 1.18 times M3's current per um: its VGS
* 30 mV over M3's keeps the replica's cascode node 15 to 30 mV under M2's drain, which M3R's own VDS,
* VGS(M2R) + VGS(M3R) - G3, needs at tt and ff_cold more than M2R needs the few mV; error budget, table 4), with
* M3R's gate on the cascode gate and its drain on M2R's gate. M2R's drain then sits where M2's does (node X),
* so I2 = 2.5 IB2 holds at any supply: a plain diode replica would see VDS = VGS near 0.6 V against M2's 0.3 V.
XM2Ra xr  ib2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XM2Rb xr  ib2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XM2Rc xr  ib2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XM2Rd xr  ib2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XM2Re xr  ib2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XM2Rf xr  ib2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XM2Rg xr  ib2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XM2Rh xr  ib2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XM2Ri xr  ib2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XM2Rj xr  ib2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XM2Rk xr  ib2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XM2Rl xr  ib2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XM3Ra ib2 ibc xr  vss sg13_lv_nmos w=4u l=0.13u ng=1
XM3Rb ib2 ibc xr  vss sg13_lv_nmos w=4u l=0.13u ng=1
XM3Rc ib2 ibc xr  vss sg13_lv_nmos w=4u l=0.13u ng=1
XM3Rd ib2 ibc xr  vss sg13_lv_nmos w=4u l=0.13u ng=1
XM3Re ib2 ibc xr  vss sg13_lv_nmos w=4u l=0.13u ng=1
XM3Rf ib2 ibc xr  vss sg13_lv_nmos w=4u l=0.13u ng=1
XM3Rg ib2 ibc xr  vss sg13_lv_nmos w=4u l=0.13u ng=1
XM3Rh ib2 ibc xr  vss sg13_lv_nmos w=4u l=0.13u ng=1
XM3Ri ib2 ibc xr  vss sg13_lv_nmos w=4u l=0.13u ng=1
XM3Rj ib2 ibc xr  vss sg13_lv_nmos w=4u l=0.13u ng=1
XM3Rk ib2 ibc xr  vss sg13_lv_nmos w=4u l=0.13u ng=1
XM3Rl ib2 ibc xr  vss sg13_lv_nmos w=4u l=0.13u ng=1
* M2: 120 um / 0.13 um, 30 fingers (six instances of five), about 3.1 mA: gm2 near 30 mS (error budget, tt). Wide
* at the bias cell's current density, so that the low-impedance load below still gives the gain with the
* headroom that 1.08 V leaves.
XM2a  x   g2  vss vss sg13_lv_nmos w=20u l=0.13u ng=5
XM2b  x   g2  vss vss sg13_lv_nmos w=20u l=0.13u ng=5
XM2c  x   g2  vss vss sg13_lv_nmos w=20u l=0.13u ng=5
XM2d  x   g2  vss vss sg13_lv_nmos w=20u l=0.13u ng=5
XM2e  x   g2  vss vss sg13_lv_nmos w=20u l=0.13u ng=5
XM2f  x   g2  vss vss sg13_lv_nmos w=20u l=0.13u ng=5
* M3: cascode, 144 um, 36 fingers (six instances of six), M2's width x 1.2: keeps Miller capacitance off D1.
XM3a  out ibc x   vss sg13_lv_nmos w=24u l=0.13u ng=6
XM3b  out ibc x   vss sg13_lv_nmos w=24u l=0.13u ng=6
XM3c  out ibc x   vss sg13_lv_nmos w=24u l=0.13u ng=6
XM3d  out ibc x   vss sg13_lv_nmos w=24u l=0.13u ng=6
XM3e  out ibc x   vss sg13_lv_nmos w=24u l=0.13u ng=6
XM3f  out ibc x   vss sg13_lv_nmos w=24u l=0.13u ng=6
* RD2: about 100 ohm (8 um wide, so the heads are a small share), in series with LD2 (3.0 nH, 57 ohm at
* 3 GHz): with about 0.28 pF at OUT the load's |Z| follows RD2 (S2 = d ln|Z| / d ln RD2 near 0.35 at 3 GHz,
* error budget), so the 3 GHz gain is ratiometric with 1/gm2, and LD2 still peaks the top of the band.
XRD2  pk  out vss rppd w=8u l=2.6u
* G3 = IBC node: IBC (up to 50 uA) into a unit diode MG3 over RG3 (about 10 kohm): near 1.02 V at tt, M2's VDS
* near 0.38 V. At 1.08 V M2 needs G3 at VGS3 + Vdsat2 + 0.1 V, 1.0 V or more, within 80 mV of VDD, so IBC's PMOS
* source runs in triode at four corners and G3 partly follows VDD (design notes 34 and 37: no sizing of this
* topology gives every device of the stack and its replica 0.1 V; listed open).
XMG3  ibc ibc r3  vss sg13_lv_nmos w=4u l=0.13u ng=1
XRG3  r3  vss vss rppd w=0.5u l=20u
XCB3  ibc vss cap_cmim w=30u l=30u
* Power-down: ENB high grounds G2 and the cascode gate.
XMEN2 g2  enb vss vss sg13_lv_nmos w=1u l=0.13u
XMEN3 ibc enb vss vss sg13_lv_nmos w=1u l=0.13u
.ends lna_cs
