# kanwidelna: 1 to 5 GHz wideband LNA, IHP SG13G2

A wideband low-noise amplifier for a multi-band radio receiver, as hard IP in IHP SG13G2 (1.2 V `sg13_lv`
MOS, 1.08 to 1.32 V, -40 to 105 C). A common-gate input stage is matched to 50 ohm by 1/gm1 with the source
inductor Ls1; a cascode common-source second stage with a series R-L peaking load (RD2, LD2) restores gain at the
top of the band and drives the next stage on chip, 200 fF in parallel with 2 kohm. A constant-gm bias (beta
multiplier with a drain equalizer and a start-up branch) holds gm1, and so the match, over supply and
temperature; a small branch takes a current out of its reference that grows with VDD, with temperature and at
low sheet resistance, which cancels the stages' own rise of gain with each; mirrors with an enable and a drain equalizer of their own distribute it. RFIN is the IP's own
bond pad, protected to both rails by the kit's 2 kV ESD diodes (`lna_esd`), whose capacitance sits inside the
match. Ls1 and LD2 are lumped models (Q = 10 at 3 GHz) outside the
drawn core. The technique follows the 1-5 GHz common-gate and cascode UWB LNA with two inductors (0.18 um CMOS).
The datasheet, for choosing and integrating the IP, is `doc/datasheet.rst` (ports, operating conditions, results
at each corner, curves, area and application notes) and gives each stage's governing equations once, with this
design's numbers (its design equations: Zin, the two stages' gain, F = 1 + gamma/alpha and the RD1 and second-stage
terms, from the error budget at tt); the behavioural model is `model/` (`model/README.md`).

```
 VDD ──────────┬──────────────────────────┬───────────────┬──────────────┐
               MHD (EN header PMOS)       │               │              │
               RD1 (rppd)                 LD2 (outside the drawn core)   lna_decap (22 pF || 29 pF + 4.2 ohm)
               │                          PK                             │
 RFIN ─┬─ M1 (CG) ── D1 ── CC ── G2 ── M2 ─ M3 (cascode) ── RD2 (rppd) ── OUT ──> 200 fF || 2 kohm
       │   M1 32 units; G1: replica M1R (8 units) via RB1   G2: cascode replica M2R/M3R (12) via RB2   G3 = IBC node (MG3 + RG3)
       ├─ lna_esd: the bond pad, DP (diodevdd_2kv) to VDD, DN (diodevss_2kv) to VSS
      Ls1 (outside the drawn core) to VSS     each bias node RF-grounded by a cap_cmim
 lna_bias (beta multiplier, MN1 16 units at half the RF units' density on a 4:1 PMOS pair, drain equalizer, start-up, IREF less IC(VDD, T, R), EN) ─ IREF ─> lna_mirror (equalizer, EN inverter) ─ IB1 (5 IREF) IB2 (12 IREF) IBC ENB
```

## Results

Every leaf is drawn, and so is the whole IP: `lna_core` (the five core leaves placed and wired, its own
configuration and row on Magic's extraction) and `lna_ip` (the deliverable: `lna_core` beside `lna_esd`, DRC,
LVS, its LEF abstract and two rows on its own extraction), with the inter-cell wire loads measured on `lna_core`
(`ip/lna_wires.spice`, checked by `make test`). `signoff/lna.toml` simulates every leaf from its extraction except
`lna_bias`, whose extraction slows the start-up at ss_hot so that the locked row function misses
(`signoff/pending`, bias-extracted; design notes 50, 51).

