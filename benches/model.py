"""The model bench: fits the Verilog-A model (model/lna.va) at the corner, runs it, and sets it beside the
transistors.

    python3 benches/model.py

A command bench (signoff), once for each corner, in $SIGNOFF_DIR:
1. Schematic transistors ($SIGNOFF_HEADER with the ip/ netlists of every block): one deck with .op, the AC of
   the ac bench (Zin, Av) and the .noise of the noise bench; one deck with the single-tone sweep at 4 GHz (the
   fundamental of V(rfin) and V(out) over the last whole periods of each power).
2. The fit (model/fit.py): input admittance, band-limited gain, pin noise, cubic. Its card goes in model.lib.
3. The model (build/model/lna.osdi, from `make model`): the same AC and .noise, and the two-tone at 4.0 and
   4.04 GHz from the 50 ohm source at two powers, 10 dB apart (intercept in available source power per tone,
   and the IM3 slope between them).
4. Extracted transistors ($SIGNOFF_NETLIST): the same AC and .noise.
Every deck has the benches' circuit: a 50 ohm source behind the outside 10 pF DC block, the stated load
(200 fF || 2 kohm) at OUT, EN tied to VDD through 1 kohm; in .noise the source and load resistors are noiseless,
as in the noise bench (the output noise is the amplifier's own).

Prints iip3_dbm (the model's, the lower of the two powers) and gain_err_db (|model - extracted| voltage gain at
3 GHz), then the figures set beside them: the gain at 3 GHz, worst S11 and NF over 1-5 GHz and NF at 3 GHz of
model and extracted transistors, the cubic's own intercept, the fit's residuals, I1 and I2. All on stdout as
`name = value`, messages on stderr. Exits 1, with no figure, when a simulation, a measurement or the fit fails.
"""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np                                       # noqa: E402

from model import fit                                    # noqa: E402
from rfmeas import band, twotone                         # noqa: E402
from rfmeas.ac import ac_figures, s11_from_zin           # noqa: E402
from rfmeas.bias import check_bias, read_bias             # noqa: E402
from rfmeas.errors import MeasurementError, SweepError   # noqa: E402
from rfmeas.noise import noise_figures                   # noqa: E402
from rfmeas.spicerun import command_main, simulate       # noqa: E402
from rfmeas.timedomain import dft, last_window           # noqa: E402
from rfmeas.wrdata import read, vector                   # noqa: E402
from twotone.slope import SlopeError, slope, slope_failures   # noqa: E402

CELLS = ("lna_bias", "lna_mirror", "lna_cg", "lna_cs", "lna_decap", "lna_esd")   # every block, as in the configuration
OSDI = ROOT / "build" / "model" / "lna.osdi"
AC_SWEEP = "lin 111 0.5e9 6e9"                 # the ac and noise benches' sweep
RS = 50.0
# Single-tone sweep at 4 GHz, available power per point (dBm): from the small-signal region to past 1 dB of
# compression at every corner; the fit keeps the leading points within 1 dB (model/fit.py).
CMP_PINS_DBM = (-36, -33, -30, -27, -24, -22, -20, -18, -16, -14, -12)
# 16 whole periods after 4 ns; 32 steps a period. 64 (4 ps) took twice the time: at 32, iip3 moved by 0.002 dB at
# tt and by 0.04 to 0.08 dB at the other locked corners (under 1 % of its margin to -15 dBm), and the sweep's
# smallest tone read 0.06 to 0.08 dB under the AC run (0.01 to 0.03 dB at 64), against the fit's 0.3 dB check.
CMP_TSTOP, CMP_PERIODS, CMP_TMAX = 8e-9, 16, 8e-12
F1, F2 = 4.0e9, 4.04e9
# The model's two-tone powers per tone: far enough under the -15 dBm row that an amplifier near it still reads
# its small-signal intercept (IM3 slope 3, no clamp), and IM3 still 70 dB over the run's numeric floor there.
TT_PINS_DBM = (-45.0, -35.0)
TT_SETTLE = 10e-9                              # before the record's whole beat periods
TT_TMAX = 2e-12                                # 31 steps a period at the upper IM3 product
# The model's runs are tiny: tight tolerances keep the solver's error (reltol of the fundamental) far below IM3
MODEL_OPTIONS = ".options reltol=1e-7 abstol=1e-15 vntol=1e-12\n"


