* lna_cs: cascode common-source second stage with the series R-L peaking load (RD2 here, LD2 off-core
* from VDD to PK). It drives the next stage, 200 fF in parallel with 2 kohm, DC-coupled.
* Ports: in out pk ib2 ibc enb vdd vss.
* Unit device: one finger of 4 um / 0.13 um, run at the bias cell's current per unit (MN1's 5.23 um / 0.17 um).
* M2 = 30 units, M2R = 12 units fed with IB2 = 12 IREF, so I2 = 2.5 IB2 = 30 IREF and gm2 = 30 gm(MN1 unit).
.subckt lna_cs in out pk ib2 ibc enb vdd vss
* CC: AC coupling from D1, 1 pF against about 0.2 pF at G2 (the wider M2): about 1.6 dB of division.
XCC   in  g2  cap_cmim w=28.5u l=28.5u
* RB2: 9.4 kohm bias feed from the replica; with CC it puts the high-pass corner near 17 MHz.
XRB2  ib2 g2  vss rppd w=0.5u l=18u
* Replica of the cascode stage, 1/2.5 of M2, one instance a unit: M2R (12 units: its threshold error was the
* second term of the gain's mismatch with four) under M3R (12 units, M3's density), with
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
* G3 = IBC node: IBC (up to 50 uA) into a unit diode MG3 over RG3 (about 10 kohm): near 0.95 V at tt, M2 VDS
* near 0.34 V. IBC's PMOS runs out of saturation here (error budget), so G3 also follows VDD: to be re-sized.
XMG3  ibc ibc r3  vss sg13_lv_nmos w=4u l=0.13u ng=1
XRG3  r3  vss vss rppd w=0.5u l=20u
XCB3  ibc vss cap_cmim w=30u l=30u
* Power-down: ENB high grounds G2 and the cascode gate.
XMEN2 g2  enb vss vss sg13_lv_nmos w=1u l=0.13u
XMEN3 ibc enb vss vss sg13_lv_nmos w=1u l=0.13u
.ends lna_cs