The table is `signoff run signoff/lna.toml` in `.ci/run` on a fresh clone with an empty HOME at revision 8ebd94a
(2026-12-25; 670 tests passed; SIGNOFF PASS on all nine configurations, planted faults included; 18 min 35 s on
this machine's 8 cores, 13.4 min of it this configuration's benches; earlier runs of the same benches took up to
33 min), over the five
locked corners (tt; ss 1.08 V 105 C with high-R and with low-R passives; ss 1.08 V -40 C;
ff 1.32 V -40 C), with 10 fixed-seed mismatch samples a corner for the locked 3 GHz gain rows, 40 a corner for
the own gain rows, the own crossing rows at 1.08, 1.2 and 1.32 V and -40, 27 and 105 C with each locked corner's
process and passives (10 samples each), and 10 samples for the power-down row at ff, 1.32 V, 105 C: every row and
goal met. "Extracted" means `lna_cg`, `lna_cs`, `lna_mirror` and `lna_decap`
from Magic's extraction (capacitance only; no gate resistance, see `doc/gate-resistance.md`) and `lna_esd` from
the project's own (the kit's KLayout deck for the devices, Magic for the metal), with `lna_bias` from its schematic
(signoff's own table calls such a mix "schematic"). The two model rows come from the Verilog-A model fitted at
each corner from the schematic (`model/`). The block rows are the same `.ci/run`'s
`signoff run` of each cell's own configuration. The datasheet,
`doc/datasheet.rst`, has every row at every corner, and the power-down figures at the pin.

| row | limit | worst (corner) | typical (tt) | status |
|---|---|---|---|---|
| S11, 1-5 GHz, at the pad | <= -9 dB | -12.92 dB (ss_hot_bcs) | -13.64 dB | met, extracted |
| voltage gain RFIN to OUT, 1-5 GHz | >= 14 dB | 15.33 dB (ss_cold) | 16.98 dB | met, extracted |
| noise figure, 1-5 GHz | <= 6.5 dB | 6.03 dB (ss_hot) | 5.14 dB | met, extracted |
| noise figure at 3 GHz (stretch) | <= 4.5 dB | | 4.62 dB | missed (stretch), extracted; drawn gates about 0.11 dB more (by hand) |
| gain at 3 GHz, least over corners and mismatch | >= 14 dB | 18.16 dB (ss_cold) | | met, extracted |
| gain at 3 GHz, spread over corners and mismatch | <= 2.5 dB | 1.54 dB (18.16 to 19.70 dB) | | met, extracted |
| Rollett K, 0.1-20 GHz | > 1 | 91.8 (ff_cold) | 101 | met, extracted |
| bias settled (I1 and I2 within 2 % of their static values at the supply) after VDD reaches 1.08 V, ramps 1/10/100 us | <= 1 us | 0.43 us (ss_hot) | 0.22 us | met, extracted |
| supply power, 1.2 V, 27 C | <= 13 mW | | 10.24 mW | met, extracted |
| transient gain of a 3 GHz tone after power-up | >= 14 dB | 18.12 dB (ss_hot) | 19.27 dB | met, extracted |
| IIP3, 4.0/4.04 GHz tones, model | >= -15 dBm | -7.17 dBm (ss_hot_bcs) | -4.21 dBm | met, model |
| model against extracted transistors, gain at 3 GHz | <= 1 dB | 0.90 dB (ss_cold) | 0.79 dB | met, model against extracted |
| own: least in-band gain, every one of 40 mismatch samples a corner | >= 14 dB | 14.87 dB (ss_cold) | | met, extracted |
| own: 3 GHz gain spread over corners and 40 samples a corner | <= 2.5 dB | 1.76 dB (17.94 to 19.70 dB) | | met, extracted |
| own: 3 GHz gain at 1.08, 1.2 and 1.32 V and -40, 27 and 105 C, each locked corner's process and passives, 10 samples each: least | >= 14 dB | 18.14 dB (ss, high-R, 1.32 V, -40 C) | | met, extracted |
| own: 3 GHz gain spread over those crossings, the locked corners' rows and the 40-sample rows | <= 2.5 dB | 2.20 dB (17.94 to 20.14 dB; high at ff, low-R, 1.2 V, 27 C) | | met, extracted |
| own: IP current with EN low (the stated load's DC current taken out) | <= 1 uA | 0.10 uA (ss_hot) | 0.015 uA | met, extracted |
| own: the same at ff, 1.32 V, 105 C, 10 mismatch samples | <= 1 uA | 0.859 uA (0.849 to 0.859) | | met, extracted |
| own: start-up branch current once settled | <= 2 % of the bias core | 0.27 % (ff_cold) | 0.15 % | met, extracted |
| own: bias settled after supply ramps of 2, 3 and 5.5 us | <= 1 us | 0.55 us (ff_cold) | 0.31 us | met, extracted |
| own: I1, I2 after each EN rise, supply steady | within 2 % | 0.00006 % | | met, extracted |
| own: IP current after each EN fall, supply steady | <= 1 uA | 0.10 uA (ss_hot_bcs) | 0.013 uA | met, extracted |
| own: I1, I2 within 2 % after each EN rise, supply steady | <= 1 us | 0.89 us (ss_cold) | 0.53 us | met, extracted |
| own: K with 0.5 or 2 nH in VDD and in VSS (package) | > 1 | 2.26 (ff_cold) | | met, extracted |
| own: gain ripple against the ideal supply, package, 1-5 GHz | <= 0.5 dB | 0.18 dB (ff_cold) | | met, extracted |
| own: bias equalizer loop, phase / gain margin | >= 45 deg / 10 dB | 88.9 deg / 21.1 dB (ff_cold) | 97.5 deg | met, extracted |
| own: mirror equalizer loop, phase / gain margin | >= 45 deg / 10 dB | 53.5 deg (ff_cold) / 31.0 dB (ss_hot_bcs) | 56.1 deg | met, extracted |
| own: ESD diodes' clamp at 1 mA beyond the rail, powered and not | 0.5 to 1.0 V | 0.74 V (ss_hot), 0.94 V (ss_cold) | 0.84 to 0.86 V | met, extracted |
| own: largest MOS terminal voltage, +5 dBm tone at RFIN, powered and not | <= 1.65 V | 1.42 V (ss_cold) | 1.28 V | met, extracted |
| lna_cg block: Re Zin at 3 GHz | 40 to 60 ohm | 44.0 ohm (ff_cold) | 45.2 ohm | met, extracted (lna_cg.toml) |
| lna_cs block: gain at 3 GHz into the load | >= 6.5 dB | 9.20 dB (ss_hot) | 9.96 dB | met, extracted (lna_cs.toml) |
| lna_mirror block: IB1, IB2 against 5 and 12 IREF, each into its real replica | <= 5 % | 1.31 % (tt) | 1.31 % | met, extracted (lna_mirror.toml) |
| lna_esd block: capacitance at RFIN at 5 GHz | 105 to 140 fF | 118.5 to 125.8 fF | 122.0 fF | met, extracted (lna_esd.toml) |
| lna_bias block: gm RS of an MN1 unit fed from IREF | 0.396 to 0.443 | 0.403 (ff_cold), 0.441 (ss_cold) | 0.422 | met, extracted (lna_bias.toml) |
| lna_core: least in-band gain on its own extraction, Ls1, LD2 and the extracted lna_esd around it | >= 14 dB | 15.33 dB (ss_cold) | | met, extracted (lna_core.toml) |
| lna_ip, the whole IP: least in-band gain, Ls1 and LD2 around it | >= 14 dB | 15.33 dB (ss_cold) | 16.98 dB | met, extracted (lna_ip.toml: DRC, LVS, LEF) |
| lna_ip: S11 at the pad | <= -9 dB | -12.85 dB (ss_hot_bcs) | -13.55 dB | met, extracted (lna_ip.toml) |

Power-down at the pin (off bench, same run): with EN low the VDD pin still carries the stated load's DC path
through RD2 and LD2, 512 to 631 uA, and OUT rests at 1.02 to 1.26 V (near VDD); the datasheet's power-down table
gives both at each corner and what the next stage must do (design notes 42).

The bias's reference leaves the constant-gm current by design: a branch takes IC = (VDD - 2 VGS)/RC out of it,
from two weakly inverted diodes under an rhigh and an rppd resistor in series, so that IREF falls about 5 % with
the supply, rises less with temperature and is lower at low sheet resistance; each cancels a rise of the stages'
own gain (design notes 51). Without it the 3 GHz gain spread 3.09 dB at the crossings of supply and temperature.
The kit's corners move the rhigh sheet with rppd's; with the two crossed, the crossings span 2.59 dB with no
mismatch (scratch .op/ac, design review N1): open, in `signoff/pending` (rhigh-vs-rppd).
The 3 GHz gain's mismatch sigma over this run's 40 samples is 0.169, 0.131, 0.107, 0.207 and 0.199 dB at tt,
ss_hot, ss_hot_bcs, ss_cold and ff_cold. The input's pad and ESD diodes sit inside every figure above; its
absolute maximum is +5 dBm available from 50 ohm (design notes 29, 30; the datasheet has the protection).

Records outside CI on this design: `make sigma` at e35131c (`doc/sigma.md`: the 3 GHz gain's sigma over every
device 0.183, 0.228 and 0.216 dB at tt, ss_cold and ff_cold; 0.228 dB is over the 0.22 dB target, pending
gain-sigma) and `make budget-record` at a161e9c (`doc/budget.txt`). `doc/seeds.md` and `doc/crossings.md` are the
seventh build's, before the compensation change (revisions named in them); `make seeds` now also runs the crossing
rows in each draw (the ac bench at 50 points a corner), about 9 minutes a draw on 8 cores, and was not run on
this design.

Everything not yet met or built is listed in `signoff/pending`, which CI prints. The crossings of the ranges
(slow and cold, fast and hot, passives against transistors, at 1.08 and 1.32 V) are recorded in
`doc/crossings.md` (`make crossings`, outside CI); the error budget in `doc/budget.txt` (`make budget`).

## Set-up and use

On a fresh machine of this project's kind (ngspice 45, OpenVAF, KLayout's Python module in `$PYTHON_EXE`, Magic
and Netgen, the IHP SG13G2 kit in `$PDK_ROOT`, and `signoff`):

    make typical    # the whole amplifier at typical (tt, 1.2 V, 27 C), every bench, its figures printed
    make test       # the tests: pytest, the layout from source, its wire-load and rule checks, signoff run on each configuration

Both install the Python packages first (`requirements.txt`: numpy, scipy, scikit-rf, pytest, matplotlib, pillow)
and stop with the tool's name if ngspice, OpenVAF, signoff, xschem or the kit is missing; both build the model
(`make model`) and the drawn cells from source. `.ci/run` runs `make test` and prints `signoff/pending`.
Other targets: `make budget` (the error budget at every corner, kept in `doc/budget.txt`; it reads `make sigma`'s `doc/sigma.csv`, or `SIGMA_CSV=FILE`, and fails without it), `make layout` (the drawn
cells into `build/gds/`, lna_core and the deliverable lna_ip among them, lna_esd's and lna_ip's extracted netlists into `build/extracted/` and lna_ip's LEF abstract into `build/lef/`), `make layout-png` (the layout pictures in `doc/`, and lna_ip's pin map, `make pinmap`), `make crossings` (the short benches at
the crossings of the ranges, outside CI, recorded in `doc/crossings.md`), `make plots` (the datasheet's curves,
S11, gain, NF and K at the five corners and the bias start-up, from fresh runs on the extracted core, and the
model's two-tone spectrum at tt, from the model bench, in `doc/plots/` with a generated README; outside CI) and `make touchstone` (the IP's own S-parameters at each corner,
the bench's DC blocks and load de-embedded, with the noise parameters NFmin, Gamma_opt and Rn from 0.5 to 6 GHz in
the noise block, in `build/touchstone/lna_<corner>.s2p`; outside CI, not committed; their curve in
`doc/plots/noise_params.png`, committed),
`make sigma` (the 3 GHz gain's mismatch sigma per device group, mismatch on one group at a time, 40 samples at
tt, ss_cold and ff_cold, extracted core; outside CI, about 20 minutes, recorded in `doc/sigma.md` and
`doc/sigma.csv`, which the error budget reads), `make seeds` (the ac bench for mismatch draws 1 to 8, five corners,
10 samples each; outside CI, recorded in `doc/seeds.md`), `make twotone` (the transistors' two-tone at 4.0 and 4.04 GHz at tt and the four extreme corners, two powers each,
with the model's IIP3 beside it; outside CI, recorded in `doc/twotone.md`), `make bondwire` (S11 and NF at the
package pin with 0.5, 1 and 1.5 nH of bond wire, five corners; outside CI, recorded in `doc/bondwire.md` with a
curve), `make p1db` (the input 1 dB compression point at 4 GHz, five corners; outside CI, about 20 minutes,
recorded in `doc/p1db.md`), `make model` (the Verilog-A model into
`build/model/lna.osdi`) and `make datasheet-table` (the datasheet's per-corner tables, `doc/datasheet_results.rst`,
from the last `signoff run signoff/lna.toml` in the tree).

The project needs the machine's sign-off command, **`signoff`** (`signoff help`). It simulates the benches at the
locked corners with the kit's models and holds each figure to the specification; for a drawn cell it also runs
DRC, LVS and extraction. Its last line is the verdict: only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
that all that fails is on the pending list; `SIGNOFF FAIL` and `SIGNOFF ERROR` fail CI. While designing,
`signoff sim signoff/lna.toml BENCH --corner tt --samples 0` runs one bench at one corner.

Two of the kit's layout rules are checked a second time, as the kit's rule table words them, by `make rules-check`
(`layout/rules.py`, part of `make test`) on every drawn cell: LU.b (every part of N+Activ in PWell within 20 um of
a substrate tie) and TM2.bR (5 um beside a TopMetal2 line over 5 um wide on a run over 50 um, a gap within one
merged polygon included). The kit's KLayout deck, which signoff's DRC runs, checks both more loosely: LU.b only
flags an N+Activ polygon that no tie comes within 20 um of, and TM2.bR does not measure between two arms of one
polygon. Each finding is printed as `CELL:drc:CELL/RULE` and fails the target.

The LNA has no clocked or synthesised logic (EN is a static CMOS input), so no OpenROAD flow, logic bench or
reset test applies. `lna_cg`, `lna_cs`, `lna_mirror` and `lna_esd` are drawn by `layout/draw.py`, `lna_bias`
(seventh build) by `layout/draw_bias.py` and `lna_decap` by `layout/draw_decap.py`, which import its helpers;
`signoff/lna.toml` simulates their extraction. `layout/draw_core.py` places and wires the five core leaves as
`lna_core`, and `layout/draw_ip.py` draws the deliverable `lna_ip`: `lna_core` beside `lna_esd`, the pad's link,
the supply straps and every port labelled at the cell's edge (its LEF abstract by `layout/lef.py`, its pin map by
`layout/pinmap.py`). signoff's own flow does not extract the kit's ESD devices, so
`lna_esd`'s extracted netlist is the project's own (`layout/extract_esd.py`, run by `make layout`: the devices
from the kit's KLayout LVS deck, the metal's capacitance from Magic), named as `extracted` in its configuration,
and so is `lna_ip`'s (`layout/extract_ip.py`: `lna_core` as signoff extracts it, `lna_esd`'s, and what
`lna_ip`'s own drawing adds, Magic's `lna_ip` less its two cells).

