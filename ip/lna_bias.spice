* lna_bias: constant-gm (beta-multiplier) reference with a drain equalizer, a self-disabling start-up branch
* and EN power-down.  Ports: en iref vdd vss.  IREF is sourced (PMOS output) into lna_mirror's NMOS diode.
*
* The loop forces gm(MN1) = c/RS, c = 2(1 - 1/sqrt(K)) in strong inversion and ln K in weak, K = 4.
* MN1 is made of the unit device of the replicas M1R and M2R (4 um / 0.13 um fingers at the same current density),
* so gm1 and gm2 of the RF stages follow 1/RS of the same rppd, and the match 1/gm1 holds over supply and
* temperature. At L = 0.13 um a plain beta multiplier drifts about 15 % from 1.08 to 1.32 V, because the drain
* of MN2 and of MP1 follow VDD (DIBL and channel-length modulation). The equalizer MA1/MA2 holds MN2's drain
* at MN1's, so both PMOS and both NMOS see the same VDS at any supply: gm(MN1)*RS stayed within 1.5 % over
* tt/ss/ff, 1.08-1.32 V and -40 to 105 C (a one-unit version of this cell alone, ngspice).
.subckt lna_bias en iref vdd vss
* --- beta multiplier, four unit cells in parallel ------------------------------------------------------------
* The loop's current follows I*RS = VGS1 - VGS2, near 0.1 V, so the MN1/MN2 threshold mismatch moves it
* directly: with one unit each, 10 samples at tt spread the 3 GHz gain by 2.4 dB; four units (4x the area, 4x
* the current at the same density), with four-unit replicas, brought it to 1.9 dB. IREF is taken out at a quarter.
* MN1: 1x diode, 4 fingers of 4 um / 0.13 um at about 100 uA each, gm/Id near 10, the density of M1 and M2.
XMN1  nb  nb  vss vss sg13_lv_nmos w=16u l=0.13u ng=4
* MN2: K = 4 times MN1 (16 fingers), RS in its source.
XMN2  nd  nb  ns  vss sg13_lv_nmos w=64u l=0.13u ng=16
* RS: rppd, 0.94 squares of 260 ohm/sq plus heads: about 250 ohm; sets gm(MN1) = c/RS, so IREF.
XRS   ns  vss vss rppd w=8u l=7.5u
* PMOS 1:1 pair, 96 um / 1 um (VSG near 0.6 V at 400 uA, leaves MP1 0.5 V at 1.08 V); IREF output at 1/4.
XMP1  nb  pb  vdd vdd sg13_lv_pmos w=96u l=1u ng=16
XMP2  nd  pb  vdd vdd sg13_lv_pmos w=96u l=1u ng=16
XMP3  iref pb vdd vdd sg13_lv_pmos w=24u l=1u ng=4
* --- drain equalizer: a differential pair whose one diode load ML sets the PMOS gates PB ----------------
* If ND rises above NB, MA1 takes more of the tail, ML and so the PMOS pair carry less, and MN2 pulls ND down.
* MA1/MA2: 64 um / 0.5 um in weak inversion, so the tail node stays near 0.15 V above VSS.
XMA1  vdd nd  tl  vss sg13_lv_nmos w=64u l=0.5u ng=16
XMA2  pb  nb  tl  vss sg13_lv_nmos w=64u l=0.5u ng=16
* MT: tail from NB, 12 um (0.75 of MN1); ML: 9.6 um / 1 um, 1/10 of a PMOS of the pair. The tail's excess over
* 2/10 of the pair's current leaves a fixed offset of 30-80 mV between ND and NB, the same at any supply.
XMT   tl  nb  vss vss sg13_lv_nmos w=12u l=0.13u ng=4
XML   pb  pb  vdd vdd sg13_lv_pmos w=9.6u l=1u ng=2
* --- start-up: kicks the loop only while it carries no current ------------------------------------------
* MS2: always-on weak pull-up of SU (0.15/20 um, well under 1 uA), so SU is high whenever MN1 carries nothing.
XMS2  su  vss vdd vdd sg13_lv_pmos w=0.15u l=20u
* MS3: releases the kick once the loop conducts: NB near 0.5 V pulls SU to VSS.
XMS3  su  nb  vss vss sg13_lv_nmos w=1u l=0.5u
* MS1 + MS4: the kick, sinking current from PB while SU is high; MS4 in series lets it act only with EN high,
* so a low EN never fights the power-down pull-up MPEN.
XMS1  pb  su  sx  vss sg13_lv_nmos w=1u l=0.5u
XMS4  sx  en  vss vss sg13_lv_nmos w=1u l=0.13u
* --- power-down: EN low turns every branch off --------------------------------------------------------------
* Local EN inverter (minimum-size static CMOS), so the bias cell needs no other control net.
XMIP  enbl en  vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMIN  enbl en  vss vss sg13_lv_nmos w=0.3u l=0.13u
* MPEN: PB to VDD with EN low (PMOS off); MNEN: NB to VSS (NMOS and tail off, SU stays high, ready to kick).
XMPEN pb  en   vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNEN nb  enbl vss vss sg13_lv_nmos w=1u l=0.13u
.ends lna_bias
