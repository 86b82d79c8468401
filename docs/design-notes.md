# Design notes

Each design failure met while building the LNA, with its cause and fix. Figures are from ngspice runs of the
schematic (no layout yet); "scratch" runs are one-off decks outside the project, "signoff" runs are
`signoff sim` or `signoff run signoff/lna.toml`.

## 1. Gain fell from 18.3 to 12.6 dB across the band (first cut, tt, scratch)
Cause: D1 carried 236 fF (measured by an AC current into D1), of which about 155 fF was M2 (120 um: Cgs plus
Miller Cgd) and 50 fF M1; with RD1 of 250 ohm the D1 pole sat near 3 GHz. Fix: M2 down to 60-80 um with more
current per finger, LD2 from 3 to 5 nH for peaking at the top of the band. Gain 19.4 to 16.5 dB, then (with the
bias fixes below) 21.5 to 18.0 dB at tt.

## 2. M2 at the edge of triode (first cut, tt, scratch)
Cause: the cascode gate (IBC into MG3 over 5 kohm) sat at 0.74 V, leaving M2 0.16 V of VDS; M2 carried 21x its
replica current instead of 30x. Fix: RG3 of 10 kohm (G3 near 0.95 V at tt, X near 0.34 V).

## 3. Noise figure 5.6 dB at 1 GHz (first cut, tt, scratch)
Cause: with Ls1 = 12 nH its susceptance (-j12 mS) and loss (3.7 mS) at 1 GHz add to the source admittance
(design review R5). Fix: Ls1 = 18 nH (34 ohm), RR1 scaled to 24 x R(Ls1); NF at 1 GHz 5.1 dB, S11 at 1 GHz
-16 dB, 5 GHz still -20 dB.