## The views in one command

    make views                # the deliverable lna_ip's views, into build/views/ (not committed)
    make views CELL=lna_esd   # the same for another drawn cell

What an integrator takes away, each text file opening with comment lines that name what made it, its corner where
it has one, its netlist and the git revision, and a generated `build/views/README.md` listing every file with its
size and checksum:

| file | what it is | made by |
|---|---|---|
| `CELL.gds` | the layout | `layout/draw.py` (`make layout`), copied |
| `CELL.lef` | the abstract: CLASS BLOCK, SIZE from the boundary, each labelled pin on its metal with its DIRECTION and USE, OBS over all other metal | `layout/lef.py` |
| `CELL.spice` | the netlist: CELL's subcircuit at the top with every subcircuit it uses, then the application top `lna` (with the off-core Ls1 and LD2) | `views/netlist.py`, from `ip/*.spice` |
| `CELL.sym` | the xschem symbol (`xschem/lna_ip.sym`: pins rfin, out, pk, en, vdd, vss; it `.include`s `lna_ip.spice` from beside it) | hand-written, copied |
| `lna.va`, `lna_<corner>.lib` | the Verilog-A model and its card at each of the five locked corners | `model/lna.va`; the model bench's fit, one `signoff sim signoff/lna.toml model --corner C --samples 0` call a corner |
| `lna_<corner>.s2p`, `lna_noise_params.png` | S-parameters of `lna` with the Touchstone noise block at each locked corner, and the noise parameters' curve | `python3 -m plots.touchstone` |