def v_open(pin_dbm):
    """Open-circuit amplitude of the bench's 50 ohm source of pin_dbm available power."""
    return twotone.open_amplitude(pin_dbm, RS)


def circuit(dut, source):
    """The benches' circuit around DUT (an instance line with nodes rfin out en vdd 0)."""
    return f"""Vdd  vdd 0 {{vdd}}
Ren  vdd en 1k
{source}
Rs   src a 50 noisy=0
Cblk a rfin 10p
{dut}
Rl   out 0 2k noisy=0
Cl   out 0 200f
"""


def transistor_includes(header, cells):
    return "".join(f".include {p}\n" for p in (header, *cells, ROOT / "ip" / "lna.spice"))


TRANSISTOR_DUT = "Xdut rfin out en vdd 0 lna"
MODEL_DUT = "N1 rfin out 0 lnam"


def small_signal_deck(title, includes, dut, bias):
    """.op (bias currents when BIAS), the AC of the ac bench and the .noise of the noise bench. INCLUDES holds
    the header (with the corner's vdd) and the cells, or the model's card and vdd."""
    bias_lines = ("let i1 = i(l.xdut.xls1.lser)\nlet i2 = i(l.xdut.xld2.lser)\nwrdata bias.dat i1 i2\n"
                  if bias else "")
    return f"""* {title}: .op, AC and .noise
{includes}{circuit(dut, 'Vs   src 0 dc 0 ac 1')}.control
{osdi_line(dut)}set wr_singlescale
set wr_vecnames
op
{bias_lines}ac {AC_SWEEP}
let vin = v(rfin)
let iin = (v(src) - v(a))/50
let vout = v(out)
wrdata ac.dat vin iin vout
noise v(out) Vs {AC_SWEEP}
setplot noise1
let onoise = onoise_spectrum
let inoise = inoise_spectrum
wrdata noise.dat onoise inoise
.endc
.end
"""


def osdi_line(dut):
    return f"pre_osdi {OSDI}\n" if dut == MODEL_DUT else ""


def compression_deck(includes):
    points = "".join(f"alter @vs[sin] = [ 0 {v_open(p):.9g} {F1:g} ]\n"
                     f"tran {CMP_TMAX:g} {CMP_TSTOP:g} 0 {CMP_TMAX:g}\n"
                     f"wrdata cmp_{k} v(rfin) v(out)\n" for k, p in enumerate(CMP_PINS_DBM, 1))
    return f"""* single-tone sweep at {F1 / 1e9:g} GHz, schematic transistors
{includes}{circuit(TRANSISTOR_DUT, f'Vs   src 0 dc 0 sin(0 {v_open(CMP_PINS_DBM[0]):.9g} {F1:g})')}.save v(rfin) v(out) l.xdut.xls1.lser#branch l.xdut.xld2.lser#branch
.control
set wr_singlescale
set wr_vecnames
op
let i1 = i(l.xdut.xls1.lser)
let i2 = i(l.xdut.xld2.lser)
wrdata bias.dat i1 i2
{points}.endc
.end
"""


def twotone_deck(card, pin_dbm, tstop):
    v = v_open(pin_dbm)
    source = f"Vs1  src m 0 sin(0 {v:.9g} {F1:g})\nVs2  m 0 0 sin(0 {v:.9g} {F2:g})"
    return f"""* model two-tone at {F1 / 1e9:g} and {F2 / 1e9:g} GHz, {pin_dbm:g} dBm available per tone
{card}{circuit(MODEL_DUT, source)}.control
{osdi_line(MODEL_DUT)}set wr_singlescale
set wr_vecnames
tran {TT_TMAX:g} {tstop:g} 0 {TT_TMAX:g}
let vout = v(out)
let vin = v(rfin)
wrdata tt.dat vout vin
.endc
.end
"""


