# Design notes

Each design failure met while building the LNA, with its cause and fix. Figures are from ngspice runs of the
schematic or of the extracted core, as each note says; "scratch" runs are one-off decks outside the project, "signoff" runs are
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

## 10. The 3 GHz gain followed the CS load's passive corner (second build, scratch `signoff sim` runs)
Cause: with LD2 = 5 nH and RD2 = 150 ohm the load at 3 GHz was mostly wLD2 against about 0.27 pF, so Av2
followed gm2 (1/RS) alone; a stage-by-stage ac probe (v(d1), v(g2), v(out) at 1, 3 and 5 GHz) gave Av2 from
8.93 dB (ss_hot) to 11.38 dB (ff_cold) at 3 GHz, 2.45 dB of the 3.27 dB corner spread. Fix: LD2 2.8 nH, RD2
100 ohm (8 um wide), M2 120 um and M3 144 um at the same current per finger. The passive corner alone (tt with
wcs against bcs passives) then moves Av2 by 0.72 dB instead of 1.41 dB, and the corner spread of the 3 GHz gain
fell from 3.27 to 2.61 dB (the load alone, first build's bias). The gain at 3 GHz falls by 2.3 dB; the
least in-band gain stays over 14 dB through LD2's peaking at 5 GHz (2.0 nH gave 14.0 dB at ss_hot, 2.8 nH
14.8 dB, at a corner spread of 1.62 and 1.75 dB).

## 11. Stage 1's gain followed the supply through M1's drain (scratch)
Cause: D1 = VDD - I1 RD1 moves 1:1 with VDD and the kit's 0.13 um device has a low output resistance (at
VGS = 0.6 V its current rose 12.8 % from VDS = 0.4 to 0.6 V, one-device deck), so I1 rose 7.3 % and Av1 0.52 dB
from 1.08 to 1.32 V at tt. Shown by a diagnostic copy with RD1 fed from a fixed 1.2 V source: I1 then moved
0.9 % and Av1 0.05 dB. Tried, not kept: (a) M1 and M1R at L = 0.18 um: the current moved as much (the halo
implant keeps the output conductance of longer devices low: at the same VGS and W/L the 0.18 um device carries
twice the 0.13 um one's current) and the temperature drift doubled; (b) a regulation loop replacing M1R (an OTA
holding the drop across the upper half of RD1 against a replica of 24 x that half carrying a sink current from
the mirror): the sink needed a cascode (an L = 1 um NMOS copy moved 7 % from 0.7 to 1.0 V of drain), and with
the OTA's low gain I1 still moved 4 % over the supply while the passive sensitivity of Av1 grew from 0.13 to
0.59 dB; reverted. Open: the supply still moves the 3 GHz gain by about 0.8 dB at tt.

## 12. The 3 GHz gain fell 1.06 dB from -40 to 105 C at tt (scratch)
Cause: hot, the constant-gm current rises (I ~ 1/(mu RS^2)), the drops grow, ro falls, and gm1 and gm2 themselves
fall about 3 % (stage gains 0.51 and 0.38 dB). Fix: the bias units at 4.92 um / 0.16 um against the stages'
4 um / 0.13 um (same W/L): the 0.16 um unit's gm has a slightly different temperature law, which trims the
drift to 0.06 dB (0.18 um gave +0.65 dB, over-trimmed). Process alone (ss against ff at 27 C, 1.2 V) moves the
3 GHz gain by 0.02 dB at 0.16 um.

## 13. The bias pair carried most of the gain's mismatch (signoff sim ac, 10 samples, tt)
Cause: with mismatch left on in one block at a time (mm_ok=0 on the others' MOS), the 3 GHz gain's sigma was
0.49 dB from lna_bias, 0.14 from lna_mirror, 0.15 from lna_cs, 0.09 from lna_cg, and 0.46 dB from MN1/MN2 alone.
The kit draws one length error (2 nm, not scaled by area) and one threshold error per instance, whatever its
fingers, so one 4-finger MN1 carried a whole 1.5 % length error. Fix: one instance a unit in MN1, MN2, M1R,
M2R, M3R and a few instances each for M1, M2, M3 (MN1/MN2 alone: 0.46 to 0.25 dB), then K = 16 for the bias
pair (VGS1 - VGS2 from a half to three quarters of MN1's overdrive, and 64 units in MN2 at no extra current).
Tried, not kept: an 8-unit bias core (gain sigma near 0.15 dB at tt) pushed the power-down current at ff,
1.32 V, 105 C from 0.97 to 1.06 uA (the 192 um PMOS pair's leakage) over the own row's 1 uA.

## 14. With mismatch, an .op found the bias in a low state (signoff sim ac, ss_cold, one sample of ten)
Cause: NB at 0.48 V, ND at 33 mV: MN2 in triode, the equalizer railed (MA1 off), I1 at a tenth of its value; the
start-up release MS3 sensed NB, which looked on. Fix: MS3 senses ND, and MNED pulls ND to VSS with EN low so the
kick is armed at the next rise of EN (without MNED the restart failed: en_ierr_pct 100 %). The startup and enable
benches' .nodeset was brought to the new bias voltages (PB 0.42 V, with NS and TL), since the old one let the
reference sweep find the off state at ss_cold.

## 15. Both drain equalizers had too little phase margin (lg_bias, lg_mirror benches)
Cause: the PMOS gate lines PB and PG were not the loops' dominant poles; first build: bias 15 to 71 deg (25 deg at
tt, a 2 uA step into PB rang at 180 MHz), mirror 33 to 43 deg. Fix: CPB (29.4 pF) on PB and CPG (7.35 pF) on PG,
to VSS so that a supply ramp finds the PMOS on (the same caps to VDD made start-up at ss_hot take 0.97 us).
With K = 16 a 14.7 pF CPB left 41 deg at ff_cold; 29.4 pF gives 54 to 79 deg and 21 to 26 dB of gain margin.

## 16. No decoupling inside the IP (package bench)
Cause: with 1 nH in VDD and VSS K fell to -0.46 at tt; an undamped 20 pF rings with the package loop in the
band. Fix: `lna_decap`, 22 pF undamped beside 29.4 pF in series with 4.2 ohm (K at least 2.68 and ripple at most
0.27 dB over the five corners with 0.5 and 2 nH in each wire, second build).

## 17. The first drawn cells cost 1.7 dB of gain at 5 GHz (extracted, ss_hot)
Cause: wiring capacitance on the RF nets of the first layout: CC's bottom plate on G2 (13.6 fF to VSS), OUT to X
(12 fF) in lna_cs, D1 to RFIN (13 fF) in lna_cg, and the extraction's one device a finger. gain_min_db fell from
15.6 to 13.84 dB at ss_hot, under the 14 dB row. The second build is redrawn; its extracted figures are in the
README.

## 18. The second build's drawn cells cost 1.2 dB of gain at 5 GHz (extracted, ss_hot and ss_cold)
Cause: the devices' own Metal1 source and drain strips couple about 0.46 fF per finger gap: D1 to RFIN 11.8 fF
(11 of it M1's), OUT to X 17.2 fF (16.6 of it M3's); CC's bottom plate 8.4 fF to VSS; the gate bars about
0.15 fF a finger. All the inter-cell wiring is only about 10 fF. At ss_hot the least gain falls about 0.022 dB
per fF on D1 or G2 and 0.020 dB per fF on OUT. gain_min_db on the extracted cells: 13.63 dB at ss_hot and
13.67 dB at ss_cold (schematic 14.83), under the 14 dB row; the wire loads measured on the placement (lower than
the estimates) gave back only 0.2 dB. Fix: RS 8 % lower (11.6 um instead of 12.6 um), so I1 and I2 rise about
10 %: 14.52 dB at ss_hot extracted; supply power 9.6 mW at tt. Cost: the corner spread of the 3 GHz gain grew
from 1.98 to 2.29 dB (extracted, no mismatch), since at ss_hot_bcs the higher current eats stage 1's headroom.
Tried: CC 1.5 pF with RS 12.0 um, 14.33 dB (less margin), not kept.

## 19. The noise bench's source resistor was at 317 K, not 290 K (found fitting the model's noise)
Cause: ngspice 45 gives a resistor with an instance `temp` the noise of temp + 300.15 K whatever the circuit's
temperature (a one-resistor deck: temp = 0, -10, 16.85 and 50 C gave 300.2, 290.2, 317.0 and 350.2 K, at .temp
-40, 27 and 105 alike), so `Rs ... temp=16.85` stood at 317 K. Every noise figure so far read high by
10 log10((F + 0.093)/F): about 0.14 dB at tt (extracted worst 4.71 dB, now 4.57 dB). The model's first noise fit,
which took the source's share at 290 K out of the output noise, missed by 5 %. Fix: the source resistor is
noiseless (noisy=0) in the noise bench and the model bench, and rfmeas adds its 290 K noise: F = 1 +
inoise^2 / (4 k T0 Rs), with the pad tests rewritten for it. No limit moved; the bench now measures what the
row says.

## 20. The model's pin noise missed by 11 % with white and f^2 parts (tt)
Cause: the transistors' noise referred to the pin falls from 0.58 to 0.54 nV/sqrt(Hz) between 1 and 3 GHz and
rises again to 5 GHz; a white part and one rising as f^2 cannot bend both ways. A part falling as 1/f^2 was
first made as white noise low-passed at 0.1 GHz on a node of its own (ddt on that node): the compiled model's
gain at 3 GHz then fell from 19.52 to 17.86 dB with any corner frequency from 1 MHz to 1 THz, and came back when
the node's ddt was removed (OpenVAF here; cause not found). Fix: the shaped parts are `flicker_noise` terms
with exponents -2 and 2 on the gain's input node, no extra nodes: 2.4 % worst at tt. tests/test_model_va.py now
compiles the model and holds its AC, .noise and DC transfer to the fit's equations, so a compiled model that
differs from its equations fails CI.

## 21. A model card with a parameter the compiled model lacked ran without an error
Cause: ngspice drops an unknown model parameter with a warning ("unrecognized parameter ... ignored"), so a stale
build/model/lna.osdi simulated the new card's noise without its en1 part. Fix: the command benches' runner
(rfmeas/spicerun.py) fails a run whose log has that line.

## 22. The gain fit with its zero in the left half-plane missed by 1.1 dB and 3.3 degrees (tt)
Cause: the amplifier's phase falls about 100 degrees by 5 GHz while its gain falls 2 dB: more phase than two
poles and a left half-plane zero give for that roll-off. Fix: the zero's time constant is signed; the fit puts
it in the right half-plane at every locked corner (13 to 21 GHz out) with the pole pair near 5.2 to 5.7 GHz:
0.24 dB and 2.3 degrees worst over 1-5 GHz.

## 23. No realistic slip moved the model's IIP3 under -15 dBm (planted fault, scratch runs)
The row sits 7.7 dB under the worst corner (-7.3 dBm at ss_hot_bcs). Tried, each a slip a designer could
make in lna_cs, the model bench at one corner: RG3 26 or 32 um long (-7.27, -7.26 dBm at ss_hot_bcs: G3 is
pinned by IBC's PMOS out of saturation, so RG3 hardly sets it), RG3 8 um (-8.48 dBm at tt), RG3 2 um (the gain
fell to -5.5 dB and the cubic fit refused a3 < 0), M3 written with its finger width as w (a sixth of its
width: -10.1 dBm at tt, but I2 fell to 0.9 mA at ss_hot, a dead bias), CB3 left out (-8.08 dBm at tt); after
the review's X3, RG3 5 and 6 um at ss_hot_bcs (M2 into triode: the fit refused a3 < 0, and -2.17 dBm with 12.9 dB
of gain, a more linear stage). A slip that moved the intercept that far killed the bias or the gain first. Kept: CC drawn with half its side, which
the gain row catches at ss_hot_bcs (13.65 dB) and which moves the model's gain and iip3 (tt: 19.52 to 16.75 dB,
-5.35 to -3.19 dBm).

