# Plan change for the fifth build: the gain over mismatch, the power-down current, headroom at 1.08 V

This is the project's own change to the architecture's plan for the gain over mismatch (the architecture's
section 11), written before the change was built and reviewed as the plan was. The circuit it changes is the
fourth build's (ip/ at revision 0ae8f9b). Figures named "extracted" are from the drawn lna_cg, lna_cs,
lna_mirror and lna_esd with lna_bias and lna_decap schematic; "schematic" means every cell from ip/.

## What was measured first

- The 3 GHz gain's mismatch sigma per device group, mismatch on one group at a time, 40 samples a group and
  corner (`make sigma`, extracted, 2160 runs). The largest groups, in dB:

  | group | tt | ss_cold | ff_cold |
  |---|---|---|---|
  | lna_bias MN1 (four units, the 1x diode of the beta multiplier) | 0.194 | 0.253 | 0.257 |
  | lna_mirror MNI, MNO and MPD with its equalizer | 0.129 | 0.174 | 0.179 |
  | lna_cs replica M2R (four units) | 0.132 | 0.149 | 0.153 |
  | lna_cg replica M1R (four units) | 0.054 | 0.071 | 0.068 |
  | lna_bias PMOS pair and MP3 | 0.057 | 0.065 | 0.072 |
  | lna_cs M2 | 0.053 | 0.061 | 0.063 |
  | every device (signoff's kind of sample) | 0.305 | 0.389 | 0.397 |
  | root sum of squares of all 17 groups | 0.290 | 0.367 | 0.375 |

  The groups' root sum of squares is within 6 % of the all-device sigma, so the groups explain it. Split
  further (schematic, ss_cold): of the mirror's 0.174 dB, MNI and MNO give 0.146, MPD 0.033, the equalizer 0.010.
- The power-down current at ff, 1.32 V, 105 C per device (schematic .op): 0.974 uA, of which M1 0.495 uA
  (through RD1, its gate at VSS), the M2/M3 stack 0.132, the mirror's equalizer tail 0.131 (MT, 12 um / 1 um,
  from MA1 and MA2), the bias PMOS pair 0.058, the mirror's IB1 and IB2 sources 0.058, the start-up sense MS3
  0.025, the rest under 0.01 each. In this kit an off NMOS leaks more per um of width at longer L (at W/L = 4,
  ff, 105 C: 1.8 nA at 0.13 um, 110 nA at 1 um, 350 nA at 4 um), and an off PMOS about 1.2 nA per square at
  0.13 um and 0.3 nA per square from 0.5 um.