def sub(run, name):
    d = run / name
    d.mkdir(exist_ok=True)
    return d


def read_small_signal(d):
    """f, Zin, Av, V(out)/Vs and the output noise of one small-signal run folder."""
    a, n = read(d / "ac.dat"), read(d / "noise.dat")
    if len(a.scale) != len(n.scale) or np.any(np.abs(a.scale - n.scale) > 1e-6 * a.scale):
        raise SweepError(f"{d}: the AC and noise sweeps differ")
    vin, iin, vout = (vector(a, k, True) for k in ("vin", "iin", "vout"))
    return {"f": a.scale, "vin": vin, "iin": iin, "vout": vout, "onoise": vector(n, "onoise"),
            "inoise": vector(n, "inoise")}


def figures_of(ss):
    """S11, gain and NF figures of a small-signal record, by the ac and noise benches' own code."""
    out = ac_figures(ss["f"], ss["vin"], ss["iin"], ss["vout"])
    out.update(noise_figures(ss["f"], ss["inoise"]))
    return out


def read_bias_of(d):
    b = read_bias(d)
    check_bias(b["i1"], b["i2"])
    return b["i1"], b["i2"]


def tone_amplitudes(d):
    """Fundamental amplitudes of V(rfin) and V(out) at 4 GHz for each point of the sweep, in order."""
    a_in, a_out = [], []
    for k in range(1, len(CMP_PINS_DBM) + 1):
        t = read(d / f"cmp_{k}")
        if t.scale[-1] < CMP_TSTOP * (1 - 1e-9):
            raise SweepError(f"{d / f'cmp_{k}'}: the record ends at {t.scale[-1] * 1e9:.4g} ns, before "
                             f"{CMP_TSTOP * 1e9:g} ns")
        span, n = CMP_PERIODS / F1, CMP_PERIODS * 32
        tk, xi = last_window(t.scale, vector(t, "v(rfin)"), span, n)
        _, xo = last_window(t.scale, vector(t, "v(out)"), span, n)
        a_in.append(abs(dft(tk, xi, F1)))
        a_out.append(abs(dft(tk, xo, F1)))
    return np.array(a_in), np.array(a_out)


def fit_corner(ss, a_in, a_out):
    """Every parameter of the model from the schematic records."""
    f = ss["f"]
    p = fit.fit_admittance(f, ss["iin"] / ss["vin"])
    p.update(fit.fit_gain(f, ss["vout"] / ss["vin"]))
    p.update(fit.fit_noise(f, ss["onoise"], ss["vout"] / ss["vin"]))
    av_tone = abs(fit.gain(p, F1))
    p.update(fit.fit_cubic(a_in, a_out, av_tone))
    return p


def model_twotone(run, card, p):
    """The model's intercept (dBm per tone) at each power, and the IM3 and fundamental slopes."""
    beats = 1 / abs(F2 - F1)
    rows = []
    for pin in TT_PINS_DBM:
        d = sub(run, f"model_tt_{abs(pin):g}")
        simulate(d, "tt", twotone_deck(card, pin, TT_SETTLE + beats))
        t = read(d / "tt.dat")
        peak, xt = float(np.max(np.abs(vector(t, "vin")))), float(np.sqrt(p["a1"] / (3 * p["a3"])))
        if peak >= xt:
            raise MeasurementError(f"model two-tone at {pin:g} dBm: the pin reaches {peak * 1e3:.4g} mV, the cubic's "
                                   f"clamp is at {xt * 1e3:.4g} mV: not a small-signal intercept")
        fund, im3 = twotone.intermod(t.scale, vector(t, "vout"), F1, F2)
        rows.append((pin, 20 * np.log10(fund), 20 * np.log10(im3), twotone.iip3_of(pin, fund, im3)))
    (pa, fa, ia, _), (pb, fb, ib, _) = rows
    try:
        s = {"fund": slope(pa, fa, pb, fb), "im3": slope(pa, ia, pb, ib)}
    except SlopeError as e:
        raise MeasurementError(f"model two-tone: {e}") from e
    bad = slope_failures(s["fund"], s["im3"])
    if bad:
        raise MeasurementError(f"model two-tone between {pa:g} and {pb:g} dBm: {'; '.join(bad)}")
    return min(r[3] for r in rows), s