## 24. The model's IIP3 read 0.3 to 1.2 dB under the transistors' two-tone (first fit)
Cause: the first fit's a3 came from a cubic alone up to 1 dB of compression (note 25), and its compression
sweep runs 8 ns a power (16 periods after 4 ns), shorter than the bias filters' time constants (about 35 ns at
G1), with a memoryless cubic; the transistors' two-tone settles 70 ns first. With the fifth-order fit the model
reads 1.24 dB under (ss_hot_bcs) to 0.30 dB over (ff_cold) the transistors at -35 dBm per tone (doc/twotone.md,
make twotone at 4b6414e): within 0.2 dB at tt and ss_cold, pessimistic at the hot corners. Not fixed further: a
settled sweep would take minutes a corner in CI.

## 25. The model bench could not judge an amplifier near its own row (review of the plan's changes, X1, X2)
Cause: the model's two tones at -35 and -25 dBm per tone reach the cubic's clamp, half the intercept's
amplitude, for any amplifier with IIP3 under about -13 dBm, and compress its fundamental before that: between
the -15 dBm row and about -10.8 dBm the bench would print no figure. And a cubic alone, fitted up to 1 dB of
compression, takes the steepening of a tanh-like stage into a3: a known tanh read 0.63 dB high (the reviewer's
case: 0.8 dB, enough to pass an amplifier under the row). Fix: the tones at -45 and -35 dBm, with the bench
failing if the model's pin reaches the clamp; the compression fit carries a fifth order beside the cubic and
keeps a3 (the tanh within 0.17 dB, tests/test_rfmeas_twotone.py). The model's IIP3 at tt moved from -5.35 to
-4.55 dBm (model bench, scratch).