Every input is checked before any simulation: a missing GDS or subcircuit stops `make views` at once, naming it.
The runs go to `build/views-runs/`; the whole took 17 min (1017 s, two cores, at 3e857b9), almost all of it the model cards' and the
Touchstone files' runs. The LEF writer also serves `signoff/lna_ip.toml`, `lna_cg.toml`, `lna_cs.toml`,
`lna_mirror.toml` and `lna_esd.toml`, whose `lef` check reads `build/lef/CELL.lef` (`make lef`, run by
`make layout`).

## Files

| folder | holds |
|---|---|
| `ip/` | one block a file: `lna_bias`, `lna_mirror`, `lna_cg`, `lna_cs`, `lna_decap`, `lna_esd` (the listed cells), `lna_ind` (inductor model), `lna` (top, with Ls1, LD2 and the inter-block wire loads), `lna_wires` (those wire loads, generated by `make wireloads` from lna_core's extraction), `lna_core` (the drawn core's schematic: the five core leaves), `lna_ip` (the deliverable: `lna_core` and `lna_esd`) |
| `benches/` | plain ngspice decks: `ac`, `noise`, `sp`, `startup`, `power`, `tran`, `off`, `enable`, `pkg` (package inductance in VDD and VSS), `esd_dc` (the input's clamps, without Ls1, powered and not), `twotone` (for `make twotone`); `esd_tone.py` (command bench: a large tone at RFIN, powered and not, every MOS's largest terminal voltage); `loopgain.py` (command bench: double-injection loop gain of the two drain equalizers, `lg_bias`, `lg_mirror`); `model.py` (command bench `model`: fits, runs and compares the Verilog-A model); block benches of the drawn cells `cg_rin`, `cs_gain`, `mirror_out`, `esd_cap`, `bias_gm`, `decap_z`, `core_ac` (the ac bench on lna_core's extraction), `ip_ac` (the same on lna_ip's, with Ls1 and LD2 only); `extra.toml` with `ac_bond`, `noise_bond`, `p1db` and `noiseparams` (`noiseparams.py`, command bench: the noise bench with its source stepped, for `make touchstone`) (records outside CI, no row) |
| `model/` | `lna.va` (the Verilog-A model), `fit.py` (its fit from the schematic's runs), `README.md` (its equations, fit, agreement and limits) |
| `rfmeas/` | measurement code (S-parameters, K and mu, noise figure, settling, tone gain, intercept, compression, package ripple, loop gain and margins, the ESD clamps and large-tone voltages, noise parameters by Lane's fit), run as `python3 -m rfmeas BENCH` after each deck |
| `budget/` | the error budget: match, noise term by term, gain with S1/S2, headroom with each device's 3 sigma window and Friis split at every corner, the 3 GHz gain's mismatch sigma per device group beside `make sigma`'s measured one (`doc/sigma.csv`), the 3 GHz tally (corner spread plus 3 sigma at each extreme) against 2.5 dB, the power-down current per device at ff, 1.32 V, 105 C with its spread over 10 samples (`python3 -m budget`; output in `doc/budget.txt`) |
| `layout/` | `draw.py` (klayout.db, IHP PCells: the four drawn cells and the core's placement), `draw_bias.py` (lna_bias, with draw.py's helpers), `draw_decap.py` (lna_decap), `draw_core.py` (lna_core: the five core leaves placed and wired), `draw_ip.py` (lna_ip: lna_core beside lna_esd), `plan.py` and `netplan.py` (their pure parts), `wireloads.py` (the inter-block wire loads measured on lna_core, `make wireloads`), `extract_esd.py` (lna_esd's extracted netlist), `extract_ip.py` (lna_ip's), `lef.py` (LEF abstracts), `pinmap.py` (lna_ip's pin map for the datasheet), `png.py` (the pictures) |
| `views/` | `make views` (`python3 -m views`: the integrator's folder), `netlist.py` (ip/ as one netlist), `xschem.py` (reads a symbol's pins) |
| `xschem/` | `lna_ip.sym`, the IP's xschem symbol (type subcircuit) |
| `sigma/` | `make sigma` (`python3 -m sigma`): signoff's ac deck with mismatch on one device group at a time |
| `seeds/` | `make seeds` (`run.sh`: a loop of `signoff sim --seed` calls, output recorded as printed) |
| `crossings/` | `make crossings`: `corners.toml` (the crossings, as a configuration that includes `signoff/lna.toml`) and `run.sh` (a loop of `signoff sim` calls, output recorded as printed) |
| `twotone/` | the runner of `make twotone` (transistor two-tone, slopes, the model beside it) |
| `plots/` | `make plots` (`python3 -m plots`: the runs each panel needs, one panel a function in `panels.py`), `make touchstone` (`python3 -m plots.touchstone`, the de-embedding and the noise block) and `make datasheet-table` (`python3 -m plots.datasheet`), `make bondwire` (`python3 -m plots.bondwire`) |
| `signoff/` | `lna.toml` (the whole amplifier: benches, own rows, planted faults), `lna_cg.toml`, `lna_cs.toml`, `lna_mirror.toml`, `lna_esd.toml`, `lna_bias.toml`, `lna_decap.toml` (drawn cells, kind analog), `lna_core.toml` (the five core leaves placed and wired, kind analog), `lna_ip.toml` (the deliverable, kind analog), copies of the locked limits and corners, `pending` |
| `tests/` | pytest tests; `cases/` own inputs; `faults/` planted bugs (patches applied to a copy) |
| `doc/` | `datasheet.rst` (with its generated `datasheet_results.rst`), `twotone.md`, `design-notes.md` (each design failure with cause and fix), `design_review.rst` (each review finding, its fix and what shows it), `plan-mismatch.md` and `plan-sixth.md` (the
fifth and sixth builds' plan changes, as reviewed), `budget.txt`, `sigma.md` and `sigma.csv`, `seeds.md` and `seeds_before.md`, `crossings.md`, `bondwire.md`, `p1db.md`, `gate-resistance.md`, layout pictures, `pinmap_lna_ip.rst` (generated), `plots/` (the datasheet's curves, generated) |
