* lna_cg: common-gate input stage. Its input resistance 1/gm1, in parallel with Ls1 (off-core, RFIN to VSS)
* and Cgs1, gives the wideband 50 ohm match; RD1 (rppd) is its drain load.
* Ports: rfin d1 ib1 enb vdd vss.
* Unit device: one finger of 4 um / 0.13 um at the bias cell's density. M1 = 24 units, M1R = 4 units fed with
* IB1 = 4 IREF, so I1 = 6 IB1 = 24 IREF and gm1 = 24 gm(MN1 unit).
.subckt lna_cg rfin d1 ib1 enb vdd vss
* M1: 96 um / 0.13 um, 24 fingers, about 2.4 mA at gm/Id near 10: gm1 near 23 mS; with ro and gmb, Re Zin
* near 50 ohm.
XM1   d1  g1  rfin vss sg13_lv_nmos w=96u l=0.13u ng=24
* RD1: about 250 ohm; I1*RD1 near 0.6 V at tt and at the hot, low-R corner, where M1 keeps about 0.38 V of VDS
* at 1.08 V, only some 45 mV over its saturation voltage (error budget).
XRD1  vdd d1  vss rppd w=4u l=3.6u
* M1R: replica diode, 1/6 of M1, same finger; four units, not one, for its threshold mismatch against M1
* (one unit: I1 sigma 8.5 % over 10 samples at tt; four: about 4.5 % with the larger bias cell).
XM1R  ib1 ib1 sr  vss sg13_lv_nmos w=16u l=0.13u ng=4
* RR1: 6 x R(Ls1) = 6 x 33.9 ohm (about 200 ohm) in M1R's source, so M1R's VGS equals M1's, whose source
* sits I1*R(Ls1) up.
XRR1  sr  vss vss rppd w=4u l=2.88u
* RB1 and CB1: bias feed to G1 and its RF ground. 9.4 kohm with 3.75 pF filters the replica's noise above
* 5 MHz; CB1's 8.5 ohm at 5 GHz keeps G1 an AC ground against Cgs1.
XRB1  ib1 g1  vss rppd w=0.5u l=18u
XCB1  g1  vss cap_cmim w=50u l=50u
* Power-down: ENB high grounds G1.
XMEN  g1  enb vss vss sg13_lv_nmos w=1u l=0.13u
.ends lna_cg