## 26. The 3 GHz gain followed the supply: 3.10 dB of spread against 2.5 dB (third build, scratch and signoff runs)
Cause: at a fixed IREF the 3 GHz gain rose 0.87 dB from 1.08 to 1.32 V at tt (schematic, a stage-by-stage ac
probe: stage 1 0.52 dB, stage 2 0.33 dB). M1's drain sits at VDD - I1 RD1 and follows VDD while its replica M1R's
drain does not, so I1 rose 7.8 % for IB1 +1.7 % (an .op at the three supplies with meters in the mirror's
outputs); the cascode gate, fed by IBC's PMOS out of saturation, follows VDD and M2's drain with it (I2 +4.9 %
for IB2 +1.2 %). So ff_cold, the one corner at 1.32 V, was the highest (20.04 dB, schematic) and the 1.08 V
corners the lowest (17.95 dB at ss_hot); the corners alone spread 2.09 dB before mismatch. Mismatch adds most at
the cold corners (sigma 0.30 to 0.35 dB against 0.10 to 0.17 dB hot: the units run at a higher gm/Id cold), where
M2R, MN1 and the mirror's MNI and MNO lead (mismatch on one device at a time, 10 samples, schematic, cold
corners: about 0.20, 0.15 and 0.10 dB each).
Fix: IREF falls as VDD rises. A branch in lna_bias takes IC = (VDD - 2 VGS)/RC out of IREF's node (MCS, RC of
15 kohm rppd, diodes MC2 and MC1, copy MCO): 9.5, 12.3 and 15.5 uA at 1.08, 1.2 and 1.32 V at tt. MP3 is
widened by IC's share (24 to 27.2 um). The bias units go from L = 0.16 to 0.17 um, which re-balances the
temperature trim with the branch (3 GHz gain at tt 18.65, 19.16, 19.02 dB at -40, 27, 105 C). The gain now moves
0.34 dB over the supply at tt; the corners alone span 1.07 dB (schematic, ac probe). gain3_spread_db on the
extracted core, five corners and 10 samples each: 1.81 dB (17.18 to 18.99 dB; `signoff run` in a scratch clone).
Tried, not kept (schematic, scratch, spread over the five corners with 10 samples each): bias units at 0.17 or
0.18 um alone (2.87 dB at 0.18 um with RS 11.0 um: the trim lowers the cold corners, where the mismatch is
largest); RG3 30 to 60 um long (raises X at every corner alike: 2.09 to 2.12 dB, corners alone); the mirror's
MNI/MNO at 32 um / 2 um (0.05 dB less with the branch in place; not worth a redraw of lna_mirror); the same
compensation as a resistor into the mirror's PD node (2.28 dB, but it makes IB1 and IB2 differ from 4 IREF,
which the mirror's own row holds, and with EN low it leaked 0.6 uA until switched); eight M2R units with IB2
doubled (the power-down current at ff, 1.32 V, 105 C rose from 0.970 to 1.003 uA); one diode under RC in place
of two (more IC at 1.2 V for the same slope, which amplifies the bias's own mismatch in IREF: 2.39 dB); RS 11.3
um with the branch (1.94 dB extracted, least gain 15.15 dB, but the budget's headroom at ss_hot_bcs worse).

## 27. The spread's margin is one draw's (review of the third build, Y1 and Y2); a fix tried and reverted
Found by the fresh review of note 26's change: signoff's 10 samples at its fixed seed give 1.81 dB, but the
reviewer's runs with seeds 1 to 8 (`signoff sim signoff/lna.toml ac --samples 10 --seed S`, extracted core, five
locked corners) gave 2.06, 1.84, 2.58, 2.39, 1.73, 2.05, 2.02 and 2.55 dB: two of the eight over 2.5 dB; with the
crossing ss_cold_bcs_1v32 added, 2.23 dB at the default seed. In the worst sample (ss_cold, seed 3) MN1's current
is 12 % under its nominal (I1 1.56 against 1.79 mA); the same draws put the least in-band gain at ss_cold under
14 dB in 2 of 90 samples (13.58 dB). Cause: the bias core's own mismatch (MN1, four units of 0.89 um^2) and the
CS replica M2R (four units of 0.52 um^2) lead at the cold corners, where the units run at a higher gm/Id.
Tried: an eight-unit core (MN1 eight units, MN2 128 units, RS twice as wide, the PMOS pair 192 um each) behind an
EN header MHD (192 um / 0.5 um) meant to keep the doubled PMOS leakage off the power-down current. On the
extracted core it met every row at signoff's seed (1.81 dB) and gave 1.61 to 2.47 dB over seeds 1 to 8, and the
least in-band gain over those samples rose to 14.04 dB. Reverted after its own fresh review (Y6): the header
dropped 53 to 132 mV, not the 20 to 30 mV estimated, so at ss_hot_bcs the equalizer's MA2 and tail MT sat in
triode (ND - NB = -121 mV, the loop's DC gain 5.3 dB) and the core ran 10 % under its constant-gm current; and
the power-down current at ff, 1.32 V, 105 C crossed 1 uA in 2 to 4 of 10 mismatch samples (0.980 to 1.020 uA),
since VDH floated only 26 mV under VDD and the header leaked 52 nA itself. A wider header spends that margin.
Also tried (schematic, nine seeds): eight MN1 units at half the current each with the pair as it was (worst
3.43 dB: the bias units then run at another density than the RF units and the temperature tracking is lost);
eight M2R units with IB2 doubled (worst 2.70 dB, but IB2's PMOS in the drawn mirror adds 33 nA of power-down
current). Open: the power-down leakage (M1 about 0.5 uA of it) is what bounds the mismatch fixes; the goal is met
at signoff's seed and stands in `signoff/pending` as gain-spread-seeds.

## 28. The first drawn lna_esd failed DRC three times and LVS once (fourth build, `signoff run signoff/lna_esd.toml`)
Cause: (a) V1.b1: a Via1 array larger than 3 x 3 needs 0.29 um of space, and the layout script's via rule had
0.22 um; (b) V1.a, V2.a: vias came out at the wrong size, because a via array's origin was off the 5 nm grid and
each edge was then snapped on its own; (c) Pad.d1R: the pad must keep 11.2 um from any Activ, and the ESD devices
sat closer; (d) LVS: "the port rfin has no label on a shape of the layout's top cell": the kit's KLayout LVS deck,
which the project's own extraction of lna_esd uses, reads text only on the pin datatype 25.
Fix: via space 0.29 um for arrays over 3 x 3; the array origin snapped to the grid before the cuts are placed (an
XOR of lna_cg, lna_cs and lna_mirror before and after showed them unchanged); the ESD column 11.2 um or more from
the pad; each port labelled on its metal's drawing and pin datatypes. The cell now passes DRC and LVS.

## 29. RFIN carries 118 to 126 fF, not the plan's 95 fF (fourth build, esd_cap bench, extracted lna_esd)
Cause: the plan counted the pad (about 30 fF) and the diodes' junctions (51 to 59 fF over the corners at the
operating point: the diode to VDD reverse-biased by VDD, the diode to VSS at 0 V). Magic finds 67.3 fF of metal on
RFIN in the drawn cell: the pad 25.4 fF, the ESD PCells' own PAD combs and guard structures 27.9 fF, the strap and
via stacks 14.0 fF. The first strap (wide via stacks and Metal2 extensions) put 76.3 fF there.
Fix: the via stacks kept over the devices' PAD bars only (67.3 fF). The match holds with the larger capacitance and
Ls1 at 18 nH: S11 at most -13.1 dB at ss_hot_bcs on the extracted core with lna_esd (`signoff sim signoff/lna.toml
ac`, one run a corner), against the plan's forecast of -10.4 dB. The error budget carries the 67.3 fF with the
junctions and their series resistance at each corner.

## 30. A +10 dBm tone at RFIN took M1 over the kit's 1.65 V rating at ss_cold (fourth build, esd_tone bench)
Cause: with the IP powered, a 3 GHz tone of +10 dBm available from 50 ohm swings the pad to about -0.98 V, where
the diode to VSS only starts to clamp, while M1's gate sits near 0.76 V on CB1: 1.678 V gate to source on one
extracted finger of M1 at ss_cold (1.56 to 1.57 V at tt at 1, 3 and 5 GHz). +7 dBm gave 1.639 V, 11 mV under the
rating. A negative excursion mostly flows into the core, not into the diode: at the DC sweep's bottom the diode
to VSS carries only 15 to 21 % of the pad current, M1's channel the rest (esd_dc bench).
Fix: none in the circuit (a larger diode to VSS adds capacitance at the pin, which the match pays for); the
datasheet states the input's absolute maximum as +5 dBm available from 50 ohm, where the largest MOS terminal
voltage is 1.33 to 1.46 V over the five corners, powered or not, and the own row esd_tone_vmax holds it at every
corner. Runs: `signoff sim signoff/lna.toml esd_tone --corner C --samples 0`, one a corner, lna_esd schematic;
ss_cold again with the extracted lna_esd: 1.449 V.

## 31. 1.5 nH of bond wire takes S11 at the package pin over -9 dB near 5 GHz (fourth build, make bondwire)
Cause: the bond wire and RFIN's capacitance (the pad, the diodes, M1) form an L-section that turns the match
away from 50 ohm at the top of the band: with 1.5 nH (Q = 10) S11 at the pin reads -8.5 dB at ff_cold and -8.9 dB
at tt near 5 GHz (-9.2 dB at ss_hot_bcs); 0.5 nH improves the match (-15.7 dB or better) and 1 nH leaves it at
-12.4 dB or better (doc/bondwire.md, extracted core with the drawn lna_esd; the first run, with the schematic
lna_esd and so without the pad's metal, had read -8.2 dB at ff_cold).
Fix: none in the IP; the datasheet's application notes ask for a bond wire of at most 1 nH at RFIN, or a match on
the board that takes the wire in. The specification's rows are at the IP's pin and stay met.

## 32. The gain's mismatch sigma was 0.31 to 0.40 dB, led by the bias core's MN1 (fifth build, make sigma)
Cause: the own review of the third build (C1) found that about one mismatch draw in five failed: eight further
draws of 10 samples a corner (`make seeds` before the change, doc/seeds_before.md, at 0ae8f9b) gave 3 GHz spreads
of 1.73 to 2.58 dB and a least in-band gain of 13.58 dB (seed 3, ss_cold) and 13.82 dB (seed 8). Measured per
device group with mismatch on one group at a time (`python3 -m sigma --record build/sigma_before`, 40 samples a
group and corner, extracted core, the base decks made from 0ae8f9b's netlists; the record's header flags
uncommitted changes because lna_bias was edited while the runs ran, after their decks were written): sigma of
the 3 GHz gain 0.305, 0.389 and 0.397 dB at tt, ss_cold and ff_cold with every device drawing, and the root sum
of squares of the 17 groups 0.290, 0.367, 0.375 dB, so the groups explain it. The leading groups at ss_cold:
lna_bias MN1 0.253 dB (I1 and I2 2.4 % together), the mirror's NMOS pair MNI/MNO 0.146 (schematic; the whole
mirror input 0.174), the CS replica M2R 0.149, the CG replica M1R 0.071, the bias PMOS pair with MP3 0.065, M2
0.061; every output source under 0.01 dB, M1 0.033, M3 0.006, the passives 0.024. The review's named devices
(M2R, MN1, MNI/MNO, H2) were the right ones; MN1 was larger than the plan's 0.15 dB.
Fix (doc/plan-mismatch.md; its two reviews, P1 to P8 and Q1 to Q5, in doc/design_review.rst): MN1 at 16 units
with the PMOS pair at 4:1 (MN1's branch 1.6 mA, MN2's 0.4 mA as before, so each unit keeps its density and gm =
c/(16 RS)); MNI, MNO at 64 um / 4 um (16 times the area, the same W/L; the tail MT at MNI's length); M1R at eight
units and M2R at 12, with IB1 and IB2 at 800 uA and 1.2 mA. Per group after the first cut (schematic, ss_cold,
`python3 -m sigma --schematic`): MN1 0.110, MNI/MNO 0.039, M2R (eight units) 0.094 dB. The price: 2.8 mW at tt
(9.37 to 12.14 mW, extracted) and the leakage of the PMOS that carry the new currents, which note 33 pays for.
The built design (extracted, signoff's 40 samples a corner): sigma 0.168, 0.100, 0.049, 0.205, 0.208 dB at tt,
ss_hot, ss_hot_bcs, ss_cold, ff_cold; the 3 GHz spread over the 200 samples 1.93 dB; the least in-band gain of
any sample 14.41 dB. Kept out: a PMOS pair at 2 um for the bias PMOS term (0.064 dB), M2 and M3 as they are
(their own per-finger draws, 0.061 and 0.006 dB).

## 33. The power-down current came within 1.2 nA of 1 uA over 10 samples with the matching change (fifth build, off bench)
Cause: with note 32's change and its first leakage cuts (MS3 at minimum length, an EN footer on the mirror's
equalizer tail), the power-down current at ff, 1.32 V, 105 C was 0.968 uA at the nominal draw and 0.958 to 0.999
uA over 10 mismatch samples (`signoff sim signoff/lna.toml off --schematic --corner ff_cold --at temp=105
--samples 10`). Half of it is M1 (0.495 uA, from VDD through RD1 with its gate at VSS). In this kit an off NMOS
leaks more per um at a longer L (W/L = 4, ff, 105 C, 1.32 V: 1.8 nA at 0.13 um, 110 nA at 1 um, 350 nA at 4 um),
so the mirror's tail MT (12 um / 1 um) passed 0.131 uA from MA1 and MA2, and MS3 (1 um / 0.5 um) 0.025 uA.
Fix: the footer MTS under MT (0.131 to 0.011 uA), MS3 at 0.13 um (0.025 to 0.004 uA), and an EN header MHD over
RD1 (PMOS 300 um / 0.3 um, gate ENB). A header of low resistance at 0.13 um leaks as much per um as M1, so the
stack only splits the voltage; at 0.3 um the PMOS leaks a quarter as much per um for 2.5 times the resistance.
Swept (schematic .op, M1's path): 48 um / 0.13 um 0.235 uA, 96 / 0.13 0.351, 300 / 0.3 0.250, 400 / 0.3 0.324,
400 / 0.5 0.218, 600 / 0.5 0.318 uA; 300 / 0.3 has about 25 ohm at ss, 1.08 V, 105 C, taken out of RD1 (3.6 to
3.3 um). The power-down current is then 0.752 to 0.760 uA over 10 samples (schematic, with M1R's eight units),
and 0.786 to 0.793 uA with the built design (extracted core, M2R at 12 units; `signoff sim signoff/lna.toml off`,
its 10 samples at ff, 1.32 V, 105 C).

## 34. Headroom at 1.08 V: three attempts, none closes ss_hot_bcs (fifth build, error budget and .op)
Cause: at ss_hot_bcs (1.08 V, 105 C, slow, low-R passives) the constant-gm bias runs its highest currents (I2
4.58 mA) and the cascode M3 needs VGS3 = 0.685 V (schematic .op); PSP's Vdsat is 0.240 V for M2, 0.224 V for M3
and 0.371 V for the IBC source (12 um / 1 um at about 15 uA, out of saturation). For M2 0.1 V over its Vdsat, G3
must sit at VGS3 + Vdsat2 + 0.1 = 1.025 V or higher, 55 mV under VDD; a PMOS source 0.1 V over its Vdsat puts G3
at 1.08 - 0.371 - 0.1 = 0.61 V at most, and M3R (VDS = VGS(M2R) + VGS(M3R) - G3) bounds G3 at 1.05 V. No current
source from VDD can feed a G3 that high. Attempts (budget and a scratch .op at each corner and both supply ends):
(1) RG3 20 to 12 um long (G3 about 130 mV lower): the IBC source gains what M2 and M2R lose, the sum of their
margins stays near -215 mV at ss_hot_bcs (IBC source -182 mV, M2 -30, M2R -45 mV); (2) M2 and M3 1.5 times wider
at the same I2 (IB2 to 533 uA): M2 86 mV, M2R 70 mV at ss_hot_bcs, but M3R 16 and 15 mV at tt and ff_cold and
the 5 GHz gain 1.9 dB lower at ss_cold (14.97 dB in the budget's model; the extracted cells sit about 2 dB under
it), so the least-gain row would fail; (3) G3 fed by a resistor from VDD (9 um rppd in place of the IBC source):
G3 follows VDD (0.91 to 1.09 V from 1.08 to 1.32 V), M2 -4 mV at ss_hot_bcs at 1.08 V and M3R -51 mV at ff_cold at
1.32 V. Not kept; the budget's headroom lines stand in signoff/pending (budget-over) with their figures. Every
binding row is met at ss_hot_bcs all the same (the stage runs near, not in, triode: M2 26 mV over Vdsat there).

## 35. The first extracted run of the change read 0.238 and 0.245 dB, and 14.70 dB of least gain (fifth build)
Cause: with items 1 to 6 of the plan (M2R at eight units) the extracted core gave a 3 GHz sigma of 0.238 dB at
ss_cold and 0.245 dB at ff_cold over signoff's 40 samples, and the nominal least in-band gain at ss_cold fell from
14.88 to 14.70 dB (`signoff sim signoff/lna.toml ac`). Two causes. (a) A 40-sample sigma is itself a draw: three
further draws of 40 (`--seed 1` to `3`) gave 0.202 to 0.213 dB at both corners, 0.210 and 0.214 dB pooled over 160
samples. The same holds for `make sigma`'s groups, whose seeds (1002 to 1041) are the same in every run: M2R read
0.149 dB with eight units as with four, because the first draws of that seed set fall large; with the group's
eight units and seeds 300, 5000 and 20000 onwards it read 0.097 to 0.104 dB (scratch, /tmp, the same deck), and
four of its eight units alone 0.073 dB, as 1/sqrt(n) says. (b) The least gain: both stage currents about 1 %
lower than before at ss_cold (the larger bias and mirror devices), the larger drawn cells' capacitance and the
header's share of RD1.
Fix: M2R and M3R at 12 units (IB2 1.2 mA; 16 would take the power to about 12.6 mW of 13), and LD2 at 3.0 nH,
which lifts the gain at 5 GHz by about 0.27 dB at every corner (2.8, 3.0 and 3.2 nH tried, extracted, no
mismatch: least gain at ss_cold 14.70, 14.98, 15.22 dB; the 3 GHz corner spread 1.08, 1.11, 1.14 dB; K at least
104). The per-group record (doc/sigma.md) is read with its sampling error in mind (about 11 % of each sigma).

## 36. The mirror loop's phase margin fell to 44.4 degrees at ff_cold (fifth build, lg_mirror bench)
Cause: the mirror's larger input pair (64 um / 4 um) and IB2 source (288 um) added capacitance on the loop's
second pole; lg_mirror read 44.4 degrees at ff_cold on the extracted cells (45 required; the fourth build 52.2).
A larger CPG barely moved it (schematic, ff_cold: 48.3, 48.5, 49.2 degrees at 70, 85, 99 um sides), so the
pole that moved is not PG's. Halving the tail MT gave 54.2 degrees but took the mirror's ratio error to 3.4 % at
ss_cold (5 % bar); the input pair at 32 um / 2 um gave 51.5 degrees at twice the pair's sigma.
Fix: RPG, an rppd in series with CPG, puts a zero near the loop's crossing (about 20 MHz): 62, 70, 72 degrees
at ff_cold for 2, 4, 6 um long (schematic). The first CI run with 4 um failed: at ss_cold the extracted loop's
phase came to -170 degrees near 340 MHz (|T| -42 dB) and turned back through a notch, never reaching -180 up to
20 GHz (nor 100 GHz, tried), while |T| stayed flat near -35 dB above 10 GHz, so the bench's measurement code
(rightly) refused a gain margin it could not bound; with RPG at 2, 1.5, 1 and 0.5 um the same. The schematic
had no notch: it was the layout's, PG's Metal3 track running about 200 um beside PD's (0.5 um apart) in the
mirror's channel, a capacitive path from PG into PD around MPD that cancels MPD's own near 400 MHz. The tracks
are now ordered PD, IREF, VDD, PG, EN, ENB (VDD between PG and the equalizer's inputs), and RPG is 2 um: on the
extracted cells the margins are 57.8 to 63.5 degrees and 27.7 to 31.6 dB at the five corners
(`signoff sim signoff/lna.toml lg_mirror --samples 0`; DRC, LVS and the planted fault of lna_mirror.toml pass).

## 37. The sixth build's headroom at 1.08 V: M1's stack closed, the output stack's cascode gate not (error budget, table 4)
Cause: at ss_hot_bcs the constant-gm bias runs its highest currents and M1 sat -21 mV from its Vdsat at
I1 = N1 IB1 (fifth build); the IB1 and IB2 sources -56 and 18 mV; the IBC source -243 mV; M2 26, M2R 10 mV; M3R
67 and 60 mV at tt and ff_cold. Fix, for M1: 32 units at I1 = 20 IREF in place of 24 at 24 IREF (higher gm/Id,
gm1 held), RD1 6 % lower: 194 mV over Vdsat at ss_hot_bcs (schematic, `python3 -m budget --ip` on a scratch copy
of ip/, variant F2 of the design runs); Re Zin at low frequency 46.7 to 55.7 ohm, inside the budget's window.
For the replicas' sources: the mirror's PMOS unit 24 to 48 um per 100 uA: IB1 33 to 108 mV, IB2 38 to 118 mV at
ss_hot_bcs, for 0.15 uA more leakage at ff, 1.32 V, 105 C (36 and 42 um: 78 and 96 mV for IB1; review K2).
The output stack's cascode gate: three more attempts, none closes it. (1) RG3 20 to 26 um (G3 higher): M2 36 to
55 mV and M2R 21 to 40 mV at ss_hot_bcs, M3R 51 to 8 mV at tt and 80 to -23 mV at ff_cold. (2) M2 at 36 units
(six instances of six fingers) with I2 = 27 IREF: M2 58 mV at ss_hot_bcs, the least in-band gain at ss_cold
0.93 dB lower (schematic, 16.05 to 15.12 dB); at I2 = 30 IREF M2 39 mV and 0.43 dB lower. (3) The same with the
mirror unit at 48 um: the IB sources close, M2 and M2R do not move (53 and 36 mV at ss_hot_bcs). Why: M2 needs
G3 >= VGS3 + Vdsat2 + 0.1 V, 1.0 V or more at ss_hot_bcs, within 80 mV of VDD, where no PMOS source from VDD
keeps its own 0.1 V; and the replica M3R's VDS is VGS(M2R) + VGS(M3R) - G3, so the window that G3 leaves between
M2R's margin and M3R's is about VT2 - Vdsat3R - 0.2 V, under zero at ss_hot_bcs and a few mV at tt. What the
rows show there: every binding and own row met (least in-band gain at ss_hot_bcs 17.3 dB, extracted; I2 within
2 % of N2 IB2 at every corner). Closing it needs a cascode bias of another topology.
I1 against N1 IB1 in circuit at ss_hot_bcs: -13.1 % (fifth build), -11.7 % with M1 at 32 units, -9.5 % with RD1
6 % lower, -14.7 % and -12.1 % with the bias core at L = 0.34 and 0.24 um (its hot current higher): the
replica M1R is a diode at VGS near 0.65 V while M1 sits at VDS near 0.4 V there, and at L = 0.13 um the
drain-induced barrier lowering between the two moves the ratio that much. A DC servo that holds D1 at a replica
level is the fix (architecture, section 12, J4); not built.

## 38. Halving the bias core's current broke its temperature balance, its equalizer and its supply tracking (sixth build, scratch runs)
Cause: the core (MN1's branch 1.56 mA, MN2's 0.39 mA at tt) was the largest share of the power after the RF
stages. First cuts, each on a scratch copy of ip/ (schematic, five corners): (a) MN1 and MN2 at L = 0.34 um, W
unchanged: the current rose 16 % (the gm is fixed by RS, so half the W/L takes more current), and the hot
corners' IREF rose 17 % against tt (9 % before); (b) W/L doubled at L = 0.24 um: the core at 1.0 mA, but IREF's
hot/tt ratio 1.12 and cold/tt 0.73 (1.07 and 0.77 before), a 3 GHz spread over the corners of 1.52 dB (1.06 dB
before, schematic); the equalizer's tail MT (12 um / 0.13 um from NB) fell to 3.6 uA at ss_hot_bcs, so the pair
railed and ND sat 90 mV under NB, MN2 27 mV over its Vdsat; a tail of one MN1 unit (L = 0.24 um) with no footer
leaked 0.16 uA through MPEN and MA2 with EN low at ff, 1.32 V, 105 C (power-down 1.08 uA); (c) W/L doubled at
L = 0.17 um: IREF hot/tt 1.05, cold/tt 0.74, the kept design. Its equalizer: a tail of one unit and ML at a tenth
of MP2 left lg_bias at 44.1 deg at ss_cold and the 10 us ramp's settling at 1.8 us at ff_cold (I2 2.1 % over its
static value during the ramp, CPB's charging current through the equalizer's smaller tail); a tail of two units
and ML at a fifth gave 5.4 deg at ss_cold (MN2's wide, weakly inverted drain is the second pole).
Fix: the tail two MN1 units with an EN footer MTS, ML a fifth of MP2, CPB six tiles behind RPB (rppd 2 um x
1.5 um, a zero near the crossing: 51.3 deg and 18.7 dB at ss_cold) tied to VDD, MS3 4 um (2 um left 1.4 % of
IREF in the kick at ss_cold once settled); the core at 0.98 mA, IREF 98.4 uA at tt.

## 39. A supply ramp of 5.5 us to 1.32 V took the bias 1.009 us to settle at ff_cold (sixth build, review K6)
Cause: the review of the changed plan worked out that ramps between the locked 1, 10 and 100 us can be worse;
run (`signoff sim signoff/lna.toml startup --at tramp=...`, extracted core): at ff_cold a 5.5 us ramp held I2
2.5 % over its static value until the ramp ended (1.0035 us with CPB on VDD, 1.0087 us split). D1 follows VDD
in a ramp (0.24 V/us), and CC's displacement current (1.2 pF, 0.29 uA) flows out through RB2 (9.4 kohm), which
moves G2 by about 2.7 mV: about 2.5 % of I2 at gm2/I2 near 10. The fifth build's 1 pF did the same, a little
less. Fix: RB2 4.7 kohm (the high-pass corner with CC near 25 MHz): ramps of 1, 2, 3, 5.5, 10 and 100 us settle
within 0.55 us at every corner; the own row startup_mid_ramps holds 2, 3 and 5.5 us.

## 40. The redrawn M1 cost 0.24 dB of the least in-band gain that the schematic did not show (sixth build, extracted)
Cause: with notes 37 and 38 and LD2 at 3.7 nH the schematic's least in-band gain at ss_cold was 16.11 dB (the
fifth build's schematic 16.13 dB), but the extracted core's 14.70 dB against 14.94 dB (`signoff sim
signoff/lna.toml ac`): the drawn M1 of 32 fingers carries more drain and wiring capacitance on D1 than its
schematic. Fix: LD2 3.9 nH and CC 28.5 um (1.2 pF): 14.93 dB, and 14.99 dB with the 48 um mirror unit. Left: the
3 GHz spread over the corners is 1.44 dB (1.1 dB before; the bias's cold corners sit relatively lower), the
stretch NF at 3 GHz at tt 4.55 dB against its 4.5 dB (4.37 dB before: M1's current is 12 % lower and RD1 6 %),
and the model's gain agreement 0.91 dB at ss_cold against its 1 dB (0.81 dB before: the extracted gain falls
further from the schematic's, from which the model is fitted).

## 41. The gain's mismatch sigma at ss_cold stays near 0.23 dB (sixth build, make sigma and make seeds)
Cause: the target is 0.22 dB at every corner. With notes 37 and 38, make sigma (every device, 40 samples at its
fixed seeds) read 0.234 dB at ss_cold and 0.218 dB at ff_cold, and the 80 samples of make seeds' eight draws
0.234 and 0.224 dB pooled (the fifth build's same draws: 0.250 and 0.252 dB; its make sigma 0.199 and 0.198
dB, a 40-sample figure whose own error is about 11 %). The leading groups at ss_cold: the bias core's MN1 0.129,
the CS replica M2R 0.112, the CG replica M1R 0.095 dB (M1 at a higher gm/Id feeds M1R at it too), the bias
PMOS pair 0.072 dB. Attempts: (1) the bias PMOS pair, MP3 and ML at L = 2 um, the same width: the pair's term
0.070 to 0.037 dB by the budget (measured 0.039 dB), and less leakage; kept. (2) The same at twice the width
as well: 0.036 dB, but the power-down current 0.98 uA at ff, 1.32 V, 105 C over 10 samples; not kept. (3) The
equalizer pair MA1/MA2 at four times its area (128 um / 1 um): the group bias_rest 0.057 to 0.047 dB at ss_cold
(scratch, `python3 -m sigma --groups bias_rest`), 0.002 dB off the total; not kept. What is left costs current:
M2R and M1R at more units (each unit of M2R 100 uA, of M1R 62.5 uA), against the 10.5 mW target with 0.1 mW to
spare. The own rows (every sample's least in-band gain, the spread over 40 samples a corner) are met.

## 42. OUT's coupling capacitor re-weighed at the sixth build's margin (power-down at the pin, review E4, J1)
Cause: with EN low RD2 and LD2 pull OUT to VDD, and the stated 2 kohm then draws its own current from the IP's
VDD pin (idd_pin_off_ua, about 0.57 mA at tt, off bench); J1 allowed coupling OUT inside the IP only if the least
in-band gain over make seeds' draws carried the coupling's loss (4 pF into 200 fF: 0.42 dB). On the fifth build
that margin was 0.26 dB; on the sixth (doc/seeds.md at 059557c) it is 0.52 dB, so the condition now holds, by
0.10 dB. Not taken: the seventh build replaces the estimated wire loads by lna_core's extraction with the
coupling between its wires, whose cost to the least gain is not yet known and comes from the same margin, and a
4 pF cap_cmim (about 52 um square) moves OUT's DC level to the next stage's own bias, which the stated load
(2 kohm to VSS) does not give. Fix: the off bench prints the pin's whole current and OUT's level with EN low at
every corner, the datasheet states both and what the next stage must do; the coupling is weighed again on the
seventh build's extracted lna_core.

## 43. Drawing lna_bias: what broke on the way (seventh build, layout/draw_bias.py)
- **LVS opens and a short, first drafts.** The sources' Metal1 straps stopped 0.02 um short of the rail's Metal1
  (the tap strip's metal is inset), so nine NMOS sources were open; a PMOS gate riser (MPEN, to EN) fell over the
  same x as an NMOS one (MS1, to SU) and shorted SU to EN. Fix: straps end inside the rail and the N-tap bars; each
  device beside the PMOS rows is placed where its risers clear the NMOS row's (riser_spans). DRC then found RS's
  implant 0.14 um from the rail's (pSD.b, lifted to 0.38) and the Kelvin return's stack doubling the rail's Via1.
- **IR drop in the core's loop (by hand; Magic's capacitance-only extraction cannot show it).** The first rail,
  0.56 um of Metal1, was about 14 ohm along the core: MN1's 0.8 to 1 mA would have put up to 7 mV between MN1's
  sources and RS's return, against I2 RS of 82 to 122 mV, several per cent of IREF. Fix: rail and VDD bars on
  1.4 um of Metal1 and Metal2 (about 2.5 ohm along the core), RS's VSS end returned at the core's middle, so the
  rail's gradient cancels over the common-centroid row, and NS on Metal2 and Metal3 (about 3 ohm, 0.6 % of RS).
- **The startup bench failed on the extracted bias** ("no such vector isu": its currents were device probes,
  @n.xdut.xbias.xms4..., and Magic renames devices). Fix: copies of MS4, MS2 and MP2 at the bench's level, held at
  the real nets by unit-gain sources; on the schematic they read what the probes read (isu 0.28804 against
  0.28809 uA, MP2 197.990 uA both; tt, 10 us ramp).
- **lg_bias read a DC loop gain 6 dB high on the extracted bias** (25.5 against 19.5 dB at ss_cold): Magic writes
  two of ML's four fingers source first ("vdd pb pb vdd"), and the bench moved their gates to the driven side.
  Fix: benches/loopgain.py keeps any MOS with drain or source on the line on the driving side (a test): 19.5 dB,
  phase margin 88.9 against 93.3 degrees on the schematic bias (ND's 176 fF of wiring).
- **The planted fault no_startup_kick escaped** once lna.toml simulated the extracted bias: the patch took MS1 out
  of the schematic only, and the extraction kept the kick (enable_restart met, 1.3e-7 %, `signoff sim` at tt on a
  patched copy). Fix: the patch removes MS1 from layout/draw_bias.py too, with build = "make layout"
  (enable_restart missed, 99.9997 %, the same run).

## 44. lna_decap's damping was stated as a Q of 0.3 to 0.6; the supply peaks at 6.7 times sqrt(L/C) (seventh build, decap_z bench)
Cause: the schematic's comment took the damped branch's Cd as a short above 1/(2 pi Rd Cd) = 1.3 GHz and damped
C0's own ring there; but the loop (1 to 4 nH) rings with C0 + Cd at 0.35 to 0.73 GHz, where 1/(omega Cd) is 15.5
to 7.4 ohm against Rd's 4.2 ohm, so the branch is mostly capacitive and its parallel resistance is about 60 ohm
at 4 nH. The new bench decap_z (the decap in parallel with the loop, a 1 A AC current into VDD) gives a peak
|Z| of 59.2 ohm at 4 nH and 16.7 ohm at 1 nH at tt, 6.7 and 3.8 times sqrt(L/C) (signoff sim, schematic; the
extracted cell reads the same within 0.1 %, signoff run of signoff/lna_decap.toml). Weighed, not changed: the
LNA's own package rows hold with margin (pkg at tt: K 2.26 least, ripple 0.15 dB, schematic and extracted
alike), and stay met with Rd halved and quartered (peak 136 and 259 ohm at ss_hot_bcs; K 1.94 and 1.75, ripple
0.13 dB at ss_hot_bcs and ff_cold, schematic runs), while a larger Rd, which damps the 4 nH loop best near
16 ohm (peak 26 ohm, hand model), lifts the in-band |Z| from 4.3 to 7.7 ohm at 4 nH and from 7.7 to 17.8 ohm at
1 nH. Fix: the comment in ip/lna_decap.spice states the measured peak; the drawn cell's row (decap_zpk in
signoff/lna_decap.toml) holds the peak at 4 nH to the design's 50.5 to 70.9 ohm over the corners, widened to 45
to 75 ohm, so that a shorted or open damping resistor or a lost undamped tile fails at the extreme corners
(94.7, 81.5 ohm at ss_hot_bcs and 43.5 ohm at ss_cold, schematic runs with the fault).

## 45. lna_cs's VDD strip floated in lna_core, and the hand wire loads missed the coupling (seventh build, lna_core's extraction)
Cause: lna_cs labels a VDD strip that none of its devices uses, for the level above; lna_core's first wiring left
it unjoined, and Magic's extraction of lna_core showed it as a floating net (net_90_59_15_32_m2) coupled to D1,
PK and OUT. LVS can't see it (no device on it). The hand estimates of ip/lna.spice took each inter-block net as an
L-shaped route over the substrate: they counted no coupling, and their routes were not the drawn ones. Fix: a
stack from the strip to lna_core's TopMetal2 VDD strap. make wireloads measures each net on lna_core's extraction
less the leaves' own (ip/lna_wires.spice): RFIN 4.1 fF against 1.5, IREF 3.9 against 0.7, IBC 5.7 against 11.2,
and couplings of up to 8.0 fF (IB2 to IBC, side by side in the channel and the gap), 4.8 fF (EN to IREF) and
3.7 fF (OUT to PK). They move the least in-band gain by under 0.01 dB (ac bench at tt and ss_cold, signoff sim);
lna_core's own row holds the rest (nets inside the leaves, under 0.7 fF each).

## 46. The noise parameters' NF at 50 ohm missed the noise bench by 0.14 to 0.17 dB at 1 GHz (make touchstone)
Cause: the check as first written compared the NF that the fitted noise parameters give at 50 ohm at the pad with
the noise bench's NF; but benches/noise.sp drives RFIN through its outside 10 pF DC block, -j15.9 ohm at 1 GHz,
so its source at the pad is 50 - j15.9 ohm, which lies nearer Gamma_opt (0.21 at -67 degrees at tt) than 50 ohm
does. The fit at 50 ohm is 0.136 to 0.167 dB above the bench at 1 GHz and 0.03 to 0.06 dB below it at 3 and
5 GHz, at the five locked corners: the block, not the fit. Fix: make touchstone compares the fit at the noise
bench's own source (its Rs through its DC block, read from the deck) with the bench, within 0.1 dB (7e-10 dB
at worst), and prints the NF at 50 ohm at the pad beside it as information; the datasheet says that the NF rows
are the bench's, through its block, and the Touchstone noise block is the IP at the pad.

## 47. The IP's xschem symbol netlisted as MISSING, and its netlist found no MOS model (views, integration)
- Seen: a top level holding `xschem/lna_ip.sym` beside a kit symbol netlisted as `x1 - lna_ip IS MISSING`, though
  the rc file appended `xschem/` to the library path; ngspice on the views' netlist with the kit's `.spiceinit`
  stopped at `Unable to find definition of model ...sg13g2_lv_nmos_psp`.
- Cause: this machine sets `PDK=sky130A`. The kit's `xschemrc` sources its DRC script from `$PDK_ROOT/$PDK`, fails
  there and stops the rc file before the project's append; the kit's `.spiceinit` loads its OSDI devices from
  `$PDK_ROOT/$PDK` too, and so loaded none.
- Fix: the test and the netlist's header set `PDK=ihp-sg13g2`; xschem then netlists `x1 A_IN A_OUT A_PK A_EN
  A_VDD A_VSS lna_ip` with exit status 0 (inputs driven by ipin symbols: an undriven input is status 10), and
  ngspice finds every model (op at tt, 8.7 mA from VDD).

## 48. lna_ip's first VDD strap asked for slits, and its planted fault stopped the build (seventh build, layout/draw_ip.py)
Cause: (a) DRC, Slt.c.TM2 ("Max. TopMetal2 width without requiring a slit = 30.00", at 122.98, 77.2 um): the first
VDD strap, 12 um of TopMetal2 from lna_esd's VDD rail to the core's edge, overlapped the core's 6 um VDD spine over
its length, and at the bottom lna_decap's 20 um TopMetal2 strap joins the spine, so the merged shape held a 30 um
square; (b) the planted fault ip_link_open (the link's TopVia2 cuts left out) with `build = "make layout"` stopped
in layout/extract_ip.py (the core's RFIN became a net inside the core carrying 27.1 fF of the link, over its 1 fF
check), and signoff counts a crash as no catch. Fix: (a) the strap kept 3 um from the spine and joined to it by
10 um bridges every 50 um above lna_decap's straps (where the core's TopMetal2 near its edge is the spine alone),
then widened to 24 um left of the gap; DRC clean, LVS clean (`signoff run signoff/lna_ip.toml`); (b) the fault's
build is `make draw-ip` (lna_ip's GDS alone), and LVS catches it: M1's 128 um device on a net of its own.

## 49. The seventh build's mismatch records read wider than the sixth's on the same seeds (make sigma, make seeds)
Cause: with every leaf extracted and the measured wire loads, make sigma (at 5598d15) reads the 3 GHz gain's
sigma over every device at 0.187, 0.238 and 0.230 dB at tt, ss_cold and ff_cold (0.178, 0.230 and 0.213 dB on
the sixth build at f6ed0e1), and make seeds (at ad47323) a least in-band gain of 14.41 dB and spreads of 1.89 to
2.40 dB over draws 1 to 8 (14.52 dB and 1.88 to 2.23 dB). The circuit is the same and the extracted lna_bias
holds the schematic's devices one for one (16 MN1 units, MN2's 64 fingers as 64 devices), so each device's
mismatch has the same distribution; but the extracted netlist names and orders the devices otherwise, so the same
seed gives each device another draw, and a draw-by-draw comparison says nothing. A 40-sample sigma carries about
11 % of its own error (0.128 against 0.156 dB for MN1's group at ss_cold is 1.3 standard errors apart). The
error budget, which counts lna_bias's devices per finger, puts the sigma at 0.213 dB at ss_cold and its tally at
2.50 dB. Fix: none in this build; the rows on the gain over mismatch are met in CI (README results), and the
least gain over the seeds' draws, 0.41 dB over its row, is the binding margin for the next change (gain-sigma in
signoff/pending).

## 50. On the drawn lna_bias the start-up at ss_hot slowed to 0.65 us and the locked row function missed (seventh build, CI at 99641d7)
Cause: with lna_bias simulated from its extraction in signoff/lna.toml, the bias settles 0.65 us after VDD
reaches 1.08 V at ss_hot with the 1 us ramp (0.43 us on the schematic), so at 1.49 to 1.51 us, where the tran
bench reads the 3 GHz tone's gain, I1 is 1.31 mA of its 2.09 mA and the gain 13.996 dB against the locked 14 dB
(`signoff sim signoff/lna.toml tran --corner ss_hot`, the same 13.996 dB). The startup row's 1 us is met
(0.65 us); the tran bench's window is the locked row's and stays. The extraction adds wiring capacitance on the
bias nodes (NB 200 fF, PB 265 fF, ND 176 fF) and the start-up kick charges them through the same small devices.
Fix, for the next change: a faster start-up on the drawn cell (the kick's strength or its release level, checked
at ss_hot by the startup and tran benches on the extraction); until then signoff/lna.toml simulates lna_bias from
its schematic (18.39 dB at ss_hot with the measured wire loads and every other leaf extracted), and the miss
stands in signoff/pending (bias-extracted). The planted fault cc_side_halved also stopped the build there:
lna_core put lna_cs's VDD stack at a fixed place, on OUT's column once CC shrank; it now sits between CC and
OUT.

## 51. The 3 GHz gain spread 3.09 dB at the crossings of supply and temperature (own rows gain3_*_x, signoff sim)
Found: the locked corners pair slow MOS with 1.08 V and fast MOS with 1.32 V at -40 C, and the specification's
spread covers every supply and temperature. Own rows at each locked corner's process and passives at 1.08 and
1.32 V and -40 and 105 C, 10 samples each, joined with the locked and 40-sample rows, read 3.09 dB (17.60 dB at
ss_cold to 20.69 dB at ff, low-R, 1.32 V, 105 C; `signoff sim signoff/lna.toml ac` at 7752435, lna_bias from its
schematic, every other leaf extracted); 2.55 dB without mismatch (17.95 dB at ss, high-R, 1.32 V, -40 C).
Cause (an .op and ac at each crossing, same netlists): IREF's compensation IC = (VDD - 2 VGS)/RC came from
4 um / 4 um diodes near their zero-temperature-coefficient point under an rppd, so IC was flat in temperature
and followed 1/R as IREF does; its rise from 1.08 to 1.32 V took 8 % of IREF out at ss, -40 C and 4 % at ss,
105 C, where IREF is 40 % larger. At 1.32 V the gain rose
1.2 dB from -40 to 105 C (tt), and the res corner alone moved it -0.84 / +0.90 dB at ss, 1.32 V, -40 C (the cap
corner +0.14 / -0.17 dB), mostly in stage 2: with LD2 and Ls1 fixed, gm2 |RD2 + j w LD2| rises as R falls.
Fix (kept, the first of the attempts below to hold every row): MC1, MC2 and MCO at 40 um / 1 um in weak inversion
(2 VGS falls about 1.1 mV/K, so IC grows hot), RC as RCH (rhigh 1 x 12 um: -2300 ppm/K and +-25 % at the corners,
so IC grows at low R) in series with RCP (rppd 0.5 x 30 um), MP3 58.44 um; IC 22 uA at tt (11 to 40 uA), IREF
97.4 uA at tt (99.5 before). Without mismatch the crossings (now 1.08, 1.2 and 1.32 V and -40, 27 and 105 C: the
gain peaks near 27 C and 1.2 V) span 1.49 dB, 18.35 to 19.84 dB. `signoff run signoff/lna.toml` (this tree,
netlists of 367c2f5): gain3_spread_x_db 2.17 dB (17.99 to 20.17 dB), every row met; least in-band gain over 40
samples 14.93 dB (14.50 dB before); the 40-sample sigma of the 3 GHz gain 0.169, 0.131, 0.107, 0.207, 0.199 dB at
tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold (0.156, 0.113, 0.085, 0.204, 0.190 dB before, signoff's seeds): the copy MCO
and its diode MC1 in weak inversion, and RCH, add their mismatch to IC. Costs: NF at ss_hot 6.03 dB (5.95 before), stretch NF
at tt 4.62 dB (4.57), power at tt 10.24 mW (10.39; both before at 7752435, signoff sim, same netlists). On the drawn lna_bias's extraction (a copy of
signoff/lna.toml with its layout, ss_hot): start-up 0.659 us (0.651), row function 12.91 dB (13.996): I1 dips
after the ramp to 1.15 mA at 1.4 us in both and recovers through the tran bench's window at about 7 mA/us, 15 ns
later now (pending bias-extracted). The cell is 1 um taller (MP3's fingers 7.3 um); lna_core's wire loads stay
within make wireloads-check's tolerance. make sigma at e35131c: 0.183, 0.228, 0.216 dB over every device at tt,
ss_cold, ff_cold (0.187, 0.238, 0.230 at 5598d15), lna_bias's equalizer, compensation and start-up group 0.072 dB at
ss_cold (0.046); make budget-record at a161e9c: 11 OVER BUDGET lines (12), I1 against N1 IB1 -8.9 % at
ss_hot_bcs (-9.8 %). make seeds not run on it (its draws now run the crossing rows too, about 9 minutes each).
Tried, not kept (the same .op and ac, schematic lna_bias, spread over the crossings without mismatch):
- RCH alone, 0.5 or 1 um wide and 10 to 16 um long, with 40 or 80 um / 1 um diodes: 1.1 to 1.3 dB, but IREF
  left the window of row bias_gm_rs (gm RS 0.4555 at ss_cold, 0.3985 at ff_cold, against 0.443 and 0.396): that
  row holds the core's constant-gm current, and the extra rise at ss_cold (IREF +7.5 %) broke it. RCP takes part
  of RC back to rppd and MP3 sets IREF at tt 2 % lower; gm RS now reads 0.4030 to 0.4411.
- RC of rppd alone (60 um) with 40 um / 1 um diodes: 2.11 dB (1.08 and 1.32 V, -40 and 105 C only).
- RCH with the 4 um / 4 um diodes: 2.17 to 2.24 dB.
- More IC (RCH 12 um of 1 um with 80 um / 1 um diodes, 40 uA at tt): 1.50 dB, the hot, 1.08 V crossings over-
  compensated.
- MCS's gate on PB (24 um / 0.5 um) in place of the EN switch, so that IC would grow with the core in a start-up
  and not take IREF's first microamperes: on the drawn cell's extraction at ss_hot I1 at the tran window read
  1.208 mA against 1.211 mA with the switch; reverted.

Open, found by the fix's fresh review (design review N1 to N6): the kit's corners move rhigh's sheet with rppd's,
and in silicon they need not; with RCH at rhigh's high-R corner against rppd's low-R one (and the reverse) the
crossings span 2.59 dB with no mismatch (17.77 dB at ss, rppd high-R, rhigh low-R, 1.32 V, -40 C; 20.37 dB at ff,
rppd low-R, rhigh high-R, 1.32 V, 27 C; scratch .op/ac, schematic lna_bias, every other leaf extracted). No
attempt at it is recorded yet (signoff/pending, rhigh-vs-rppd).

## 52. LU.b and TM2.bR as the rule table words them (issue 27; layout/rules.py)
The kit's KLayout deck, which signoff's DRC runs, checks LU.b by whole N+Activ polygons (one that some tie comes
within 20 um of passes) and TM2.bR between TopMetal2 and its own wide part as two layers (a gap between two arms
of one merged polygon passes). Read as worded, the drawing broke both: in lna_mirror the input pair's Activ runs
to x = 81.1 um while the VSS tie over it ended at 54.0 um, so its last 7.2 um (8 um tall) lay beyond 20 um of any
tie (in lna_core and lna_ip too, where the mirror is placed); in lna_ip the VDD strap stood 3 um from the core's
VDD spine, one net with it, over the 124 um from the spine's foot to the first bridge. Fix: the mirror's VSS tie
runs the pair's whole length; the VDD strap stands 5 um from the spine and is 22 um wide, so that strap, gap and
spine keep the column's 33 um and the bridges hold no 30 um square (note 48). `make rules-check` checks both rules as worded on every drawn cell, in
`make test`; signoff's DRC, LVS and rows on lna_mirror, lna_core and lna_ip pass on the new drawing. The circuit
is the same: `signoff sim signoff/lna.toml ac noise` at the five locked corners, no mismatch, gives the same
figures to the printed digit at 5844baa and at 8ebd94a. Magic numbers the mirror's devices in another order on
the new drawing, so each mismatch sample falls on other devices: in `.ci/run` at 8ebd94a the least in-band gain
over 40 samples reads 14.87 dB at ss_cold (14.93 dB at 0fe1811) and gain3_spread_x_db 2.20 dB (2.17 dB);
make seeds was not run on it.

## Open
- **Headroom at 1.08 V** (doc/budget.txt, table 4; note 37): M1's stack, the replicas' IB1 and IB2 sources and
  the bias cell's devices now keep 0.1 V over Vdsat with 3 sigma at every locked corner; the output stack's
  cascode gate does not: the IBC source at tt, ss_hot, ss_hot_bcs and ss_cold, M2 and M2R at ss_hot and
  ss_hot_bcs, M3R at tt and ff_cold. Closing it needs a cascode bias of another topology. Every binding and own
  row is met at those corners all the same.
- **I1 against N1 IB1 in circuit** is -9.8 % at ss_hot_bcs on the built design (5 % asked; budget at 055c77d): a DC servo of D1 against its replica
  (the architecture's J4) is the fix, with loop rows of its own; not built.
- **The gain's mismatch** (note 49): make sigma reads 0.238 and 0.230 dB at ss_cold and ff_cold against the 0.22
  dB target, the budget 0.213 dB and a tally of 2.50 dB at its bar; make seeds' eight draws keep the least
  in-band gain 0.41 dB over its row, with one draw's spread at 2.40 dB: the binding margin of the next change.
- **lna_decap's damping** (note 44): with a 4 nH package loop the supply peaks at 50.5 to 70.9 ohm near
  0.35 GHz; a damping resistance near 16 ohm would damp the loop best but raises the in-band impedance; the
  package rows hold as drawn. Not changed.
- **The whole IP's rows** (ip_gain, ip_s11 on the extracted lna_ip) run without mismatch samples; the mismatch
  rows stand on signoff/lna.toml's extracted leaves with the measured wire loads.
- **The stretch NF at 3 GHz at tt** is 4.55 dB against its 4.5 dB (note 40), before the drawn gates'
  resistance, which doc/gate-resistance.md puts at about 0.11 dB more at tt on the sixth build (by hand).
- **Not run**: an ESD strike simulation (the kit's ESD models can't say
  what the silicon does at strike currents); supply ramps between 5.5 and 10 us and between 10 and 100 us
  (the own row samples 2, 3 and 5.5 us, where the slope is largest).
- **I(LD2) at turn-on** overshoots for some tens of ns (the stage charging its cascode and coupling nodes), as in
  the first build.
