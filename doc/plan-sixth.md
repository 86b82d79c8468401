# Plan change for the sixth build: headroom, power and the output in power-down

This is the project's own change to the architecture's plan (its section 12), written before the change was
drawn and reviewed as the plan was. The circuit it changes is the fifth build's (ip/ at revision 6fd36a7).
Figures named "schematic" are from every cell of ip/ (`signoff sim ... --schematic`, no mismatch) and the
error budget (`python3 -m budget --ip DIR`); "extracted" figures are the fifth build's CI run. Each figure
below was read from a run made while the change was designed (scratch copies of ip/, named in the design
notes).

## What was measured first

- The supply current by branch at tt, 1.2 V, 27 C (schematic .op, fifth build): 10.11 mA (12.14 mW). I1 2.32 mA;
  I(LD2) 3.46 mA, of which the stated load's DC path 0.43 mA; the bias core 1.95 mA (MN1's branch 1.56, MN2's
  0.39); IREF's branch 0.11; the replicas' sources 1.98 mA (IB1 0.79, IB2 1.19); the bias equalizer 0.09 mA (MA1
  0.05, its load ML 0.04: the tail is 0.09 mA, not the 0.3 mA the plan assumed); the mirror's own input,
  equalizer and IBC 0.20 mA; the supply compensation 0.01 mA.
- The error budget's headroom (table 4) at ss_hot_bcs: M1 -21 mV over its Vdsat at I1 = N1 IB1 (107 mV in
  circuit, where I1 sags 13 %), M2 26 mV, M2R 10 mV, the IB1 and IB2 sources -56 and 18 mV, the IBC source
  -243 mV; M3R 67 and 60 mV at tt and ff_cold.

## The change

