# The LNA's behavioural model

`lna.va` is a Verilog-A model of the whole amplifier, from the RFIN pin to OUT, for system simulation: compiled
by OpenVAF (`make model`, into `build/model/lna.osdi`, never committed) and loaded in ngspice with
`pre_osdi build/model/lna.osdi`. Its device type is `lna_model`, with three terminals (rfin, out, vss):

    N1 rfin out 0 lnam
    .model lnam lna_model gin=... (the card of a corner)

## Equations

    I(rfin) = Gin V + Cin dV/dt + iL,        Lin diL/dt + Rlin iL = V          (V = V(rfin, vss))
    y       = x - (a3/a1) x^3,  x = V clamped to +-xt, xt = sqrt(a1 / (3 a3))
    V(out)  = a0 (1 + s tz) / (1 + s/(wn qp) + s^2/wn^2) [y + en]
    S_en(f) = en0^2 + en2^2 (f/fnoise)^2 + en1^2 (fnoise/f)^2

- Input: the transistors' input admittance at the corner, a conductance and capacitance in parallel with a
  series R-L branch (Ls1 with the CG stage's frequency-dependent input), so a poor match shows in the model.
- Gain: V(out)/V(rfin) into the stated load (200 fF || 2 kohm). a0 is negative: the amplifier inverts. The
  pole pair (fn, qp) is on two internal nodes through ddt; the zero's time constant tz is signed, and the fit
  puts it in the right half-plane at every locked corner (tz -7.8 to -12.3 ps, a zero 13 to 21 GHz out): with the pole
  pair it holds the top-of-band roll-off and the excess phase of two stages together (0.18 dB and 1.6 degrees
  of worst error over 1-5 GHz at tt), which a left half-plane zero could not (1.1 dB and 3.3 degrees).
- Compression: a memoryless cubic on the pin voltage, taken relative to its own gain a1, so the small-signal
  gain is the AC fit's alone; beyond its turning point xt the output holds at (2/3) xt (slope zero there, so the
  model stays continuous). For two tones of amplitude A at the pin, IM3/fundamental = (3/4)(a3/a1) A^2.
- Noise: the amplifier's own noise referred to the pin, injected ahead of the gain (a 1 S node, so a noise
  current of S A^2/Hz is S V^2/Hz), white plus a part rising as f^2 and one falling as 1/f^2 (`white_noise` and
  `flicker_noise` with exponents -2 and 2). The model's input draws no noise current; its output noise for a
  50 ohm source equals the transistors' at the fitted frequencies.

Continuous time only: no transition, timer, cross, idtmod or absdelay.

## The fit (model/fit.py) and the model bench (benches/model.py)

At each corner the model bench runs the schematic transistors (every block from `ip/` under the corner's
header) through the ac and noise benches' circuit, fits Yin and Av over 1-5 GHz (least squares on complex Yin
and on log Av), the pin noise with non-negative least squares on its relative error, and a1, a3 from a
single-tone sweep at 4 GHz (-36 to -12 dBm available; the leading points within 1 dB of compression, at least
five), fitted as a1 A - (3/4) a3 A^3 + (5/8) a5 A^5 with a5 dropped: the fifth order takes the steepening towards
compression, so a3 is the small-signal cubic's (a cubic alone reads a tanh stage's intercept 0.63 dB high). The
fit fails, with a message and no card, when:

| fit | refused when |
|---|---|
| admittance | worst \|Zin(fit) - Zin\| over 1-5 GHz above 5 ohm |
| gain | worst error above 0.5 dB or 5 degrees over 1-5 GHz |
| noise | worst relative error of en^2 above 15 %; no output noise at some frequency |
| cubic | a1 <= 0 or a3 <= 0 (expansion); worst residual above 5 %; fewer than 5 points within 1 dB; the sweep's first point more than 0.3 dB from the AC gain at 4 GHz, or a1 more than 0.5 dB from it |
| any | a sweep that misses 1-5 GHz, a non-finite or missing value, a missing record |

