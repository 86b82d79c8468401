Design review table
===================

Each finding of the reviews of the plan (R1 to R10), of its second review (S1, S2), of the first build (B1 to B9)
and of the plan's revision (V1 to V4), with its failing case, severity, the fix or the reason for none, and the
test or run that covers it, with its result. Unless a row says otherwise, results are from the third build's
``signoff run signoff/lna.toml`` in ``.ci/run`` on a fresh clone (2026-12-23, revision 65ec068; the same figures as at 4d075c1): five locked
corners, 10 fixed-seed mismatch samples for the 3 GHz gain, the drawn cells ``lna_cg``, ``lna_cs`` and
``lna_mirror`` from their extraction and ``lna_bias`` and ``lna_decap`` from their schematics ("extracted core").
"Budget" is ``python3 -m budget`` (its output is committed as ``doc/budget.txt``). The review of the second
build's changes (W1 to W6) follows, the findings met building the model (M1 to M5), the review of the plan's changes
for the model (X1 to X3) and the review of the third build's change, the supply compensation of IREF (Y1 to Y4),
close the table, with G1 (the spread at the crossings), the fresh review of its fix (N1 to N6: one
reviewer read the specification, the changed lna_bias netlist and design notes 51, after the fix was built) and
L1 to L4, the kit rules LU.b and TM2.bR read as worded (issue 27).

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 30

   * - id
     - failing case
     - severity
     - fix (or reason for none)
     - shown by, and result
   * - R1
     - constant-gm current rises hot and with low-R passives; M1 in triode at 105 C, 1.08 V
     - high
     - ss_hot_bcs among the locked corners; headroom table in the budget
     - every row at ss_hot_bcs met (NF 5.53 dB, least gain 16.46 dB, extracted core); budget headroom table:
       margins still short there (``doc/budget.txt``, ``signoff/pending`` budget-over)
   * - R2
     - 3 GHz gain not ratiometric: above the D1 pole it follows 1/RS
     - high
     - lower-Q CS load, bias temperature trim, one instance a unit (design notes 10, 12, 13)
     - goal gain3_spread_db: 4.54 dB (first build, schematic), 3.10 dB (second build, extracted core), 1.81 dB
       (third build, extracted core, with the IREF compensation of design notes 26): met at signoff's seed; over
       other seeds see Y1
   * - R3
     - M1 and M1R do not share a VGS (R of Ls1 at DC)
     - high
     - RR1 = 6 R(Ls1) in M1R's source; AC-coupled source in every bench
     - i1_ma of every bench within half to twice design (rfmeas check); S11 worst -15.9 dB (ff_cold)
   * - R4
     - NF at 5 GHz when hot
     - high
     - budget F(f) at 1, 3, 5 GHz; D1 pole and M2 sized together
     - noise bench, worst 5.56 dB (ss_hot) against 6.5 dB: met (second build 5.61 dB; 5.72 dB before the source
       resistor was made noiseless, M1)
   * - R5
     - NF at 1 GHz through Ls1's susceptance
     - medium
     - Ls1 = 18 nH; Ys(f) in the budget
     - same bench, in the 5.56 dB worst: met
   * - R6
     - a dead operating point passes
     - high
     - every bench prints I1, I2 from Ls1 and LD2; rfmeas gives no figure outside half to twice design
     - tests ``test_dead_bias_fails_every_bench`` pass; the check caught the low bias state of design notes 14
   * - R7
     - sp bench's ports collapse the output bias
     - high
     - DC blocks at both ports
     - i2_ma 3.575 mA in sp and in ac at tt
   * - R8
     - start-up judged against itself
     - high
     - reference .dc from 1.08 V with a forced-on .nodeset; no figure on a dead reference
     - startup row met, 0.24 us worst (ff_cold); the .nodeset moved with the bias (design notes 14)
   * - R9
     - power-down and start-up branch at their limits
     - medium
     - own off bench (IP current less the load's) also at ff, 1.32 V, 105 C; startup_branch row
     - idd_off_hot 0.973 uA against 1 uA (met, little margin; an 8-unit bias core was dropped for it, design
       notes 13); startup_branch 0.13 % worst
   * - R10
     - the model hides a mismatched input; a3 <= 0 passes
     - high
     - model/lna.va takes the transistors' input admittance (G, C and a series R-L branch, fitted at each corner);
       the fit fails on a3 <= 0, on a residual over its bound and on a missing or garbled record
     - fit and intercept tests pass (tests/test_model_fit.py, test_rfmeas_twotone.py, test_model_va.py); model
       S11 within 1.3 dB of the extracted core's at every corner; iip3 -7.64 dBm worst (ss_hot_bcs), model_gain
       0.79 dB worst (ss_cold), both met
   * - S1
     - no bench switches EN at a steady supply
     - high
     - enable bench, rows enable_restart and enable_off; planted fault no_startup_kick
     - restart error under 0.001 % at five corners; the fault fails enable_restart (faults check, PASS)
   * - S2
     - inter-block wire loads dropped once cells are extracted
     - medium
     - inter-block loads stay in ``ip/lna.spice``, valued from a drawn placement
     - placement measured (``layout/draw.py``, placement cell); values in ``ip/lna.spice`` with the method beside
       them
   * - B1
     - CS load's S = 0.03 at 3 GHz: Av2 carries the whole passive spread
     - high
     - LD2 2.8 nH, RD2 100 ohm, M2/M3 1.5x wider (design notes 10)
     - passive corner alone moves Av2 0.72 dB (was 1.41); budget S2 line
   * - B2
     - IBC's PMOS out of saturation: the cascode gate follows VDD
     - medium
     - none yet: a PMOS source feeding a 0.95 V gate cannot keep 0.1 V over Vdsat at 1.08 V; listed
     - budget headroom table (IBC source) still short: in ``signoff/pending`` (headroom-margins)
   * - B3
     - M1 at the edge of triode at ss_hot_bcs
     - medium
     - second build runs I1 2.54 mA there (was 2.69)
     - budget headroom table; every row at ss_hot_bcs met
   * - B4
     - no decoupling inside the IP: K -0.46 with 1 nH in each rail
     - high
     - ``lna_decap``, damped (design notes 16)
     - pkg bench: K at least 2.36, ripple at most 0.29 dB, five corners, 0.5 or 2 nH in each rail
   * - B5
     - drain equalizers' stability not shown
     - high
     - double-injection loop-gain benches; CPB and CPG (design notes 15)
     - lg_bias: 57.6 to 81.7 deg, 21.4 to 26.3 dB; lg_mirror: 52.2 to 64.2 deg, 36.9 to 41.1 dB (five corners)
   * - B6
     - gate resistance missing; rfmode=1 not the answer
     - medium
     - drawn gates' resistance by hand, one run (``doc/gate-resistance.md``)
     - M1 3.9 ohm one end, 1.2 ohm both ends; NF +0.13 dB at tt, +0.18 dB at ss_hot (first build)
   * - B7
     - planted fault's header claimed the start-up row fails
     - low
     - header says what it does and what catches it
     - ``tests/faults/no_startup_kick.patch``; caught by enable_restart in the faults check
   * - B8
     - review table not where the specification puts it
     - low
     - this file; ``docs/`` merged into ``doc/``
     - this file
   * - B9
     - the gain follows the supply
     - high
     - third build: IREF falls with VDD through a compensation branch in lna_bias (design notes 26); the
       regulation loop of design notes 11 was tried and reverted
     - 3 GHz gain moves 0.34 dB from 1.08 to 1.32 V at tt (0.87 dB before; ac probe, schematic); budget supply
       lines
   * - V1
     - the spread recipe does not close the row
     - high
     - tally in the budget held to 1.5 dB; S1, S2, mismatch sized together
     - budget tally (``doc/budget.txt``) still over 1.5 dB (a sum of worst cases); the goal itself is met (R2)
   * - V2
     - decap resonance on the wrong inductance; the ac bench cannot see ripple
     - high
     - damped over the 1 to 4 nH loop; ripple measured in the pkg bench
     - pkg_ripple at most 0.31 dB (ff_cold, 2 nH in each rail)
   * - V3
     - a single-node break misreads an equalizer's margin
     - high
     - Tian's double injection at the gate line, DC kept
     - lg benches; their tests (two-pole and three-pole loops with known margins) pass
   * - V4
     - gain buy-back limited by headroom, not power
     - medium
     - M2 widened at constant density
     - budget headroom of stage 2; supply power 9.37 mW at tt
   * - W1
     - review of the second build's changes: the lower-Q load alone (S2 0.34 to 0.41 at 3 GHz) leaves a passive
       term near 1.5 dB, the whole budget, before supply and mismatch
     - high
     - the passive term is not changed; the third build cancels the supply term instead (design notes 26), which
       the goal's margin then carries
     - budget tally 4.4 to 7.3 dB against 1.5 dB (``doc/budget.txt``); gain3_spread_db 1.81 dB (met)
   * - W2
     - the supply term is untouched: M1's drain follows VDD, M1R's does not (I1 +7.6 % from 1.08 to 1.32 V)
     - high
     - third build: IREF falls with VDD (design notes 26); a cascode on M1 and M1R needs about 0.2 V that stage 1
       does not have at 1.08 V, and the regulation loop tried was reverted (design notes 11)
     - I1 +2.9 % from 1.08 to 1.32 V at tt (was +7.8 %); budget, 3 GHz gain at both supply ends
   * - W3
     - change 3's mismatch gain is lost if extraction merges the parallel instances back into one
     - medium
     - each instance is drawn as its own device; the extracted netlist is read for its device count
     - the extracted netlists hold one device per finger (more draws than the schematic's instances, so the
       extracted mismatch may read optimistic); the merging the review feared does not occur
   * - W4
     - the bias and mirrors draw about 1.6 mA against the plan's 0.4 mA
     - low
     - the plan's 0.4 mA target is outgrown (four-unit replicas and the K = 16 core for matching); supply power is
       held by its row instead
     - supply power 9.37 mW at tt against 13 mW
   * - W5
     - the power-down current at ff, 1.32 V, 105 C has 30 nA of margin; mismatch may push it over 1 uA
     - low
     - open; the row runs without mismatch samples, as the plan asks; the 8-unit core was dropped for this margin
       (design notes 13)
     - idd_off_hot 0.973 uA; with 10 mismatch samples (scratch) 0.954 to 0.996 uA (``signoff/pending``)
   * - W6
     - decap damping not shown for a 4 nH loop or uneven rails
     - low
     - the pkg bench now takes 0.5 or 2 nH in VDD and, apart, 0.5 or 2 nH in VSS (four pairs, 1 to 4 nH loops)
     - five corners, four pairs: K at least 2.36 (ff_cold), ripple at most 0.29 dB (ff_cold)
   * - M1
     - found building the model: the noise bench's source resistor stood at 317 K (ngspice's instance temp), so
       every NF read high by about 0.14 dB
     - medium
     - source resistor noiseless, its 290 K noise added in rfmeas (design notes 19)
     - pad tests of F = 1 + inoise^2/(4 k T0 Rs) pass; extracted worst NF 5.56 dB (ss_hot), 4.64 dB at tt
   * - M2
     - a noise-shaping node with ddt changed the compiled model's gain by 1.7 dB at 3 GHz
     - high
     - flicker_noise terms in place of the node (design notes 20); the compiled model held to its equations
     - tests/test_model_va.py: AC, .noise and the clamped cubic's DC transfer within 1e-6 of model/fit.py
   * - M3
     - a card with a parameter the compiled model lacks ran silently (ngspice drops it with a warning)
     - medium
     - the command benches' runner fails on "unrecognized parameter" (design notes 21)
     - covered by rfmeas/spicerun.py's error pattern; not planted as a fault
   * - M4
     - no realistic slip moved the model's IIP3 under -15 dBm without killing the bias or the gain first
     - low
     - the planted circuit fault is CC drawn with half its side: the gain row catches it, the model's gain and
       iip3 move with the fitted parameters (design notes 23)
     - faults check: cc_side_halved fails spec:gain (PASS, scratch ``signoff run --only faults``)
   * - M5
     - the model's IIP3 read 0.3 to 1.2 dB under the transistors' two-tone (first fit)
     - low
     - the fifth-order fit (X2); what remains is accepted: the compression sweep is short of the bias filters'
       settling (design notes 24)
     - ``make twotone`` at 2b40985, doc/twotone.md: the model 1.31 dB under (ss_hot_bcs) to 0.20 dB over
       (ff_cold) the transistors at -35 dBm per tone
   * - X1
     - review of the model's plan changes: two tones at -35 and -25 dBm reach the cubic's clamp for an amplifier
       with IIP3 under -13 dBm, so a design between the row and about -10.8 dBm gets no figure
     - high
     - tones at -45 and -35 dBm per tone; the bench fails if the model's pin reaches the clamp
     - model bench at the five corners: IM3 slopes 3.00 to 3.01; the clamp check in benches/model.py
   * - X2
     - a cubic fitted up to 1 dB of compression reads a tanh-like stage's IIP3 about 0.8 dB high, easing the row
     - high
     - the compression fit carries a fifth order beside the cubic and keeps the small-signal a3 (design notes 25)
     - tests/test_rfmeas_twotone.py: a tanh stage's intercept within 0.17 dB (a cubic alone: 0.63 dB high)
   * - X3
     - the planted model fault is caught by a transistor row only; a broken model row would not be noticed
     - medium
     - kept, with its reason: the specification's case is a transistor or a model row; every slip tried that moved
       the model's IIP3 towards -15 dBm killed the bias or the gain first, or made the stage more linear (design
       notes 23); the model's own rows are held by tests/test_model_va.py and the fit's tests instead
     - faults check: cc_side_halved fails spec:gain; the RG3 slips of 5 and 6 um (ss_hot_bcs) gave a refused
       fit (a3 < 0) and -2.17 dBm with 12.9 dB of gain
   * - Y1
     - review of the third build's change: the spread of 1.81 dB is signoff's one fixed-seed draw; the reviewer's
       runs with seeds 1 to 8 (``signoff sim ... ac --samples 10 --seed S``, extracted core, five corners) gave
       2.06, 1.84, 2.58, 2.39, 1.73, 2.05, 2.02 and 2.55 dB; with the crossings' ss_cold_bcs_1v32 added, 2.23 dB
       at the default seed
     - high
     - open: the failing samples come from the bias core's MN1 at the cold corners (its current -12 % at ss_cold,
       seed 3) and the CS replica M2R; an eight-unit core behind an EN header fixed the seeds (1.61 to 2.47 dB)
       but was reverted (Y6); the other remedies cost the power-down row its margin (design notes 27)
     - the locked row at signoff's seed: 1.81 dB, met; ``signoff/pending`` gain-spread-seeds
   * - Y2
     - with mismatch, the least in-band gain at ss_cold falls under 14 dB in 2 of 90 samples (13.58 dB, seed 3;
       13.82 dB, seed 8); the gain row runs without samples (13.85 dB for the same draw before the change)
     - medium
     - open, as Y1 (the same bias-loop draws); the change costs ss_cold 0.16 dB at 5 GHz and gives ss_hot 0.18 dB
     - gain row without samples: 14.88 dB worst (ss_cold), met
   * - Y3
     - the change takes about 4 nA of the power-down margin at ff, 1.32 V, 105 C (MCS 3.2 nA, the wider MP3 0.9 nA)
     - low
     - accepted: MCS is 0.5 um long for it; the row stays met
     - idd_off_hot 0.973 uA (0.968 before); with 10 mismatch samples (scratch, extracted) 0.954 to 0.996 uA
   * - Y4
     - suspected, not shown: the branch's low-frequency noise (RC, the 4 um / 4 um devices' flicker) lands on IREF and
       modulates the gain
     - low
     - not run; the branch carries about an eighth of IREF, and the reviewer's .noise at tt and ss_hot showed the NF
       0.01 to 0.14 dB lower with it than without
     - no row covers it
   * - Y5
     - review of the eight-unit core (reverted): a crossing that ``make crossings`` does not run, ss at 105 C with
       low-R passives and 1.32 V, carries the highest 3 GHz gain of some draws: 2.70 dB with seed 8 over it and
       the locked corners (2.28 and 2.24 dB with seeds 1 and 3); the cause is I1's supply slope at slow, hot, low-R.
       On the committed four-unit core, seed 8 (scratch, extracted): 16.57 to 19.11 dB over the locked corners,
       19.49 dB at that crossing, 2.92 dB in all
     - high
     - open; the crossing is added to ``crossings/corners.toml`` (ss_hot_bcs_1v32); the goal itself is taken
       over the locked corners
     - ``make crossings`` (``doc/crossings.md``), nominal run; seed 8 figures from scratch ``signoff sim`` runs
   * - Y6
     - review of the eight-unit core: its EN header dropped 53 to 132 mV (not 20 to 30 mV), so at ss_hot_bcs the
       equalizer's MA2 and MT sat in triode (loop DC gain 5.3 dB) and the core ran 10 % under its constant-gm
       current; with 10 mismatch samples the power-down current at ff, 1.32 V, 105 C crossed 1 uA in 4 of 10
     - medium
     - the eight-unit core and its header reverted (design notes 27); the startup bench's reference sum over
       xmn1a..d (the reviewer's low finding) holds again with four units
     - the committed core: lg_bias 57.6 deg worst, idd_off_hot 0.973 uA (CI run at 4d075c1, same circuit)

The review of the third build (C1 to C6), the review of the plan for the ESD-aware input (Z1 to Z5), the review
of the plan for the gain over mismatch (H1 to H5) and the two fresh reviews of the project's own plan change for
it (``doc/plan-mismatch.md``: P1 to P8 on its first version, Q1 to Q5 on the version with the EN header) follow.
Z1 to Z5 and C5, C6 cite the fourth build's CI run; the mismatch rows (C1 to C4, H1 to H5, P1 to Q5) cite the
fifth build's runs named in each row or the README's results (its CI run).

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 30

   * - id
     - failing case
     - severity
     - fix (or reason for none)
     - shown by, and result
   * - C1
     - the gain holds only at the sign-off draw: three other draws of 10 samples a corner gave 3 GHz spreads of
       1.75, 2.03 and 2.70 dB, and 13.97 dB of least in-band gain at ss_cold in one sample
     - high
     - fixed (fifth build, design notes 32, 35): MN1 at 16 units (4:1 PMOS pair), the mirror's NMOS pair at 64 um /
       4 um, M1R at 8 and M2R at 12 units; own rows over 40 samples a corner: gain_mc (every sample's least
       in-band gain at 14 dB or more) and the goal gain3_spread_mc_db (2.5 dB)
     - rows gain_mc and gain3_spread_mc_db on the extracted core (README results); ``make seeds`` before and after
       (``doc/seeds_before.md``, ``doc/seeds.md``)
   * - C2
     - headroom at 1.08 V: 19 devices under 0.1 V over Vdsat in the budget (the IBC source out of saturation at
       four corners, M1 and the IB1 source at ss_hot_bcs)
     - medium
     - open after three recorded attempts (design notes 34): at ss_hot_bcs the cascode gate would have to sit
       within 55 mV of VDD for M2, where no current source from VDD can feed it; each window printed with 3
       sigma of its own mismatch
     - ``doc/budget.txt`` table 4 (OVER BUDGET lines); ``signoff/pending`` budget-over
   * - C3
     - the power-down row at ff, 1.32 V, 105 C holds 27 nA of margin and runs without samples, which blocks the
       larger matched devices
     - medium
     - fixed: the row runs with 10 samples; the leakage cut where it arises (an EN header over RD1 halves M1's
       path, an EN footer under the mirror's tail, MS3 at 0.13 um; design notes 33)
     - row idd_off_hot with 10 samples on the extracted core (README results); the budget's table 8 per device
   * - C4
     - the budget's 3 GHz tally sums worst-case ranges (4.5 to 6.8 dB against 1.5 dB) while the measured spread
       is under 2 dB
     - low
     - fixed: the tally is the nominal corner spread plus 3 sigma at each extreme, sigma from the budget's
       per-group terms beside ``make sigma``'s measured groups, against the goal's 2.5 dB
     - ``doc/budget.txt`` tables 6 and 7 (the tally is over its bar while the budget's hand model spreads the
       corners wider than the extracted core: ``signoff/pending`` budget-over)
   * - C5
     - ``crossings/`` parsed and judged what ``signoff sim`` prints (622 lines)
     - low
     - fixed: ``make crossings`` is ``crossings/run.sh``, a loop of ``signoff sim`` calls at the crossings of
       ``crossings/corners.toml`` (a configuration that includes ``signoff/lna.toml``) whose output is recorded
       as printed; the judge, report and their tests are gone. The output reader that ``make plots`` and
       ``make twotone`` use to check their own recomputed figures stays, moved to ``plots/simout.py``
     - ``doc/crossings.md``: the record, failures included (the power row, asked at tt only, is judged at each
       crossing by ``--corner`` and misses at 1.32 V)
   * - C6
     - netlist comments carried measured histories (first choices, earlier builds, note numbers)
     - low
     - fixed: each comment gives the reason for a size in a few words; the histories are in the design notes
       (9 to 18, 26)
     - read: ``ip/*.spice``
   * - Z1
     - the least gain with mismatch fails about one draw in five (same case as C1)
     - high
     - open, after the input (the input does not move the gain at the pin, Z4)
     - as C1
   * - Z2
     - the IO library's DCN and DCP diodes would hide their capacitance at RF (5 fF simulated of 110 fF)
     - high
     - fixed: ``lna_esd`` holds the kit's diodevdd_2kv and diodevss_2kv from its esd PCell; its own row holds
       the cell's capacitance at 5 GHz to 105 to 140 fF (junctions 51 to 59 fF over the corners plus 67.3 fF of
       extracted metal); a dantenna and dpantenna pair of the IO library's size simulated 3.7 fF at 5 GHz, so
       the cell would read about 71 fF and fail
     - ``signoff run signoff/lna_esd.toml``: DRC clean, LVS matched (the kit's KLayout deck, the project's own
       extracted netlist), row esd_cap 118.5 to 125.8 fF over the five corners, SIGNOFF PASS
   * - Z3
     - Ls1 of 20 nH rested on a wrong input model; the plan forecast S11 of -10.4 dB at 5 GHz, ss_hot_bcs
     - medium
     - Ls1 stays at 18 nH: with the drawn lna_esd (118 to 126 fF at RFIN, more than the plan's 95 fF, design
       notes 29) the core's simulated match holds at every corner
     - row s11 on the extracted core with lna_esd: see the README's results (-13.1 dB worst at ss_hot_bcs in
       the first ``signoff sim`` runs)
   * - Z4
     - the gain and noise forecasts were wrong: shunt capacitance at the pin does not lower V(OUT)/V(RFIN); the
       worst NF moves to about 5.7 dB
     - low
     - fixed: nothing is bought back for the input; the budget carries the metal's capacitance, each diode's
       junction and series resistance at the corner's RFIN, their noise term F_ESD (under 0.001) and M1's term
       with and without them (1.06 to 1.07 times at 5 GHz)
     - ``doc/budget.txt`` tables 1 and 2; rows gain and nf on the extracted core (README results)
   * - Z5
     - the DC bench could not show the clamps: Ls1's 34 ohm to VSS holds RFIN under any diode's knee
     - medium
     - fixed: ``esd_dc`` sweeps the IP without Ls1 through 50 ohm from -2.0 V to VDD + 1.5 V, powered and with VDD
       at 0 V, reading each diode's own current; own rows esd_clamp_min and esd_clamp_max (0.5 to 1.0 V beyond
       the rail at 1 mA); ``esd_tone`` drives the whole IP, powered and not, at the stated absolute maximum
       (+5 dBm) and holds every MOS's largest terminal voltage to the kit's 1.65 V (row esd_tone_vmax; +10 dBm
       failed at ss_cold, design notes 30)
     - rows esd_clamp_min, esd_clamp_max, esd_tone_vmax at every corner (README results)
   * - H1
     - hanging the mirror outputs on the core's gate line would also take out IREF's supply compensation
       (corners alone 2.09 dB again)
     - high
     - IREF's node and compensation stay; MNI/MNO's term cut by area (64 um / 4 um), from 0.146 to 0.039 dB at
       ss_cold (schematic, ``python3 -m sigma --schematic``)
     - ``doc/sigma.md`` (group mirror_nmos); the locked goal gain3_spread_db (README results)
   * - H2
     - the 0.22 dB sigma is out of reach of the named levers within the power and off rows; 0.24 to 0.32 dB of
       the cold sigma is not explained by M2R, MN1 and MNI/MNO
     - high
     - fixed: measured per group first (``make sigma``, 17 groups, 40 samples, extracted): the groups' root sum
       of squares was within 6 % of the all-device sigma, MN1 larger than the plan's figure; then MN1, the mirror
       pair, M1R and M2R sized within 13 mW (12.14 mW) and the off row (0.79 uA)
     - signoff's 40 samples a corner: sigma 0.168 to 0.208 dB, at most 0.22 dB at every corner; ``doc/sigma.md``;
       ``doc/budget.txt`` table 6 (budget's sum beside the measured)
   * - H3
     - neither headroom route closes ss_hot_bcs: the output branch leaves 197 mV for M2's and M3's margins
       together
     - medium
     - open after three recorded attempts (design notes 34); each window printed with 3 sigma of its own mismatch
     - ``doc/budget.txt`` table 4; ``signoff/pending`` budget-over
   * - H4
     - the 10-sample off row already fails about one draw in five (sigma near 14 nA around 0.973 uA)
     - medium
     - fixed: the off current per device in the budget (table 8), M1's half cut first by the EN header MHD
       (0.495 to 0.250 uA), the mirror's tail footer and MS3, measured before the matching devices were added
     - row idd_off_hot with 10 samples: 0.786 to 0.793 uA (extracted, ``signoff sim``; README results)
   * - H5
     - the IB1 and IB2 sources' headroom costs off current (1.9 to 2.9 times the PMOS W/L)
     - medium
     - not widened: their leakage is in table 8 of the budget (0.058 and 0.087 uA); their headroom stays short at
       ss_hot_bcs with the rest of C2
     - ``doc/budget.txt`` tables 4 and 8
   * - P1
     - (review of the plan change) the 0.22 dB sigma not shown: an estimate from the extracted figures reads
       0.224 and 0.229 dB at ss_cold and ff_cold
     - high
     - M1R at eight units added, then M2R at 12 (after Q1); sigma measured on the extracted core at every corner
     - as H2
   * - P2
     - the power-down row with 10 samples fails about half the draws at 0.968 uA nominal
     - high
     - the EN header over RD1 and M1R's change added (plan items 5 and 6)
     - as H4
   * - P3
     - a merged extraction would not average the length draws
     - medium
     - checked: the extracted cells keep each finger as its own device (M1 24, M1R 8, M2R and M3R 12)
     - signoff's extracted netlists (cells.spice of any ``signoff sim`` run)
   * - P4
     - the mirror's longer NMOS pair moves VGS by about 80 mV; headroom not re-run
     - medium
     - the budget's headroom table carries MNO and MPD with 3 sigma of their mismatch
     - ``doc/budget.txt`` table 4 (MNO and MPD 0.1 V over Vdsat or more)
   * - P5
     - MS3 at 0.13 um has about 30 mV of drive at ss, -40 C
     - medium
     - MS3 2 um wide (twice the pull-down, 8 nA of leakage); SU measured at 1 mV at ss_cold (.op)
     - rows startup, startup_branch and enable_restart at every corner and ramp (README results)
   * - P6
     - the 14 dB floor with mismatch has no budget
     - low
     - own row gain_mc over 40 samples a corner
     - row gain_mc (README results)
   * - P7
     - item 3's ratio text contradicted itself
     - low
     - the plan states M2's unit count and the ratio
     - read: ``doc/plan-mismatch.md``
   * - P8
     - the mirror loop's phase margin thin and poorly covered
     - low
     - lg_mirror at every locked corner in sign-off; it did fall under 45 deg at ff_cold (44.4 deg), fixed by RPG in
       series with CPG, and PG's track moved off PD's, whose coupling left the gain margin unbounded at ss_cold
       on the extracted cell (design notes 36)
     - rows lg_mirror_pm and lg_mirror_gm (README results)
   * - Q1
     - (second review) the sigma target still not shown; about 0.234 and 0.240 dB estimated
     - high
     - confirmed by the first extracted run (0.238, 0.245 dB over signoff's 40; 0.21 pooled over 160); M2R at 12
       units (design notes 35)
     - as H2
   * - Q2
     - the header lowers the gain at the cold corners; no nominal least in-band gain given
     - high
     - the extracted least gain at ss_cold had fallen to 14.70 dB; LD2 at 3.0 nH (design notes 35)
     - rows gain and gain_mc (README results)
   * - Q3
     - loops, start-up and EN shown for items 1 to 4 only
     - medium
     - rerun at every corner with the whole change
     - rows lg_bias_*, lg_mirror_*, startup, enable_* (README results)
   * - Q4
     - the ENB driver with 1.1 pF of header gate not specified
     - low
     - the mirror's EN inverter drives it; enable_settle holds it at every corner
     - row enable_settle (README results)
   * - Q5
     - item 6's ratio text ambiguous
     - low
     - the plan states M1's unit count and the ratio
     - read: ``doc/plan-mismatch.md``

The review of the fifth build (E1 to E6), the review of the plan for the sixth and seventh builds (J1 to J5), the
audit of the fifth build's tests (T1 to T5 and the model fit's round trip, T6 here) and the fresh review of the
project's own plan change for the sixth build (``doc/plan-sixth.md``: K1 to K6) follow. Unless a row says
otherwise, results are from the sixth build's CI run named in the README's results; "budget" is
``doc/budget.txt`` of that build. J5 belongs to the seventh build (the whole IP as one drawn cell), whose CI
run its row names.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 30

   * - E1
     - an integrator reads the kit's "2 kV" device class as the IP's rating; M1's thin-oxide source is on the pad
     - high
     - the datasheet states that 2 kV is the kit's class for its ESD devices, not a rating of the IP, that M1's
       source is on the pad, and what the chip's ESD concept must provide; no row stands on a strike run (the
       kit's ESD models are fitted for small signal)
     - read: ``doc/datasheet.rst``, protection
   * - E2
     - the mirror's block bench loads IB1 with a bare diode, 75 to 90 mV under the real replica over RR1
     - medium
     - ``benches/mirror_out.sp`` loads each output with the real replica from ``ip/`` (M1R over RR1, M2R under
       M3R, the cascode gate node); a test ties its ratios to ``ip/``
     - row mirror_ratio (``signoff/lna_mirror.toml``): 1.30 % at worst (tt), CI at c2e0991
   * - E3
     - datasheet figures that do not follow from the run they name (LD2, the mismatch paragraph, the stretch NF
       without the gate resistance, the DC block and S11)
     - medium
     - the datasheet's prose cites the generated tables and the run beside each figure; the gate-resistance
       estimate beside the NF near its bar; the DC-block note corrected (S11 is taken at the pad)
     - read: ``doc/datasheet.rst``
   * - E4
     - EN low leaves OUT at VDD through RD2 and LD2: the stated 2 kohm draws about 0.6 mA from VDD at 1.32 V
     - medium
     - no circuit change (J1, J2); the off rows' text says what they measure; the off bench prints the VDD pin's
       whole current and OUT's level with EN low at every corner; the datasheet states both and what the next
       stage must do
     - off bench figures idd_pin_off_ua and out_off_v (README, datasheet)
   * - E5
     - comments beside devices contradicting their sizes (the bias unit's gm, M3R's density, RPG, lna_decap's
       span, G3's "to be re-sized")
     - low
     - each comment written from the sizes (M3R's density kept, with its reason)
     - read: ``ip/*.spice``
   * - E6
     - esd_dc converged only by ngspice's transient fallback
     - low
     - the unpowered sweep converges by itself (its own shunt resistance and voltage tolerance)
     - signoff's note gone from the esd_dc runs at every corner
   * - J1
     - AC-coupling OUT (4 pF into 200 fF) costs 0.42 dB, more than the least-gain margin
     - high
     - OUT stays DC-coupled: the least in-band gain over make seeds' draws is 14.52 dB on the sixth build,
       0.52 dB over the row, which would carry 0.42 dB with 0.10 dB left before the seventh build's extracted
       wiring is known (design notes 42)
     - ``doc/seeds.md`` (at 059557c)
   * - J2
     - a header in the output branch leaks into the load or drops over 100 mV at ss_hot_bcs
     - high
     - no header in the output branch
     - as E4
   * - J3
     - M1's stack can't close with the header alone (about 80 mV short at ss_hot_bcs)
     - high
     - M1 at 32 units and I1 = 20 IREF, RD1 6 % lower (design notes 37)
     - budget table 4: M1 over 0.1 V at every corner
   * - J4
     - a DC servo at G1 forces I1 through M1 in triode while its stack is short
     - high
     - no servo in this build; I1 against N1 IB1 in circuit stays -9.8 % at ss_hot_bcs (design notes 37)
     - budget table 0; ``signoff/pending`` budget-over
   * - J5
     - lna_core in place of the leaves in ``signoff/lna.toml`` hides the locked rows' cells
     - high
     - built (seventh build): the six leaves stay listed in ``signoff/lna.toml``, each simulated from its
       extraction; ``lna_core`` (Magic's extraction, row core_gain) and ``lna_ip`` (the project's own extraction
       with the ESD devices, rows ip_gain and ip_s11; its LEF) in configurations of their own; the estimated wire
       loads replaced by ``ip/lna_wires.spice``, generated from ``lna_core``'s extraction and checked against a
       fresh one by ``make test`` (wireloads-check)
     - ``tests/test_signoff_configs.py`` (the arrangement); the seventh build's CI run (README results)
   * - T1
     - a failed ngspice run (exit 0 with an error line, or a data file with exit 1) would still give figures
     - high
     - stand-in ngspice tests, a real run with an unknown model parameter, the bench test matching its own
       message
     - ``tests/test_rfmeas_spicerun.py``; each slip tried by hand failed a test
   * - T2
     - the datasheet tables' fixture had the same value at every corner
     - medium
     - distinct values per corner and model figure, every cell asserted
     - ``tests/test_datasheet_table.py``
   * - T3
     - the power figure's sign check untested
     - medium
     - a record with the supply current negated must be refused
     - ``tests/test_rfmeas_*`` (power)
   * - T4
     - printed ESD DC figures and the large-tone reader's last window unasserted
     - medium
     - every printed figure against a closed form; a record whose last window differs
     - ``tests/test_rfmeas_esd_dc.py``, ``tests/test_rfmeas_esd_tone.py``
   * - T5
     - error paths guarded loosely (any exception; the CLI's non-finite refusal; the bias window's edges)
     - medium
     - the project's own error expected; a CLI case with a non-finite figure; the window 0.1 % inside and
       outside both edges; a tone record's non-finite sample now raises the measurement's error (it raised
       scipy's before)
     - ``tests/test_rfmeas_bias.py``, ``tests/test_rfmeas_twotone.py``, ``tests/test_rfmeas_cli.py``
   * - T6
     - the model fit's tests built their data with the fit's own equations
     - low
     - an ngspice R-L-C network of known element values through the model bench's own deck and fit
     - ``tests/test_model_fit.py``
   * - K1
     - with EN low the stated load's DC path draws about 0.63 mA at 1.32 V and OUT steps 0.28 V at each EN edge
     - medium
     - as E4 and J1: stated and printed; AC coupling would take 0.42 dB of the 0.52 dB margin (design notes 42)
     - as E4
   * - K2
     - the mirror sources' headroom compared on two bases; 48 um rejected against a benefit the plan's own
       figures make larger
     - medium
     - recomputed on one basis (24, 36, 42, 48 um); the 48 um unit built: IB1 and IB2 sources 108 and 118 mV at
       ss_hot_bcs, power-down 0.946 uA at most over 10 samples (budget)
     - budget tables 4 and 8; row idd_off_hot
   * - K3
     - no schematic figures at the built LD2 and CC
     - medium
     - the sign-off run on the built design at every corner (K on the schematic too)
     - README results
   * - K4
     - IIP3 not reported after changes that lower it
     - medium
     - model bench at every corner: -7.80 dBm at worst (ss_hot_bcs) against -15 dBm (CI at c2e0991); the
       transistors' two-tone -4.0 to -6.5 dBm (make twotone at ce254b4)
     - row iip3 (README results)
   * - K5
     - M1 off the core's density; RR1 (rppd) against the fixed R(Ls1) moves I1 about 4 % over the R corners
     - medium
     - the budget prints Re Zin at low frequency and I1 against N1 IB1 at every corner (46.3 to 55.3 ohm, all in
       the window; I1 -9.8 % at ss_hot_bcs, listed)
     - budget tables 0 and 1
   * - K6
     - a supply ramp between the locked 1, 10 and 100 us is worse: 5.5 us to 1.32 V predicted at the edge
     - high
     - confirmed: 1.009 us at ff_cold; RB2 4.7 kohm (design notes 39); CPB on VDD; own row on 2, 3, 5.5 us
     - row startup_mid_ramps (README results)
   * - G1
     - 3 GHz gain spread 3.09 dB at supply-temperature crossings the locked corners skip
     - medium
     - IC from weakly inverted diodes under rhigh and rppd (design notes 51)
     - goal gain3_spread_x_db: 2.20 dB (README results)
   * - N1
     - rhigh and rppd share the kit's corners, but their sheets need not move together in silicon
     - high
     - none yet: open (``signoff/pending``, rhigh-vs-rppd)
     - scratch ``.op``/ac, schematic bias, no mismatch: 2.59 dB over the crossings with rhigh's corner against rppd's
   * - N2
     - IC starts with the supply while IREF lags: the bias's extracted start-up
     - high
     - none yet: the start-up's speed is pending bias-extracted
     - startup and enable rows met on the schematic bias (CI); extracted: 12.91 dB at ss_hot (pending)
   * - N3
     - the crossing goal's margin (2.20 against 2.5 dB) rests on 10 samples a point
     - medium
     - none yet: make seeds not run on this design
     - goal gain3_spread_x_db (CI); doc/seeds.md is the seventh build's
   * - N4
     - bias_gm_rs at ss_cold is 0.002 under its bar
     - medium
     - none: the row holds the schematic's nominal core, which meets it
     - row bias_gm_rs 0.4411 (CI)
   * - N5
     - gm1 leaves its constant-gm value by design; S11 and NF at the crossings unchecked
     - medium
     - none yet
     - scratch ac at 36 crossings: S11 -12.82 dB worst, least gain 15.32 dB; NF there not run
   * - N6
     - the branch's noise and supply ripple reach IREF
     - low
     - none
     - NF at ss_hot 6.03 against 5.95 dB (signoff sim); row pkg_ripple met (CI)
   * - L1
     - lna_core:drc:lna_core/LU.b: 7.2 x 8 um of the mirror's input pair beyond 20 um of a substrate tie
     - medium
     - the mirror's VSS tie runs the pair's whole length (design notes 52)
     - ``make rules-check`` (``layout/rules.py``, in ``make test``): clean
   * - L2
     - lna_ip:drc:lna_ip/TM2.bR: the VDD strap 3 um from the core's VDD spine over a 124 um run
     - low
     - the strap 5 um from the spine, 22 um wide (design notes 52)
     - ``make rules-check``: clean; rows ip_gain and ip_s11 on the extracted lna_ip met
   * - L3
     - lna_ip:drc:lna_ip/LU.b: the same part of the mirror as L1, placed in lna_ip
     - medium
     - as L1
     - ``make rules-check``: clean
   * - L4
     - lna_mirror:drc:lna_mirror/LU.b: the same part as L1, in the cell itself
     - medium
     - as L1
     - ``make rules-check``: clean; signoff's DRC, LVS and row mirror_ratio on lna_mirror met