## 4. The constant-gm bias drifted with the supply (corners, scratch)
Cause: at L = 0.13 um the beta multiplier's MN2 and MP1 drains follow VDD; DIBL and channel-length modulation
moved gm(MN1)*RS from 0.79 at 1.08 V to 0.93 at 1.32 V (bias cell alone, tt). Over the five corners gm1 ran from
15.5 to 25.3 mS and the 3 GHz gain from 14.6 to 23.0 dB. An ideal equalizer (a diagnostic VCVS holding MN2's drain
at MN1's) gave gm*RS = 0.94 to 0.97 at every process, supply and temperature.
Tried first: longer bias devices (L = 0.5 um). The bias then no longer matched the L = 0.13 um replicas: I1 rose
to 3.6 mA at tt and the spread grew. Reverted.
Fix: a transistor drain equalizer in `lna_bias` (pair MA1/MA2 with one diode load ML driving the PMOS gates, tail
from NB). gm(MN1)*RS within 0.967 to 0.996 over tt/ss/ff, 1.08/1.32 V, -40/27/105 C (bias cell alone, scratch).

## 5. The mirror lost a quarter of IB1 hot at low supply (corners, scratch)
Cause: the mirror's PMOS diode (12 um / 1 um a unit) needed 0.87 V of VSG at 130 uA (ss, 1.08 V, 105 C, low-R),
which left MNO at 0.2 V of VDS, in triode; I1 fell to 19.5 x IREF. Fix: 24 um / 1 um PMOS units and 16 um / 1 um
NMOS in `lna_mirror`.

## 6. M2's replica saw another drain voltage than M2 (corners, scratch)
Cause: a diode replica has VDS = VGS near 0.6 V, while M2's drain is the cascode node near 0.3 V. Fix: a cascode
replica (M2R under M3R, M3R's gate on the cascode gate), and M2R, M2 at the bias cell's current per finger.

## 7. Removing the start-up kick passed every ramp bench (planted fault, signoff sim)
Cause: the supply ramp alone lifts the beta multiplier (the PMOS gates lag VDD), so startup, tran and power pass
without MS1. With VDD steady, a rise of EN left I1 at 4 nA. Fix: the `enable` bench (EN low, high, low, high with
the supply steady) and its rows; the planted fault `tests/faults/no_startup_kick.patch` is aimed at
`enable_restart` and fails it (100 % error), and the kick is what passes it.

## 8. Mismatch alone spread the 3 GHz gain by 2.4 dB at tt (signoff sim ac, 10 samples)
Cause: one-unit devices (0.52 um^2) in the bias pair MN1/MN2, whose threshold mismatch adds directly to
I*RS (about 0.1 V), and in the replicas M1R and M2R; I1 varied with a sigma of 8.5 %. Fix: the bias core made of
four unit cells in parallel (IREF taken out at a quarter), M1R and M2R four units each with IB1 = IB2 = 4 IREF.
Gain sigma 0.79 to 0.52 dB, I1 sigma 8.5 to 4.5 % (10 samples at tt); supply power 7.0 to 8.6 mW.

## 9. The mirror's ratio moved with the supply (corners, error budget and scratch)
Cause: MNO's drain sat at VDD - VSG(MPD) while MNI's sits at its VGS; IB1/IREF ran from 3.72 (ss_hot_bcs) to 4.33
(ff_cold) against 4. Longer devices (L = 4 um NMOS, 2 um PMOS) moved it by under 1 % (scratch run): channel-length
modulation at L = 1 um was not the cause that counted, the drain voltage was. Fix: the same drain equalizer as in
the bias cell (MA1/MA2, tail MT, load ML) sets the PMOS gates so that MNO's drain sits at MNI's. IB1/IREF 3.86
to 4.03 (budget); the 3 GHz gain's corner spread fell from 4.47 to 3.41 dB (budget), the whole spread with
mismatch from 5.85 to 4.54 dB (signoff run), and the gain's mismatch sigma at tt from 0.52 to 0.39 dB.

## Open
- **3 GHz gain spread 4.54 dB** over corners and mismatch (signoff run, 2026-12-23) against 2.5 dB; three design
  changes aimed at it so far (notes 4-6, 8 and 9). Corners alone give 3.41 dB in the error budget (19.5 dB at
  ss_hot to 22.9 dB at ff_cold); mismatch adds about 1.1 dB over 10 samples (sigma 0.39 dB at tt). Found, not yet
  fixed:
  - M1's VDS follows VDD (near 0.4 V at ss_hot_bcs, 0.6 V at ff_cold) while M1R's is its VGS, so I1 against
    6 IB1 moves with the supply (budget, table 0);
  - the bias pair's threshold mismatch still moves IREF by about 4 % (one sigma).
- **Stage 1 headroom at ss_hot_bcs**: with the mirror now delivering its full current there, M1 has 44 mV of VDS
  over its Vdsat (budget: -56 mV against the 0.1 V margin of the plan), and IB1's PMOS is 34 mV short of its
  margin. Every row is met there (NF 5.72 dB is its worst); to be restored with the corners (design review R1).
- **IBC source in triode**: the error budget finds VDD - V(ibc) below the PMOS's saturation voltage at four
  corners (IBC at 0.3 to 0.5 of IREF, not 0.5). The cascode gate then rides on the PMOS drop; to be re-sized with
  the cascode gate's headroom at 1.08 V.
- **gm1 above 20 mS +-10 %** at tt (23.9 mS; budget): with M1's ro and gmb, Re Zin is still near 49 ohm at tt and
  S11 -16.7 dB, so the plan's target (1/gm1 alone) is not the one that sets the match; to be restated in the
  budget with ro.
- **Own row idd_off_hot** met at 0.92 uA (ff, 1.32 V, 105 C) against 1 uA, with little margin: M1 (96 um) alone
  leaks 0.5 uA at VGS = 0 with its drain at VDD.
- **Bias loop stability**: the two drain equalizers are feedback loops; after each EN rise I1 settles within 1 %
  in 190 to 330 ns with no overshoot at the five corners (enable bench records), but their loop gain and phase
  margin are not simulated yet. I(LD2) does overshoot to about 6 mA for some 30 ns at each turn-on (the stage
  charging its cascode and coupling nodes), in the design before this change as well.
