# Review table

For each finding of the design review of the plan (R1 to R10) and of its second review (cases S1, S2): the test
or run that shows it, and its result today. "signoff run" is `signoff run signoff/lna.toml` on 2026-12-23 (schematic
transistors, five locked corners); "budget" is `python3 -m budget` on the same netlists. Nothing here comes from a
layout or the Verilog-A model yet.

| finding | shown by | result today |
|---|---|---|
| R1 CG headroom when hot | budget, table 4 (headroom at each corner's supply); every row at ss_hot_bcs in signoff run | stage 1 margin over Vdsat + 0.1 V: -56 mV at ss_hot_bcs (190 mV tt): M1 keeps 44 mV over Vdsat; stage 2: 47 mV. Every row met at ss_hot_bcs (NF 5.72 dB, its worst). **Margin open**, in the design notes |
| R2 3 GHz gain not ratiometric | budget, table 3 (3 GHz gain at every corner); goal gain3_spread_db in signoff run | corners alone 3.41 dB (budget), with mismatch 4.54 dB (signoff run), against 2.5 dB: **open**, in signoff/pending |
| R3 M1 and M1R VGS | RR1 = 6 x R(Ls1) in lna_cg (M1R is 1/6 of M1); budget, table 1 (VGS(M1) - VGS(M1R)); i1_ma of every bench; AC-coupled source in every bench | VGS difference within 10 mV over corners (budget); I1 11.8 % below 6 IB1 at ss_hot_bcs from M1's lower VDS (open with R2); 1/gm1 from 37.8 to 47.8 ohm, S11 -15.4 dB worst |
| R4 NF at 5 GHz when hot | noise bench at every corner (row nf); budget, table 2 (F(f) term by term) | worst 5.72 dB over 1-5 GHz (ss_hot_bcs, noise bench), met; 5 GHz 5.39 dB at ss_hot (budget) |
| R5 NF at 1 GHz | the same bench and table, Ls1's admittance in Ys | 1 GHz: 4.53 dB tt, 5.57 dB ss_hot_bcs (budget), under the 5.72 dB worst of the noise bench; Ls1 raised to 18 nH for it (design notes 3) |
| R6 dead or wrong operating point | every bench writes I1, I2 from Ls1 and LD2; rfmeas prints no figure outside half to twice design (tests `test_dead_bias_fails_every_bench`, `i1 at 40 %`, `i1 at 250 %`); planted fault no_startup_kick | tests pass; the fault fails enable_restart at 100 % error (signoff run, faults) |
| R7 sp bench collapsed by its ports | sp.sp: 1 nF DC blocks at both ports, load DC-coupled; i2_ma printed | i2_ma 2.527 mA in sp and in ac at tt (`signoff sim` of both benches, read from both lines) |
| R8 start-up judged against itself | startup.sp: reference .dc from 1.08 V with a forced-on .nodeset; rfmeas fails on a dead reference or final current (tests in test_rfmeas_startup) | startup met, 0.33 us worst (ss_cold, 1 us ramp); tests pass |
| R9 power-down and start-up branch at their limits | off bench (IP current less the load's) at every corner and at ff_cold with 105 C; startup_branch row | off 0.054 uA worst at the locked corners; 0.92 uA at ff 1.32 V 105 C, met with little margin; start-up branch 0.12 % of the bias core's current, met |
| R10 model hides a mismatched input | tests of the intercept and compression fit (known cubic, sign-flipped a3) in test_rfmeas_twotone | tests pass; the model itself and its input admittance come with the model (pending) |
| S1 no bench switches EN | enable bench (EN low, high, low, high, supply steady) with rows enable_restart and enable_off at every corner; planted fault no_startup_kick | restart 0.001 % worst, off 0.054 uA worst; without the kick the restart fails (100 %) |
| S2 inter-block wire loads after layout | the rule is written beside the wire loads in ip/lna.spice | not built yet: in signoff/pending (wire-loads-drawn) |

## The second review, in brief

**S1.** A beta multiplier has a zero-current state, and the benches that raise EN with VDD (startup, tran,
power) never meet it with the supply steady, while off never raises EN at all. So a bias whose start-up leans on
the supply ramp, or whose EN gates only the start-up branch, passes them all. It held for the plan: with the kick
device removed, every ramp bench still passed and an EN rise at steady supply left the bias off.

**S2.** Once the stages are drawn and extracted one at a time, the wire between them (D1 from lna_cg to lna_cs)
lies in neither extraction; removing its estimated load as "the block's own" would simulate an ideal D1. The rule
is now that inter-block wire loads stay in `lna` after the cells are drawn, with values from a drawn placement,
and only loads inside an extracted cell go. It held for the plan as written; it is checked when the layout lands.
