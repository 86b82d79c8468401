* lna_bias: constant-gm (beta-multiplier) reference with a self-disabling start-up branch and EN power-down.
* Ports: en iref vdd vss.  IREF is sourced (PMOS output) into lna_mirror's NMOS diode.
*
* The loop forces gm(MN1) = k/RS: about 2(1 - 1/sqrt(K))/RS in strong inversion, ln(K)/RS in weak.
* MN1 is drawn like the replicas M1R and M2R (L = 0.13 um, same finger width and current density), so
* gm1 and gm2 of the RF stages follow 1/RS of the same rppd, and the match 1/gm1 holds over supply and temperature.
.subckt lna_bias en iref vdd vss
* --- beta multiplier, K = 4 -------------------------------------------------------------------------------
* MN1: 1x diode, one 4 um / 0.13 um finger (the unit of M1R, M2R) at about 90 uA: gm/Id near 10, the density of M1 and M2.
XMN1  nb  nb  vss vss sg13_lv_nmos w=4u l=0.13u ng=1
* MN2: K = 4 units of MN1 (4 fingers), RS in its source.
XMN2  pb  nb  ns  vss sg13_lv_nmos w=16u l=0.13u ng=4
* RS: rppd, 3.3 squares of 260 ohm/sq plus heads: about 1 kohm; sets gm(MN1), so IREF, through 1/RS.
XRS   ns  vss vss rppd w=2u l=7.5u
* PMOS mirror, L = 1 um for output resistance: the loop's 1:1 ratio sets K, so both sides see a similar VDS.
XMP1  nb  pb  vdd vdd sg13_lv_pmos w=12u l=1u ng=2
XMP2  pb  pb  vdd vdd sg13_lv_pmos w=12u l=1u ng=2
* MP3: IREF output, 1:1.
XMP3  iref pb vdd vdd sg13_lv_pmos w=12u l=1u ng=2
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
* MPEN: PB to VDD with EN low (PMOS mirror off); MNEN: NB to VSS (NMOS off, and SU stays high, ready to kick).
XMPEN pb  en   vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNEN nb  enbl vss vss sg13_lv_nmos w=1u l=0.13u
.ends lna_bias