- make seeds before the change (doc/seeds.md's first record): 3 GHz spreads 1.73 to 2.58 dB over draws 1 to 8,
  least in-band gain 13.58 dB (seed 3, ss_cold) and 13.82 dB (seed 8).

## The change

1. **lna_bias, MN1 at four times its area at the same density.** MN1 16 units of 5.23 um / 0.17 um (each its own
   instance), its PMOS MP1 384 um / 1 um, four times MP2 (96 um): MN1's branch carries 1.6 mA, MN2's branch
   0.4 mA as before. MN2 (64 units), RS, MP3, IREF's node and its supply compensation are unchanged, so every
   unit keeps gm = c/(16 RS) per unit as before (KM = 16), and IREF is unchanged. MN1's threshold term halves.
   Cost: +1.2 mA (+1.44 mW at 1.2 V); MP1's off leakage +0.086 uA.
2. **lna_mirror, the NMOS input pair at 16 times its area.** MNI and MNO 64 um / 4 um (the W/L of 16 / 1), the
   tail MT 48 um / 4 um (MNI's length, 0.75 IREF) with an EN footer MTS (8 um / 0.13 um) that cuts the tail's
   0.13 uA of off current. No current cost.
3. **lna_cs and lna_mirror, the CS replica at 12 units** (eight in the first version). M2R and M3R 12 units
   each; IB2 = 12 IREF (1.2 mA, the IB2 source 288 um / 1 um); M2 stays 30 units, so I2 = 30/12 IB2 = 2.5 IB2 =
   30 IREF, about 3.0 mA at tt as before (it was 7.5 times IB2 = 4 IREF). Cost: +0.4 mA (+0.48 mW); IB2 source's leakage
   +0.029 uA.
4. **lna_bias, MS3 at 0.13 um** (was 0.5 um): 0.025 uA less off current.
5. **lna_cg, an EN header MHD over RD1** (PMOS 300 um / 0.3 um, gate ENB): with EN low, M1 and the off header in
   series leak 0.250 uA instead of M1's 0.495 uA. Its on-resistance, about 25 ohm at ss, 1.08 V, 105 C, is
   taken out of RD1 (3.3 um long, was 3.6 um), so the drop over the load is about what it was at that corner and
   less elsewhere.
6. **lna_cg and lna_mirror, the CG replica at eight units.** M1R eight units, RR1 half (3 R(Ls1)), IB1 = 8 IREF
   (800 uA, its source 192 um / 1 um); M1 stays 24 units, so I1 = 24/8 IB1 = 3 IB1 = 24 IREF, about 2.3 mA at tt
   as before (it was 6 IB1 with IB1 = 4 IREF). Cost: +0.4 mA (+0.48 mW); +0.029 uA of leakage.
7. **LD2 at 3.0 nH** (was 2.8 nH), for the least in-band gain at the slow corners, which the larger drawn cells
   and the header lowered (see the second review, Q2).
8. Not changed: IREF's node and compensation (review H1), M1 itself.

Schematic trial of items 1 to 4 (`signoff sim ... --schematic`): supply power 11.18 mW at tt (9.37 before),
13.20 mW at ss_hot_bcs (1.08 V); 3 GHz gain within 0.11 dB of before at tt, ss_cold, ff_cold, ss_hot_bcs;
power-down current at ff, 1.32 V, 105 C 0.968 uA (0.974 before), but 0.958 to 0.999 uA over 10 mismatch
samples, which items 5 and 6 answer. With all of items 1 to 6: 11.66 mW at tt, 13.76 mW at ss_hot_bcs; 3 GHz
gain 19.05, 18.03, 18.08, 18.10, 18.73 dB at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold (schematic); power-down
current 0.752 to 0.760 uA over 10 samples (schematic). With items 1 to 4: lg_bias phase margin 63 degrees worst
(ff_cold), lg_mirror 48.5 degrees worst (ff_cold); start-up and EN restart rows met at tt, ss_cold, ff_cold,
ss_hot_bcs. Group sigmas at ss_cold after the change (schematic, 40 samples): MN1 0.110, MNI/MNO 0.039, M2R
0.094, the bias PMOS pair 0.064 dB. With the other groups as measured extracted, the root sum of squares at
ss_cold is about 0.20 dB (target 0.22).

## The power-down current

M1's path is cut by the header (item 5). Its size: a header of low resistance at 0.13 um leaks as much as M1
(6.6 nA per um, ff, 105 C; 31 ohm per 100 um at ss, 1.08 V, 105 C), and the stack only splits the voltage;
at 0.3 um the leakage per um is a quarter (0.87 nA per um) for 2.5 times the resistance (76 ohm per 100 um),
so 300 um / 0.3 um leaks like 40 um at 0.13 um with 25 ohm (a header of 8 ohm at 0.13 um would be about 390
um, 3000 squares at 1.2 nA a square when hot and fast: 3.6 uA alone). Swept: 48 um / 0.13 um gave 0.235 uA through M1,
96 / 0.13 0.351, 300 / 0.3 0.250, 400 / 0.3 0.324, 400 / 0.5 0.218, 600 / 0.5 0.318 uA. Rejected: an NMOS in
M1's source (in series with the 50 ohm input: its resistance and noise enter the match) and a cascode on M1's
drain (a Vdsat out of M1's headroom, already short at ss_hot_bcs); a longer M1 leaks more in this kit.

## Rows

- gain_mc (own): the least in-band gain (ac.gain_min_db) at least 14 dB in each of 40 mismatch samples at each
  locked corner, extracted.
- gain3_low_mc, gain3_high_mc and the goal gain3_spread_mc_db (own): the 3 GHz gain over 40 samples at each
  locked corner, highest less lowest at most 2.5 dB, built like the locked goal.
- idd_off_hot with samples = 10.
- The budget prints the gain's sigma per device group beside `make sigma`'s measured figures, the off current
  per device at ff, 1.32 V, 105 C with its spread over 10 samples, and the 3 GHz tally as the nominal corner
  spread plus 3 sigma at each extreme corner, against the goal's 2.5 dB.

## Headroom at 1.08 V

Not changed by this plan. The budget prints each device's window with 3 sigma of its own mismatch; what stays
short after the attempts stands in signoff/pending with its best figure.

## The review of this plan (P1 to P8) and what follows from it

One fresh reviewer read the specification and the first version of this plan (items 1 to 4; doc/design_review.rst
gives each finding). What changed in the plan:
- P2 (the off row with 10 samples would fail about half the draws at 0.968 uA): items 5 and 6 were added; the
  nominal falls to about 0.76 uA (schematic, 10 samples 0.752 to 0.760 uA).
- P1 (0.22 dB not shown; an estimate from the extracted figures before the change reads 0.224 and 0.229 dB at
  ss_cold and ff_cold): M1R at eight units was added (item 6); the group sigmas are measured again after the
  redraw on the extracted cells at tt, ss_cold and ff_cold (`make sigma`), and signoff's own 40 samples give the
  sigma at every locked corner. If a corner stays over 0.22 dB, M2R and M3R go to 16 units (about +1 mW).
- P3 (a merged extraction would not average the length draws): the extracted cells keep each finger as its own
  device (signoff's extracted netlists list M1, M2R and the rest finger by finger); checked again after the
  redraw.
- P4 (the mirror's longer NMOS pair moves VGS by about 80 mV): the budget's headroom table carries MNO, MPD and
  the equalizer's devices with 3 sigma of their own mismatch.
- P5 (MS3 at 0.13 um has about 30 mV of drive at ss, -40 C): MS3 is 2 um wide (twice the pull-down of 1 um, 8 nA
  of leakage); the start-up rows run at every corner and ramp.
- P6 (the 14 dB floor with mismatch has no budget): the own row gain_mc over 40 samples a corner gates it.
- P7: item 3's text now states M2's unit count and the ratio.
- P8 (the mirror loop's phase margin): lg_mirror runs at every locked corner in sign-off, and its margin is
  reported beside the fourth build's.

## The second review (Q1 to Q5) and the built design

A second fresh reviewer read the specification and the plan with items 5 and 6 (doc/design_review.rst gives each
finding). Q1 (the sigma not shown; about 0.234 and 0.240 dB estimated at ss_cold and ff_cold) was confirmed by
the first extracted run of items 1 to 6: 0.238 and 0.245 dB over signoff's 40 samples (0.202 to 0.213 dB over
three other draws of 40). The CS replica went from eight to 12 units (item 3), not 16, to keep the power row's
margin (12.14 mW at tt against 13 mW; 16 units would be about 12.6 mW). Q2 (the header lowers the gain at the
cold corners): the schematic showed 0.04 to 0.09 dB, but the extracted least in-band gain at ss_cold fell to
14.70 dB with items 1 to 6 (currents about 1 % lower, the larger cells' capacitance, the header); LD2 at 3.0 nH
(item 7) lifts every corner's gain by about 0.27 dB at 5 GHz (14.94 dB at ss_cold, extracted). Q3 (loops,
start-up, EN after items 5 and 6): rerun at every corner (schematic: lg_bias 63.0 degrees worst, lg_mirror 48.4
degrees worst, both at ff_cold; the fourth build had 57.6 and 52.2 degrees, extracted; start-up and EN rows met);
sign-off runs them on the extracted core. Q4 (the ENB driver): the mirror's EN inverter (1 um / 0.5 um at 0.13
um) drives ENB, now with about 1.1 pF of the header's gate; the enable_settle row (1 us) holds it at every
corner. Q5: item 6's text now states M1's unit count and the ratio.

Built (extracted core, `signoff sim signoff/lna.toml ac sp power off`, signoff's own samples): the 3 GHz gain's
sigma over 40 samples 0.168, 0.100, 0.049, 0.205, 0.208 dB at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold; its
spread over the 200 samples 1.93 dB; the least in-band gain of any sample 14.41 dB (ss_cold); supply power
12.14 mW at tt; power-down current 0.786 to 0.793 uA over 10 samples.
