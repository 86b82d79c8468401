* lna_cg: common-gate input stage. Its input resistance 1/gm1, in parallel with Ls1 (off-core, RFIN to VSS)
* and Cgs1, gives the wideband 50 ohm match; RD1 (rppd) is its drain load.
* Ports: rfin d1 ib1 enb vdd vss.
* Unit device: one finger of 4 um / 0.13 um. M1 = 32 units, M1R = 8 units fed with IB1 = 5 IREF, so
* I1 = N1 IB1 = 4 IB1 = 20 IREF: each unit runs at 0.625 IREF, higher in gm/Id than at IREF (11 against 9.9 at tt),
* so gm1 holds at 2.0 mA, and M1's stack keeps 0.1 V over its saturation voltage at 1.08 V (error budget, table 4).
.subckt lna_cg rfin d1 ib1 enb vdd vss
* M1: 128 um / 0.13 um, 32 fingers, about 2.0 mA at gm/Id near 11: gm1 near 23 mS (error budget, tt); with ro
* and gmb, Re Zin near 50 ohm. Eight instances of four fingers, each with its own mismatch draw.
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
* RD1: about 218 ohm, with MHD about 234 ohm of load; I1*RD1 near 0.47 V at tt; 4.25 um wide so that its drawn
* pads clear the VD1 riser (a 4 um x 3.1 um resistor of the same value shorted D1 to VD1 in the drawn cell).
* Its value sets Re Zin at low frequency within 45 to 56 ohm at ss_hot (error budget, table 1).
XRD1  vd1 d1  vss rppd w=4.25u l=3.3u
* M1R: replica diode, 1/4 of M1, same finger; eight units for its threshold mismatch against M1, each its own
* instance, since the kit's length error (2 nm a draw) is drawn once per instance, whatever its fingers.
XM1Ra ib1 ib1 sr  vss sg13_lv_nmos w=4u l=0.13u ng=1
XM1Rb ib1 ib1 sr  vss sg13_lv_nmos w=4u l=0.13u ng=1
XM1Rc ib1 ib1 sr  vss sg13_lv_nmos w=4u l=0.13u ng=1
XM1Rd ib1 ib1 sr  vss sg13_lv_nmos w=4u l=0.13u ng=1
XM1Re ib1 ib1 sr  vss sg13_lv_nmos w=4u l=0.13u ng=1
XM1Rf ib1 ib1 sr  vss sg13_lv_nmos w=4u l=0.13u ng=1
XM1Rg ib1 ib1 sr  vss sg13_lv_nmos w=4u l=0.13u ng=1
XM1Rh ib1 ib1 sr  vss sg13_lv_nmos w=4u l=0.13u ng=1
* RR1: N1 x R(Ls1) = 4 x 33.9 ohm (about 136 ohm) in M1R's source, so M1R's VGS equals M1's, whose source
* sits I1*R(Ls1) up.
XRR1  sr  vss vss rppd w=8u l=3.840u
* RB1 and CB1: bias feed to G1 and its RF ground. 9.4 kohm with 3.75 pF filters the replica's noise above
* 5 MHz; CB1's 8.5 ohm at 5 GHz keeps G1 an AC ground against Cgs1.
XRB1  ib1 g1  vss rppd w=0.5u l=18u
XCB1  g1  vss cap_cmim w=50u l=50u
* Power-down: ENB high grounds G1.
XMEN  g1  enb vss vss sg13_lv_nmos w=1u l=0.13u
.ends lna_cg
