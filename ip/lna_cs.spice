* lna_cs: cascode common-source second stage with the series R-L peaking load (RD2 here, LD2 off-core
* from VDD to PK). It drives the next stage, 200 fF in parallel with 2 kohm, DC-coupled.
* Ports: in out pk ib2 ibc enb vdd vss.
* Unit device: one finger of 4 um / 0.13 um, run at the bias cell's density (MN1's current per unit).
* M2 = 20 units, M2R = 4 units fed with IB2 = 4 IREF, so I2 = 5 IB2 = 20 IREF and gm2 = 20 gm(MN1 unit).
.subckt lna_cs in out pk ib2 ibc enb vdd vss
* CC: AC coupling from D1, 1 pF against about 0.15 pF at G2: under 1.3 dB of division.
XCC   in  g2  cap_cmim w=26u l=26u
* RB2: 9.4 kohm bias feed from the replica; with CC it puts the high-pass corner near 17 MHz.
XRB2  ib2 g2  vss rppd w=0.5u l=18u
* Replica of the cascode stage, 1/5 of M2: M2R (four units) under M3R (four units, M3's density), with
* M3R's gate on the cascode gate and its drain on M2R's gate. M2R's drain then sits where M2's does (node X),
* so I2 = 5 IB2 holds at any supply: a plain diode replica would see VDS = VGS near 0.6 V against M2's 0.3 V.
XM2R  xr  ib2 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
XM3R  ib2 ibc xr  vss sg13_lv_nmos w=16u l=0.13u ng=4
* M2: 80 um / 0.13 um, 20 fingers, about 2 mA: gm2 near 20 mS. Its gate (about 100 fF with Miller) is most
* of D1's capacitance, so M2 is no wider than the gain and noise need.
XM2   x   g2  vss vss sg13_lv_nmos w=80u l=0.13u ng=20
* M3: cascode, 96 um, 24 fingers: keeps Miller capacitance off D1 and lifts the output resistance.
XM3   out ibc x   vss sg13_lv_nmos w=96u l=0.13u ng=24
* RD2: about 150 ohm, in series with LD2 (shunt peaking with the 0.2 pF load).
XRD2  pk  out vss rppd w=4u l=2.1u
* G3 = IBC node: IBC (up to 50 uA) into a unit diode MG3 over RG3 (about 10 kohm): near 0.95 V at tt, M2 VDS
* near 0.34 V. IBC's PMOS runs out of saturation here (error budget), so G3 also follows VDD: to be re-sized.
XMG3  ibc ibc r3  vss sg13_lv_nmos w=4u l=0.13u ng=1
XRG3  r3  vss vss rppd w=0.5u l=20u
XCB3  ibc vss cap_cmim w=30u l=30u
* Power-down: ENB high grounds G2 and the cascode gate.
XMEN2 g2  enb vss vss sg13_lv_nmos w=1u l=0.13u
XMEN3 ibc enb vss vss sg13_lv_nmos w=1u l=0.13u
.ends lna_cs