def measure(run, header, netlist, vdd):
    if not OSDI.is_file():
        raise MeasurementError(f"{OSDI} is missing: build the model first (make model)")
    schematic = [ROOT / "ip" / f"{c}.spice" for c in CELLS]
    sch = sub(run, "schematic")
    simulate(sch, "ss", small_signal_deck("schematic transistors", transistor_includes(header, schematic),
                                          TRANSISTOR_DUT, True))
    read_bias_of(sch)
    cmp_dir = sub(run, "compression")
    simulate(cmp_dir, "cmp", compression_deck(transistor_includes(header, schematic)))
    read_bias_of(cmp_dir)
    ss_sch = read_small_signal(sch)
    p = fit_corner(ss_sch, *tone_amplitudes(cmp_dir))
    # the model's decks: its card, and the corner's supply for the benches' EN pull-up (the model has no supply)
    card = fit.card(p, "lnam") + f".param vdd={vdd:g}\n" + MODEL_OPTIONS
    (run / "model.lib").write_text(f"* model/lna.va card fitted at corner {os.environ.get('SIGNOFF_CORNER', '?')}"
                                   f" from schematic transistors by benches/model.py\n{card}")

    mod = sub(run, "model")
    simulate(mod, "ss", small_signal_deck("the model", card, MODEL_DUT, False))
    ss_mod = read_small_signal(mod)
    iip3, slope = model_twotone(run, card, p)

    ext = sub(run, "transistors")
    simulate(ext, "ss", small_signal_deck("transistors of the netlist", transistor_includes(header, [netlist]),
                                          TRANSISTOR_DUT, True))
    i1, i2 = read_bias_of(ext)
    ss_ext = read_small_signal(ext)
    fm, fe = figures_of(ss_mod), figures_of(ss_ext)

    # the cubic's own intercept at the pin, in available power through the transistors' pin voltage at 4 GHz
    f = ss_sch["f"]
    vin_vs = np.interp(F1, f, np.abs(ss_sch["vin"]))
    cubic_iip3 = 10 * np.log10((twotone.iip3_amplitude(p["a1"], p["a3"]) / vin_vs) ** 2 / (8 * RS) / 1e-3)
    s11_ext_3g = band.at(f, band.db20(s11_from_zin(ss_ext["vin"] / ss_ext["iin"])), 3e9)
    return {"iip3_dbm": iip3,
            "gain_err_db": abs(fm["gain_3g_db"] - fe["gain_3g_db"]),
            "im3_slope": slope["im3"],
            "cubic_iip3_dbm": cubic_iip3,
            "gain_3g_model_db": fm["gain_3g_db"], "gain_3g_ext_db": fe["gain_3g_db"],
            "gain_3g_sch_db": figures_of(ss_sch)["gain_3g_db"],
            "s11_max_model_db": fm["s11_max_db"], "s11_max_ext_db": fe["s11_max_db"],
            "s11_3g_ext_db": s11_ext_3g,
            "nf_max_model_db": fm["nf_max_db"], "nf_max_ext_db": fe["nf_max_db"],
            "nf_3g_model_db": fm["nf_3g_db"], "nf_3g_ext_db": fe["nf_3g_db"],
            "fit_zin_err_ohm": p["zin_err_ohm"], "fit_gain_err_db": p["gain_err_db"],
            "fit_phase_err_deg": p["phase_err_deg"], "fit_noise_err_pct": 100 * p["noise_err"],
            "cubic_points": p["cubic_points"],
            "i1_ma": i1 * 1e3, "i2_ma": i2 * 1e3}


def main():
    return command_main("model", ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"),
                        lambda env: measure(Path(env["SIGNOFF_DIR"]), env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                            float(env["SIGNOFF_VDD"])))


if __name__ == "__main__":
    sys.exit(main())