1. **lna_cg, M1 at 32 units and I1 = 20 IREF.** M1 eight instances of four 4 um / 0.13 um fingers, M1R eight
   units as before (N1 = 4), IB1 = 5 IREF, RR1 = N1 R(Ls1) (135.7 ohm, rppd 8 um x 3.84 um). M1 runs at 0.625 of
   the bias unit's current per finger, higher in gm/Id, so gm1 holds at 2.03 mA in place of 2.32 mA, and
   VDS1 = VDD - I1 (RD1 + MHD + R_Ls1) gains the drop of the missing current: at ss_hot_bcs M1 is 194 mV over
   its Vdsat at I1 = N1 IB1 (was -21). RD1 4.25 um x 3.3 um (234 ohm with MHD at tt, was 247; a 4 um x 3.1 um resistor of the same value shorted D1 to VD1 in the drawn cell) takes Re Zin at low
   frequency into the budget's window at ss_hot (55.7 ohm, was 60.8). The price: Cgs1 and Csb1 up by a third
   on RFIN, Cdb1 and Cgd1 on D1 (the 5 GHz gain and NF), M1R at a higher gm/Id (its term in the gain's sigma).
2. **lna_bias, the core at half its current with twice its area.** MN1 16 units of 10.46 um / 0.17 um (twice the
   W/L at the same L, each its own instance), MN2 16 instances of 41.84 um / 0.17 um in four fingers (K = 4),
   the PMOS pair unchanged (M = 4), RS 8 um x 16 um (about 530 ohm, was 380), MP3 54.4 um (twice its share of
   MP2, so IREF stays near 100 uA). The core carries 0.98 mA in place of 1.95 mA. Each MN1 unit carries half the
   current on twice the area, so its threshold term in the loop current holds (the budget: 0.127 dB at ss_cold,
   was 0.122); L = 0.17 um keeps the temperature balance (0.24 um and 0.34 um were tried: both raised the hot
   corners' IREF, by 12 % and 17 % against tt, where 0.17 um gives 5 %).
   The equalizer follows the core: its tail MT two MN1 units (about 0.1 mA) with an EN footer MTS (at L = 0.17 um
   the off tail leaked 0.16 uA through MPEN and MA2), its load ML a fifth of MP2 (19.2 um / 1 um), and the
   dominant-pole capacitance CPB six 70 um tiles behind RPB (rppd 2 um x 1.5 um, a zero near the crossing),
   tied to VDD. With all of it to VSS the 10 us supply ramp left I2 2.1 % over its static value (CPB's charging
   current against the equalizer's smaller tail) and lg_bias's phase margin at ss_cold was 5 degrees without
   RPB. (The plan as reviewed had four tiles to VDD and two to VSS; see K6 below.)
   MS3 4 um (the start-up sense; ND sits lower with the core's lower density).
   Built after the review: the PMOS pair, MP3 and ML at L = 2 um at the same widths (their term in the gain's
   sigma halved, less leakage with EN low) and MA1 at 40 um (ND 11 mV higher, so MN2 keeps 0.1 V over its
   Vdsat at the hot corners with the longer PMOS); design notes 38 and 41.
3. **lna_mirror, the sources at a lower saturation voltage.** The PMOS unit 48 um / 1 um per 100 uA (was 24 um), in
   12 um fingers (even counts for the common-centroid array): MPD 48 um, MP1 240 um (IB1 = 5 IREF), MP2 576 um
   (IB2 = 12 IREF), MPC 24 um. On one basis (the budget with the rest of this change, review K2): 24, 36, 42 and
   48 um per unit give the IB1 source 33, 78, 96 and 108 mV over its Vdsat at ss_hot_bcs (IB2 38, 87, 105,
   118 mV) and a power-down current of 0.784, 0.859, 0.897 and 0.935 uA at ff, 1.32 V, 105 C (0.946 uA at most
   over 10 samples at 48 um). (The plan as reviewed had 36 um, from a comparison made on two bases.)
4. **LD2 3.9 nH** (was 3.0) **and CC 28.5 um** (was 26 um, 1.2 times the capacitance): the top of the band's
   peaking and less division at G2 buy back what items 1 and 2 cost. The drawn cells cost more than the
   schematic shows: with LD2 at 3.7 nH and CC as before the extracted core's least in-band gain at ss_cold was
   14.70 dB (the schematic 16.11 dB, the fifth build's extracted 14.94 dB); with both it is 14.93 dB, and 14.99 dB
   with item 3's 48 um unit. K stays above 93 from 0.1 to 20 GHz at every corner (extracted, LD2 3.9 nH).
5. **RB2 4.7 kohm** (was 9.4 kohm; added after the review, K6): during a supply ramp D1 follows VDD and CC's
   displacement current flows out through RB2; with 9.4 kohm a 5.5 us ramp to 1.32 V left I2 2.5 % over its
   static value past the ramp's end at ff_cold (1.009 us against the 1 us row). With 4.7 kohm the ramps of 1,
   2, 3, 5.5, 10 and 100 us settle within 0.55 us at every corner (extracted), and an own row now holds the
   2, 3 and 5.5 us ramps.

lna_esd and lna_decap are unchanged, and lna_cs but for CC. Results on the schematic with LD2 at 3.7 nH and CC as
before: 10.25 mW at tt (was 12.14); least in-band gain 16.11 dB (ss_cold); NF at most 5.65 dB (ss_hot); S11 -14.2 dB at worst; the 3 GHz
gain spread over the corners 1.26 dB (was 1.06 dB); the budget's gain sigma 0.096 to 0.228 dB (was 0.089 to
0.210); the power-down current at ff, 1.32 V, 105 C 0.847 to 0.863 uA over 10 samples; lg_bias 51.3 deg and
18.7 dB at worst (ss_cold), lg_mirror 59.2 deg; start-up 0.31 us at worst; EN settling 0.85 us (ss_cold).

## What it leaves open, and why

- **The output stack's cascode gate.** G3 is the IBC node: IBC from a PMOS source into MG3 over RG3. At
  ss_hot_bcs M3 needs VGS3 near 0.67 V and M2 0.1 V over its Vdsat, so G3 must sit at 1.0 V or more, within
  80 mV of VDD, where no PMOS source keeps its own 0.1 V; and the replica M3R's VDS is VGS(M2R) + VGS(M3R) - G3,
  so the window left for the cascode node between M2R's and M3R's margins is about VT2 - Vdsat3R - 0.2 V, which
  is under zero at ss_hot_bcs and the width of the threshold's 3 sigma at tt. The IBC source (four corners),
  M2 and M2R (ss_hot, ss_hot_bcs), M3R (tt, ff_cold) stay under the budget's bar. Tried: RG3 26 um (M2 55 mV at
  ss_hot_bcs, M3R -23 mV at ff_cold), M2 36 units at I2 = 27 and 30 IREF (M2 58 and 39 mV at ss_hot_bcs, the
  least gain 0.4 to 0.9 dB lower at ss_cold). Closing it needs a cascode bias of another topology.
- **I1 against N1 IB1 in circuit at ss_hot_bcs**: -9.5 % (5 % asked). M1 sits at VDS near 0.4 V there, M1R
  (a diode) at its VGS near 0.65 V; at L = 0.13 um the drain-induced barrier lowering between the two moves the
  ratio that much. A DC servo that holds D1 at its replica's level (architecture, section 12, J4) is the fix,
  with its own loop rows; not built in this change.
- **The budget's gain sigma at ss_cold** (0.228 dB against its 0.22 dB target) and its tally (2.38 dB): the
  fifth build's measured sigma sat 18 % under the budget's (0.172 against 0.210 dB at ss_cold), so the measured
  sigma over signoff's 40 samples decides; the own mismatch rows judge it.

## The output in power-down

No change to the circuit (review J1, J2): the off bench prints the VDD pin's whole current with the stated
load's DC path and OUT's level with EN low at every corner, the off rows' text says what they measure, and the
datasheet states both with what the next stage must do.

## Redraw

lna_cg (M1's eight instances, RD1, RR1), lna_mirror (the PMOS array at the new unit) and lna_cs (CC, RB2) are redrawn
by `layout/draw.py` with their common-centroid patterns, DRC and LVS clean; lna_esd is unchanged; the
inter-block wire loads are measured again on the redrawn placement.

## The review of this plan (K1 to K6) and what was done

One fresh reviewer read the specification and this plan as it stood at revision 1d80142, before item 3's 48 um unit and item 5,
by hand; its findings and what answers them are in the project's review table
(doc/design_review.rst, K1 to K6). In short: K1 (the load's DC path with EN low) is the plan's own open item
of the output in power-down, now printed and stated; K2 (the mirror sources' figures on two bases) gave item 3's
48 um unit; K3 (no schematic figures at the built values) is answered by the sign-off run on the built design;
K4 (IIP3 after the change) by the model bench at every corner (-7.81 dBm at worst, extracted core, the row
-15 dBm); K5 (M1 off the core's density; RR1 against the fixed R(Ls1)) by the budget's Re Zin and I1 rows at
every corner; K6 (ramps between the locked 1, 10 and 100 us) by the 5.5 us failure it predicted, item 5 and
the own row.
