* lna_cg: common-gate input stage. Its input resistance 1/gm1, in parallel with Ls1 (off-core, RFIN to VSS)
* and Cgs1, gives the wideband 50 ohm match; RD1 (rppd) is its drain load.
* Ports: rfin d1 ib1 enb vdd vss.
* Unit device: one finger of 4 um / 0.13 um at the bias cell's current per unit (MN1's 5.23 um / 0.17 um).
* M1 = 24 units, M1R = 8 units fed with IB1 = 8 IREF, so I1 = 3 IB1 = 24 IREF and gm1 = 24 gm(unit).
.subckt lna_cg rfin d1 ib1 enb vdd vss
* M1: 96 um / 0.13 um, 24 fingers, about 2.4 mA at gm/Id near 10: gm1 near 23 mS (error budget, tt); with ro and gmb, Re Zin
* near 50 ohm. Six instances of four fingers, each with its own mismatch draw as the drawn devices have.
XM1a  d1  g1  rfin vss sg13_lv_nmos w=16u l=0.13u ng=4
XM1b  d1  g1  rfin vss sg13_lv_nmos w=16u l=0.13u ng=4
XM1c  d1  g1  rfin vss sg13_lv_nmos w=16u l=0.13u ng=4
XM1d  d1  g1  rfin vss sg13_lv_nmos w=16u l=0.13u ng=4
XM1e  d1  g1  rfin vss sg13_lv_nmos w=16u l=0.13u ng=4
XM1f  d1  g1  rfin vss sg13_lv_nmos w=16u l=0.13u ng=4
XM1g  d1  g1  rfin vss sg13_lv_nmos w=16u l=0.13u ng=4
XM1h  d1  g1  rfin vss sg13_lv_nmos w=16u l=0.13u ng=4
* MHD: EN header over RD1 (ENB low when on). With EN low M1, its gate at VSS, leaked about 0.5 uA from VDD at ff,
* 1.32 V, 105 C, half the IP's power-down current; in series with this off PMOS it leaks half as much. 300 um /
* 0.3 um: about 25 ohm at ss, 1.08 V, 105 C, taken out of RD1, and at 0.3 um a quarter of the leakage per um
* of 0.13 um.
XMHD  vd1 enb vdd vdd sg13_lv_pmos w=300u l=0.3u ng=36
* RD1: about 230 ohm, with MHD about 250 ohm of load; I1*RD1 near 0.6 V at tt; at the hot, low-R corner at 1.08 V
* M1 sits just at its saturation voltage, short of the budget's 0.1 V over it (error budget; listed open).
XRD1  vd1 d1  vss rppd w=4.25u l=3.3u
* M1R: replica diode, 1/3 of M1, same finger; eight units for its threshold mismatch against M1, each its own
* instance, since the kit's length error (2 nm a draw) is drawn once per instance, whatever its fingers.
XM1Ra ib1 ib1 sr  vss sg13_lv_nmos w=4u l=0.13u ng=1
XM1Rb ib1 ib1 sr  vss sg13_lv_nmos w=4u l=0.13u ng=1
XM1Rc ib1 ib1 sr  vss sg13_lv_nmos w=4u l=0.13u ng=1
XM1Rd ib1 ib1 sr  vss sg13_lv_nmos w=4u l=0.13u ng=1
XM1Re ib1 ib1 sr  vss sg13_lv_nmos w=4u l=0.13u ng=1
XM1Rf ib1 ib1 sr  vss sg13_lv_nmos w=4u l=0.13u ng=1
XM1Rg ib1 ib1 sr  vss sg13_lv_nmos w=4u l=0.13u ng=1
XM1Rh ib1 ib1 sr  vss sg13_lv_nmos w=4u l=0.13u ng=1
* RR1: 3 x R(Ls1) = 3 x 33.9 ohm (about 100 ohm) in M1R's source, so M1R's VGS equals M1's, whose source
* sits I1*R(Ls1) up.
XRR1  sr  vss vss rppd w=8u l=3.840u
* RB1 and CB1: bias feed to G1 and its RF ground. 9.4 kohm with 3.75 pF filters the replica's noise above
* 5 MHz; CB1's 8.5 ohm at 5 GHz keeps G1 an AC ground against Cgs1.
XRB1  ib1 g1  vss rppd w=0.5u l=18u
XCB1  g1  vss cap_cmim w=50u l=50u
* Power-down: ENB high grounds G1.
XMEN  g1  enb vss vss sg13_lv_nmos w=1u l=0.13u
.ends lna_cg
