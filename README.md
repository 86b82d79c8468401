# kanwidelna: 1 to 5 GHz wideband LNA, IHP SG13G2

A wideband low-noise amplifier for a multi-band radio receiver, as hard IP in IHP SG13G2 (1.2 V `sg13_lv`
MOS, 1.08 to 1.32 V, -40 to 105 C). A common-gate input stage is matched to 50 ohm by 1/gm1 with the source
inductor Ls1; a cascode common-source second stage with a series R-L peaking load (RD2, LD2) restores gain at the
top of the band and drives the next stage on chip, 200 fF in parallel with 2 kohm. A constant-gm bias (beta
multiplier with a drain equalizer and a start-up branch) holds gm1, and so the match, over supply and
temperature; mirrors with an enable and a drain equalizer of their own distribute it. Ls1 and LD2 are lumped models (Q = 10 at 3 GHz) outside the
drawn core. The technique follows the 1-5 GHz common-gate and cascode UWB LNA with two inductors (0.18 um CMOS).

```
 VDD ──────────┬──────────────────────────┬───────────────┐
               RD1 (rppd)                 LD2 (off-core model)
               │                          PK
 RFIN ─┬─ M1 (CG) ── D1 ── CC ── G2 ── M2 ─ M3 (cascode) ── RD2 (rppd) ── OUT ──> 200 fF || 2 kohm
       │   G1: replica M1R via RB1       G2: cascode replica M2R/M3R via RB2     G3 = IBC node (MG3 + RG3)
      Ls1 (off-core model) to VSS         each bias node RF-grounded by a cap_cmim
 lna_bias (beta multiplier, drain equalizer, start-up, EN) ─ IREF ─> lna_mirror (equalizer, EN inverter) ─ IB1 IB2 IBC ENB
```

## Results

Schematic transistors (no layout yet), `signoff run signoff/lna.toml` on 2026-12-23, over the five locked
corners (tt; ss 1.08 V 105 C with high-R and with low-R passives; ss 1.08 V -40 C; ff 1.32 V -40 C), with 10
fixed-seed mismatch samples at each corner for the 3 GHz gain. No figure here comes from a layout or the model.

| row | limit | worst (corner) | typical (tt) | status |
|---|---|---|---|---|
| S11, 1-5 GHz | <= -9 dB | -15.4 dB (ff_cold) | -16.7 dB | met, schematic |
| voltage gain RFIN to OUT, 1-5 GHz | >= 14 dB | 15.6 dB (ss_hot) | 17.9 dB | met, schematic |
| noise figure, 1-5 GHz | <= 6.5 dB | 5.72 dB (ss_hot_bcs) | 4.66 dB | met, schematic |
| noise figure at 3 GHz (stretch) | <= 4.5 dB | | 4.27 dB | met, schematic |
| gain at 3 GHz, least over corners and mismatch | >= 14 dB | 18.3 dB (ss_hot) | 21.1 dB | met, schematic |
| gain at 3 GHz, spread over corners and mismatch | <= 2.5 dB | 4.54 dB | | **missed** (pending) |
| Rollett K, 0.1-20 GHz | > 1 | 117 (ss_hot_bcs) | 147 (mu 1.03) | met, schematic |
| bias settled after VDD reaches 1.08 V, ramps 1/10/100 us | <= 1 us | 0.33 us (ss_cold, 1 us ramp) | | met, schematic |
| supply power, 1.2 V, 27 C | <= 13 mW | | 8.59 mW | met, schematic |
| transient gain of a 3 GHz tone after power-up | >= 14 dB | 18.8 dB (ss_hot) | 20.9 dB | met, schematic |
| IIP3, 4.0/4.04 GHz tones, model | >= -15 dBm | | | not built (pending) |
| model against extracted transistors, gain at 3 GHz | <= 1 dB | | | not built (pending) |
| own: IP current with EN low | <= 1 uA | 0.054 uA (ss_hot_bcs) | 0.012 uA | met, schematic |
| own: IP current with EN low, ff 1.32 V 105 C | <= 1 uA | 0.92 uA | | met, schematic |
| own: start-up branch current once settled | <= 2 % of the bias core | 0.12 % | | met, schematic |
| own: I1, I2 after each EN rise, supply steady | within 2 % | 0.001 % | | met, schematic |
| own: IP current after each EN fall, supply steady | <= 1 uA | 0.054 uA | | met, schematic |

Everything not yet met or built is listed in `signoff/pending`, which CI prints.

## Set-up and use

On a fresh machine of this project's kind (ngspice 45, the IHP SG13G2 kit in `$PDK_ROOT`, and `signoff`):

    make typical    # the whole amplifier at typical (tt, 1.2 V, 27 C), every bench, its figures printed
    make test       # the tests: pytest (measurement code, error budget), then signoff run on each configuration

Both install the Python packages first (`requirements.txt`: numpy, scipy, scikit-rf, pytest) and stop with the
tool's name if ngspice, signoff or the kit is missing. `make budget` prints the error budget at every corner.
`.ci/run` runs `make test` and prints `signoff/pending`.

The project needs the machine's sign-off command, **`signoff`** (`signoff help`). It simulates the benches at the
locked corners with the kit's models and holds each figure to the specification. Its last line is the verdict:
only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all that fails is on the pending list; `SIGNOFF FAIL`
and `SIGNOFF ERROR` fail CI. While designing, `signoff sim signoff/lna.toml BENCH --corner tt --samples 0` runs
one bench at one corner.

The LNA has no clocked or synthesised logic (EN is a static CMOS input), so no OpenROAD flow, logic bench or
reset test applies.

## Files

| folder | holds |
|---|---|
| `ip/` | one block a file: `lna_bias`, `lna_mirror`, `lna_cg`, `lna_cs` (the listed cells), `lna_ind` (inductor model), `lna` (top, with Ls1, LD2 and wire loads) |
| `benches/` | plain ngspice decks: `ac`, `noise`, `sp`, `startup`, `power`, `tran`, `off`, `enable` |
| `rfmeas/` | measurement code (S-parameters, K and mu, noise figure, settling, tone gain, intercept), run as `python3 -m rfmeas BENCH` after each deck |
| `budget/` | the error budget: match, noise term by term, gain, headroom and Friis split at every corner (`python3 -m budget`) |
| `signoff/` | `lna.toml` (benches, own rows, planted fault), copies of the locked limits and corners, `pending` |
| `tests/` | pytest tests; `cases/` own inputs; `faults/` planted bugs (patches applied to a copy) |
| `docs/` | `design-notes.md` (each design failure with cause and fix), `review.md` (each review finding and what shows it) |
