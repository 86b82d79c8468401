* lna_bias: constant-gm (beta-multiplier) reference with a drain equalizer, a self-disabling start-up branch,
* a supply compensation of IREF and EN power-down.  Ports: en iref vdd vss.  IREF is sourced (PMOS output) into
* lna_mirror's NMOS diode.
*
* MN1 carries M = 4 times MN2's current (PMOS pair 4:1), MN2 is K = 4 times MN1's width: MN1 and MN2 run at the
* densities of a 1:1 pair with KM = 16, so each unit of MN1 gets gm = c/(4 RS), c = 2(1 - 1/sqrt(KM)) = 1.5 in
* strong inversion and ln(KM) = 2.8 in weak: 0.80 mS at 49 uA and RS = 528 ohm at tt (c = 1.7, moderate
* inversion). MN1 is 16 unit cells of 10.46 um / 0.17 um, twice the W/L of the RF stages' 4 um / 0.13 um units
* at half their current per unit: the core carries 0.98 mA where units of the RF stages' W/L would need twice
* that, on twice the area, so each unit's threshold term holds. The longer L is the bias's temperature trim
* (0.24 and 0.34 um raised the hot corners' IREF against tt by 12 and 17 %, 0.17 um by 5 %). gm1 and gm2 still
* follow 1/RS of the same rppd, so the match 1/gm1 holds.
* The equalizer MA1/MA2 holds MN2's drain at MN1's, so both PMOS and both NMOS see the same VDS at any supply
* (a plain beta multiplier at L = 0.13 um drifts with VDD through DIBL and channel-length modulation).
* The compensation branch (MCS, RCH, RCP, MC2, MC1, MCO) takes IC = (VDD - 2 VGS)/RC out of IREF's node, so the
* IREF that reaches the mirror leaves the constant-gm value by design, in three ways that hold the gain at 3 GHz
* level: it falls about 5 % as VDD rises (the RF stages' own gain rises with VDD: M1's drain and the cascode gate
* follow the supply); it rises less with temperature (+30 % from -40 to 105 C at tt), as the diodes' VGS and the
* rhigh part of RC fall when hot (the stages' gain at a constant gm rises with
* temperature); and it is lower at low sheet resistance, as rhigh moves +-25 % to rppd's +-10 % (with LD2 and Ls1
* fixed, the gain at a constant gm is highest with low-R passives).
.subckt lna_bias en iref vdd vss
* --- beta multiplier -------------------------------------------------------------------------------------------
* The loop's current follows I*RS = VGS1 - VGS2, so MN1's threshold error moves it directly: 2 dVT / (I RS) of
* the current. MN1 leads the 3 GHz gain's mismatch (sigma per device group, doc/sigma.md), so it has 16 units,
* each its own instance (the kit draws one length error per instance); its own branch carries their current.
* MN1: diode, 16 units at about 49 uA each (tt), gm/Id near 16.
XMN1a nb  nb  vss vss sg13_lv_nmos w=10.46u l=0.17u ng=1
XMN1b nb  nb  vss vss sg13_lv_nmos w=10.46u l=0.17u ng=1
XMN1c nb  nb  vss vss sg13_lv_nmos w=10.46u l=0.17u ng=1
XMN1d nb  nb  vss vss sg13_lv_nmos w=10.46u l=0.17u ng=1
XMN1e nb  nb  vss vss sg13_lv_nmos w=10.46u l=0.17u ng=1
XMN1f nb  nb  vss vss sg13_lv_nmos w=10.46u l=0.17u ng=1
XMN1g nb  nb  vss vss sg13_lv_nmos w=10.46u l=0.17u ng=1
XMN1h nb  nb  vss vss sg13_lv_nmos w=10.46u l=0.17u ng=1
XMN1i nb  nb  vss vss sg13_lv_nmos w=10.46u l=0.17u ng=1
XMN1j nb  nb  vss vss sg13_lv_nmos w=10.46u l=0.17u ng=1
XMN1k nb  nb  vss vss sg13_lv_nmos w=10.46u l=0.17u ng=1
XMN1l nb  nb  vss vss sg13_lv_nmos w=10.46u l=0.17u ng=1
XMN1m nb  nb  vss vss sg13_lv_nmos w=10.46u l=0.17u ng=1
XMN1n nb  nb  vss vss sg13_lv_nmos w=10.46u l=0.17u ng=1
XMN1o nb  nb  vss vss sg13_lv_nmos w=10.46u l=0.17u ng=1
XMN1p nb  nb  vss vss sg13_lv_nmos w=10.46u l=0.17u ng=1
* MN2: K = 4, 16 instances of four 10.46 um fingers, a quarter of MN1's current (KM = 16), RS in its source.
XMN2a nd  nb  ns  vss sg13_lv_nmos w=41.84u l=0.17u ng=4
XMN2b nd  nb  ns  vss sg13_lv_nmos w=41.84u l=0.17u ng=4
XMN2c nd  nb  ns  vss sg13_lv_nmos w=41.84u l=0.17u ng=4
XMN2d nd  nb  ns  vss sg13_lv_nmos w=41.84u l=0.17u ng=4
XMN2e nd  nb  ns  vss sg13_lv_nmos w=41.84u l=0.17u ng=4
XMN2f nd  nb  ns  vss sg13_lv_nmos w=41.84u l=0.17u ng=4
XMN2g nd  nb  ns  vss sg13_lv_nmos w=41.84u l=0.17u ng=4
XMN2h nd  nb  ns  vss sg13_lv_nmos w=41.84u l=0.17u ng=4
XMN2i nd  nb  ns  vss sg13_lv_nmos w=41.84u l=0.17u ng=4
XMN2j nd  nb  ns  vss sg13_lv_nmos w=41.84u l=0.17u ng=4
XMN2k nd  nb  ns  vss sg13_lv_nmos w=41.84u l=0.17u ng=4
XMN2l nd  nb  ns  vss sg13_lv_nmos w=41.84u l=0.17u ng=4
XMN2m nd  nb  ns  vss sg13_lv_nmos w=41.84u l=0.17u ng=4
XMN2n nd  nb  ns  vss sg13_lv_nmos w=41.84u l=0.17u ng=4
XMN2o nd  nb  ns  vss sg13_lv_nmos w=41.84u l=0.17u ng=4
XMN2p nd  nb  ns  vss sg13_lv_nmos w=41.84u l=0.17u ng=4
* RS: rppd, 8 um x 16 um, about 528 ohm at tt; sets gm(MN1 unit) = c/(4 RS), so IREF and every stage's gm;
* sized so that IREF is near 100 uA at tt.
XRS   ns  vss vss rppd w=8u l=16u
* PMOS 4:1 pair, 96 um / 2 um for MN2's 0.2 mA (0.3 V over its Vdsat at ss_hot_bcs, error budget). L = 2 um:
* twice the area of 1 um at the same width halves the pair's term in the gain's mismatch (error budget, table 6:
* 0.070 to 0.037 dB at ss_cold) and leaks less with EN low (0.93 to 0.86 uA at ff, 1.32 V, 105 C); twice the
* width as well would halve it again but leak 0.98 uA. IREF output MP3 at 58.44/96 of MP2 (IREF plus the
* compensation current IC at 1.2 V, 27 C), so about 97 uA reaches the mirror. ML at MP2's length.
XMP1  nb  pb  vdd vdd sg13_lv_pmos w=384u l=2u ng=64
XMP2  nd  pb  vdd vdd sg13_lv_pmos w=96u l=2u ng=16
XMP3  iref pb vdd vdd sg13_lv_pmos w=58.44u l=2u ng=8
* --- drain equalizer: a differential pair whose one diode load ML sets the PMOS gates PB ----------------
* If ND rises above NB, MA1 takes more of the tail, ML and so the PMOS pair carry less, and MN2 pulls ND down.
* MA1/MA2: 64 um / 0.5 um in weak inversion, so the tail node stays near 0.15 V above VSS; MA1 40 um, so that it
* needs more VGS for its share and ND sits about 11 mV higher: MN2 (weakly inverted, its VDS its VGS
* plus that offset) keeps 0.1 V over its Vdsat at the hot corners (97 mV at 64 um; error budget, table 4).
XMA1  vdd nd  tl  vss sg13_lv_nmos w=40u l=0.5u ng=10
XMA2  pb  nb  tl  vss sg13_lv_nmos w=64u l=0.5u ng=16
* MT: tail from NB, two MN1 units (about 60 uA at tt), so it follows the core over the corners; MTS its EN
* footer (with EN low MT alone passed 0.16 uA from MPEN through MA2 at ff, 1.32 V, 105 C). ML: 19.2 um / 1 um,
* a fifth of MP2 (about 39 uA at tt). The pair's split leaves ND 30 to 60 mV under NB, the same at any supply.
XMT   tl  nb  ts  vss sg13_lv_nmos w=20.92u l=0.17u ng=2
XMTS  ts  en  vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XML   pb  pb  vdd vdd sg13_lv_pmos w=19.2u l=2u ng=4
* CPB: makes PB the equalizer loop's dominant pole, six 70 um tiles (44 pF) behind RPB (rppd 2 um x 1.5 um,
* about 0.2 kohm), a zero near the crossing: 51 deg of phase margin at ss_cold, where MN2's wide, weakly
* inverted drain ND is the second pole (lg_bias bench; 5 deg without RPB). To VDD, so that PB moves with VDD in
* a supply ramp without the equalizer's tail charging them: all to VSS, a 10 us ramp left I2 2.1 % over its
* static value; the start-up kick (MS1) turns the PMOS on from PB at VDD (startup bench, ramps of 1 to 100 us).
XRPB  pb  pbc  vss rppd w=2u l=1.5u
XCPB1 pbc vdd cap_cmim w=70u l=70u
XCPB2 pbc vdd cap_cmim w=70u l=70u
XCPB3 pbc vdd cap_cmim w=70u l=70u
XCPB4 pbc vdd cap_cmim w=70u l=70u
XCPB5 pbc vdd cap_cmim w=70u l=70u
XCPB6 pbc vdd cap_cmim w=70u l=70u
* --- start-up: kicks the loop only while it carries no current ------------------------------------------
* MS2: always-on weak pull-up of SU (0.15/20 um, well under 1 uA), so SU is high whenever MN1 carries nothing.
XMS2  su  vss vdd vdd sg13_lv_pmos w=0.15u l=20u
* MS3: releases the kick once the loop conducts: ND near 0.5 V pulls SU to VSS. It senses ND, not NB, so a
* state with NB up but MN2 in triode (ND near VSS, the equalizer railed) still gets the kick. Minimum length,
* as this kit's NMOS leaks more per um at longer L (hot, off) and SU sits at VDD with EN low; 4 um wide, as ND
* sits only just over its threshold at ss, -40 C with the core's lower density (2 um left 1.4 % of IREF in the
* kick there once settled).
XMS3  su  nd  vss vss sg13_lv_nmos w=4u l=0.13u
* MS1 + MS4: the kick, sinking current from PB while SU is high; MS4 in series lets it act only with EN high,
* so a low EN never fights the power-down pull-up MPEN.
XMS1  pb  su  sx  vss sg13_lv_nmos w=1u l=0.5u
XMS4  sx  en  vss vss sg13_lv_nmos w=1u l=0.13u
* --- power-down: EN low turns every branch off --------------------------------------------------------------
* Local EN inverter (minimum-size static CMOS), so the bias cell needs no other control net.
XMIP  enbl en  vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMIN  enbl en  vss vss sg13_lv_nmos w=0.3u l=0.13u
* MPEN: PB to VDD with EN low (PMOS off); MNEN: NB to VSS (NMOS and tail off); MNED: ND to VSS, so that
* MS3 is off and SU high, ready to kick at the next rise of EN.
XMPEN pb  en   vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNEN nb  enbl vss vss sg13_lv_nmos w=1u l=0.13u
XMNED nd  enbl vss vss sg13_lv_nmos w=1u l=0.13u
* --- supply compensation of IREF ---------------------------------------------------------------------------
* IC = (VDD - 2 VGS)/(RCH + RCP): 22 uA at tt, 1.2 V, 27 C, from 11 uA (ss, high-R, 1.08 V, -40 C) to 40 uA (ff,
* low-R, 1.32 V, 105 C). MC2 over MC1: two 40 um / 1 um NMOS diodes in weak inversion (about 0.5 uA a square at
* tt), 2 VGS from 0.35 to 0.69 V, about -1.1 mV/K: IC grows when hot.
* RCH: rhigh 1 um x 12 um, 16 kohm at tt (10 to 24 kohm over the corners and temperatures), -2300 ppm/K and
* +-25 % at the passive corners: IC grows when hot and at low sheet resistance. RCP: rppd 0.5 um x 30 um,
* 14 kohm, the part of RC that follows RS: with it IREF stays within row bias_gm_rs's window at ss_cold and
* ff_cold, where the core's own gm RS is held (gm RS 0.4030 to 0.4411 against 0.396 to 0.443, schematic).
* MCO copies IC 1:1 out of IREF's node: 40 um^2 each, so their threshold mismatch (0.62 mV) moves IC about 2.6 %
* in weak inversion, 0.4 to 0.9 % of IREF. MCS: EN switch (enbl low with EN high), 0.5 um long for low leakage
* with EN low; it drops 12 to 44 mV when on, under a tenth of RC's.
XMCS  rct  enbl vdd vdd sg13_lv_pmos w=6u l=0.5u
XRCH  rct  rcm  vss rhigh w=1u l=12u
XRCP  rcm  c2   vss rppd w=0.5u l=30u
XMC2  c2   c2   c1  vss sg13_lv_nmos w=40u l=1u ng=4
XMC1  c1   c1   vss vss sg13_lv_nmos w=40u l=1u ng=4
XMCO  iref c1   vss vss sg13_lv_nmos w=40u l=1u ng=4
.ends lna_bias