It writes the card into its run folder (`model.lib`), runs the model's AC and .noise, the model's two-tone at
4.0 and 4.04 GHz from the 50 ohm source at -45 and -35 dBm per tone (IIP3 in available source power, the lower
of the two; the fundamental's and IM3's slopes between them must be 1 and 3, and the pin must stay under the
cubic's clamp: an amplifier at the -15 dBm row still reads its small-signal intercept there), and the transistors of
`$SIGNOFF_NETLIST` (the extracted core in sign-off) through the same AC and .noise. It prints `iip3_dbm` and
`gain_err_db` (the two locked rows), and beside them the model's and the transistors' gain at 3 GHz, worst S11
and NF over 1-5 GHz and NF at 3 GHz, the cubic's own intercept, the fit's residuals and I1, I2. To get the card
of a corner: `signoff sim signoff/lna.toml model --corner ss_hot --samples 0`, then
`build/signoff/lna.sim.model/spec/model/ss_hot/model.lib`.

`tests/test_model_va.py` compiles `lna.va` and holds its AC, .noise and DC transfer to the fit's own equations;
`tests/test_model_fit.py` and `tests/test_rfmeas_twotone.py` hold the fit and the intercept to known answers.

## How it compares (model bench in `.ci/run`'s `signoff run` at revision c2e0991, 2026-12-24: the sixth build, refitted at each corner from its schematic)

Model against the extracted core at each locked corner; the datasheet's generated tables carry the figures of
the run named there. The model is fitted from the schematic, which holds the ESD diodes' junctions at RFIN (the
fit's input admittance takes them in) but not the drawn lna_esd's 67.3 fF of metal, which only its extraction
carries.

- Gain at 3 GHz: the model is 0.64 to 0.91 dB above the extracted core (row model_gain, at most 1 dB; 0.57 to 0.81
  dB in the fifth build, whose M1 was drawn in six instances, not eight): the input's capacitance does not move
  V(OUT)/V(RFIN). Almost all of it is the drawn cells' parasitics, which the schematic the model is fitted from
  does not have (the fit's own worst gain error over its band is 0.08 to 0.29 dB): the margin follows the
  layout, not the fit.
- S11: within 1.66 dB of the extracted core's worst over 1-5 GHz (ss_cold: -16.05 against -14.39 dB; 0.88 to 1.36
  dB at the other corners), under the 2 dB at which a reason would be owed here; the model, without the pad's
  metal, reads the better match.
- NF: within 0.41 dB of the extracted core's worst over 1-5 GHz (ss_cold) and within 0.13 dB at 3 GHz, at every
  corner (under 0.5 dB).
- IIP3: the model gives -3.5 to -7.8 dBm; against the transistors' two-tone at -35 dBm per tone (`make twotone`
  at ce254b4, the sixth build, doc/twotone.md: -4.0 to -6.5 dBm) it reads 1.33 dB under at ss_hot_bcs, 0.87 dB
  under at ss_hot, and 0.14, 0.32 and 0.46 dB over at tt, ss_cold and ff_cold. The compression sweep runs 8 ns a
  point (about 16 periods after 4 ns, 32 steps a period), within which the bias filters (time constants near
  35 ns) do not settle, and the cubic is memoryless; the model errs on the pessimistic side at the hot corners,
  where the row's margin is least.

## What it does not hold

- The stated load only: its output is an ideal voltage source standing for the loaded gain into 200 fF ||
  2 kohm; another load needs its own fit (or the transistors).
- No supply, EN or bias: no power-up, no power-down, no supply rejection, no temperature dependence within a
  card (each corner has its own card).
- A memoryless cubic: no higher-order products beyond the clamp's, no AM-PM, no bias shift under large signals.
- Noise: no noise current at the input (the noise that an input-matched source sees is right; a source far from
  50 ohm would see another noise figure than the transistors give).
