# kanwidelna: 1 to 5 GHz wideband LNA, IHP SG13G2

A wideband low-noise amplifier for a multi-band radio receiver, as hard IP in IHP SG13G2 (1.2 V `sg13_lv`
MOS, 1.08 to 1.32 V, -40 to 105 C). A common-gate input stage is matched to 50 ohm by 1/gm1 with the source
inductor Ls1; a cascode common-source second stage with a series R-L peaking load (RD2, LD2) restores gain at the
top of the band and drives the next stage on chip, 200 fF in parallel with 2 kohm. A constant-gm bias (beta
multiplier with a drain equalizer and a start-up branch) holds gm1, and so the match, over supply and
temperature; mirrors with an enable and a drain equalizer of their own distribute it. Ls1 and LD2 are lumped models (Q = 10 at 3 GHz) outside the
drawn core. The technique follows the 1-5 GHz common-gate and cascode UWB LNA with two inductors (0.18 um CMOS).

```
 VDD ──────────┬──────────────────────────┬───────────────┬──────────────┐
               RD1 (rppd)                 LD2 (off-core model)           lna_decap (22 pF || 29 pF + 4.2 ohm)
               │                          PK                             │
 RFIN ─┬─ M1 (CG) ── D1 ── CC ── G2 ── M2 ─ M3 (cascode) ── RD2 (rppd) ── OUT ──> 200 fF || 2 kohm
       │   G1: replica M1R via RB1       G2: cascode replica M2R/M3R via RB2     G3 = IBC node (MG3 + RG3)
      Ls1 (off-core model) to VSS         each bias node RF-grounded by a cap_cmim
 lna_bias (beta multiplier K = 16, drain equalizer, start-up, EN) ─ IREF ─> lna_mirror (equalizer, EN inverter) ─ IB1 IB2 IBC ENB
```

## Results

Second build, schematic transistors, `signoff run signoff/lna.toml` on 2026-12-23 (RESULTS_RUN), over the five
locked corners (tt; ss 1.08 V 105 C with high-R and with low-R passives; ss 1.08 V -40 C; ff 1.32 V -40 C), with 10
fixed-seed mismatch samples at each corner for the 3 GHz gain. The three core cells are drawn and pass DRC, LVS and
their own block row extracted (`signoff/lna_cg.toml`, `lna_cs.toml`, `lna_mirror.toml`), but the whole amplifier
below is still simulated on the schematic: EXTRACTED_NOTE No figure here comes from the model.

| row | limit | worst (corner) | typical (tt) | status |
|---|---|---|---|---|
RESULTS_TABLE

Everything not yet met or built is listed in `signoff/pending`, which CI prints. The crossings of the ranges
(slow and cold, fast and hot, passives against transistors, at 1.08 and 1.32 V) are recorded in
`doc/crossings.md` (`make crossings`, outside CI); the error budget in `doc/budget.txt` (`make budget`).

## Set-up and use

On a fresh machine of this project's kind (ngspice 45, KLayout's Python module in `$PYTHON_EXE`, Magic and
Netgen, the IHP SG13G2 kit in `$PDK_ROOT`, and `signoff`):

    make typical    # the whole amplifier at typical (tt, 1.2 V, 27 C), every bench, its figures printed
    make test       # the tests: pytest, then the layout from source and signoff run on each configuration

Both install the Python packages first (`requirements.txt`: numpy, scipy, scikit-rf, pytest) and stop with the
tool's name if ngspice, signoff or the kit is missing. `.ci/run` runs `make test` and prints `signoff/pending`.
Other targets: `make budget` (the error budget at every corner, kept in `doc/budget.txt`), `make layout` (the drawn
cells into `build/gds/`), `make layout-png` (the layout pictures in `doc/`), `make crossings` (the short benches at
the crossings of the ranges, outside CI, recorded in `doc/crossings.md`).

The project needs the machine's sign-off command, **`signoff`** (`signoff help`). It simulates the benches at the
locked corners with the kit's models and holds each figure to the specification; for a drawn cell it also runs
DRC, LVS and extraction. Its last line is the verdict: only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
that all that fails is on the pending list; `SIGNOFF FAIL` and `SIGNOFF ERROR` fail CI. While designing,
`signoff sim signoff/lna.toml BENCH --corner tt --samples 0` runs one bench at one corner.

The LNA has no clocked or synthesised logic (EN is a static CMOS input), so no OpenROAD flow, logic bench or
reset test applies. `lna_bias` and `lna_decap` stay schematic (not drawn); `lna_cg`, `lna_cs` and `lna_mirror`
are drawn by `layout/draw.py`.

## Files

| folder | holds |
|---|---|
| `ip/` | one block a file: `lna_bias`, `lna_mirror`, `lna_cg`, `lna_cs`, `lna_decap` (the listed cells), `lna_ind` (inductor model), `lna` (top, with Ls1, LD2 and the inter-block wire loads) |
| `benches/` | plain ngspice decks: `ac`, `noise`, `sp`, `startup`, `power`, `tran`, `off`, `enable`, `pkg` (package inductance in VDD and VSS); `loopgain.py` (command bench: double-injection loop gain of the two drain equalizers, `lg_bias`, `lg_mirror`); block benches of the drawn cells `cg_rin`, `cs_gain`, `mirror_out` |
| `rfmeas/` | measurement code (S-parameters, K and mu, noise figure, settling, tone gain, intercept, package ripple, loop gain and margins), run as `python3 -m rfmeas BENCH` after each deck |
| `budget/` | the error budget: match, noise term by term, gain with S1/S2, the 3 GHz tally against 1.5 dB and the gain at both supply ends, headroom and Friis split at every corner (`python3 -m budget`; output in `doc/budget.txt`) |
| `layout/` | `draw.py` (klayout.db, IHP PCells: the three drawn cells and their placement), `plan.py` (its pure parts), `png.py` (the pictures) |
| `crossings/` | the runner of `make crossings` and its corners |
| `signoff/` | `lna.toml` (the whole amplifier: benches, own rows, planted fault), `lna_cg.toml`, `lna_cs.toml`, `lna_mirror.toml` (drawn cells, kind analog), copies of the locked limits and corners, `pending` |
| `tests/` | pytest tests; `cases/` own inputs; `faults/` planted bugs (patches applied to a copy) |
| `doc/` | `design-notes.md` (each design failure with cause and fix), `design_review.rst` (each review finding, its fix and what shows it), `budget.txt`, `crossings.md`, `gate-resistance.md`, layout pictures |
