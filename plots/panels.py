"""The datasheet's panels: what each needs simulated, how its data are read, and how it is drawn.

A panel is a Panel entry in PANELS: its PNG's name, one line for doc/plots/README.md, the runs it needs (Need:
a bench at every locked corner or at named ones, with --at sweeps), load(runs, ctx) that reads and checks the
data files (rfmeas's reader and formulas; every figure that signoff printed for the run is recomputed and must
agree), and draw(data, ctx) that returns a matplotlib Figure. To add a panel, write its load and draw and
append one Panel; python3 -m plots runs what its Need lists (benches at the same corner and --at share a call).
"""
import importlib.util
import io
from dataclasses import dataclass
from pathlib import Path

import matplotlib
import numpy as np
from PIL import Image

matplotlib.use("Agg")
from matplotlib.figure import Figure  # noqa: E402 (after the backend is chosen)

from rfmeas import ac, band, noise, sparam, startup, twotone
from rfmeas.bias import read_bias
from rfmeas.errors import SweepError
from rfmeas.timedomain import dft, last_window
from rfmeas.wrdata import read, vector
from twotone.slope import slope as db_slope

from .runs import RunError, agree, find

ROOT = Path(__file__).resolve().parents[1]

ALL = "all"                     # a Need at every locked corner
WIDTH_IN, HEIGHT_IN, DPI = 8.0, 5.0, 100   # 800 x 500 px
COLOURS = ("#1f77b4", "#d62728", "#ff7f0e", "#2ca02c", "#9467bd", "#8c564b", "#17becf")
LIMIT_STYLE = dict(color="black", linestyle="--", linewidth=1.2)


@dataclass(frozen=True)
class Need:
    bench: str
    corners: object = ALL       # ALL, or a tuple of corner names
    at: tuple = ()              # (("tramp", ("1e-6", "1e-5")),)


@dataclass(frozen=True)
class Panel:
    file: str
    line: str
    needs: tuple
    load: object
    draw: object


@dataclass
class Context:
    """What every panel may use: the locked corners, the project's rows (limits) and the footer's words."""
    corners: list               # plots.config.Corner, in signoff/corners.toml's order
    limit: object               # limit(row name) -> plots.config.Row
    footer: str                 # the netlists simulated and the run (revision, date)
    run_words: str = ""         # the run alone, for a panel that shows the model rather than the netlists


# --- shared helpers -----------------------------------------------------------------------------------------
def bias_agrees(run):
    """The stage currents signoff printed (i1_ma, i2_ma) against the run's bias.dat."""
    b = read_bias(run.folder)
    agree(run, {"i1_ma": b["i1"] * 1e3, "i2_ma": b["i2"] * 1e3}, ("i1_ma", "i2_ma"))


def label(c):
    process = "" if c.process == c.name else f"{c.process}, "
    passives = "" if c.res == "typ" else f", R {c.res}"
    return f"{c.name}: {process}{c.vdd:g} V, {c.temp:g} C{passives}"


def save(fig, path):
    """The figure as a PNG of at most 64 colours (a third of the bytes of Agg's RGBA, same look)."""
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=DPI)
    buf.seek(0)
    with Image.open(buf) as im:
        im.convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT, dither=Image.Dither.NONE) \
            .save(path, format="PNG", optimize=True)


def figure(title, ctx, footer=None):
    fig = Figure(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    fig.suptitle(title, fontsize=11)
    fig.text(0.5, 0.012, ctx.footer if footer is None else footer, ha="center", va="bottom", fontsize=7,
             color="#444444")
    return fig


def corner_axes(fig, xlabel, ylabel):
    ax = fig.add_axes((0.09, 0.13, 0.88, 0.77))
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.grid(True, which="both", color="#dddddd", linewidth=0.6)
    return ax


def band_mark(ax):
    ax.axvspan(ac.F_LO / 1e9, ac.F_HI / 1e9, color="#f2f2f2", zorder=0, label="1-5 GHz band")


def limit_line(ax, row, text):
    value = row.max if row.max is not None else row.min
    ax.axhline(value, **LIMIT_STYLE, label=f"{text} {value:g}{(' ' + row.unit) if row.unit else ''}")


def curves(ax, data, ctx):
    for c, colour in zip(ctx.corners, COLOURS):
        f, y = data[c.name]
        ax.plot(f / 1e9, y, color=colour, linewidth=1.4, label=label(c))


# --- match and gain (ac bench) --------------------------------------------------------------------------------
def ac_curves(runs, ctx):
    """{corner: (f, S11 dB, gain dB)} from each corner's ac.dat."""
    out = {}
    for c in ctx.corners:
        run = find(runs, "ac", c.name)
        t = read(run.folder / "ac.dat")
        vin, iin, vout = (vector(t, n, True) for n in ("vin", "iin", "vout"))
        agree(run, ac.ac_figures(t.scale, vin, iin, vout), ("s11_max_db", "gain_min_db", "gain_3g_db"))
        bias_agrees(run)
        out[c.name] = (t.scale, band.db20(ac.s11_from_zin(vin / iin)), band.db20(vout / vin))
    return out


def load_s11(runs, ctx):
    return {k: (f, s11) for k, (f, s11, _) in ac_curves(runs, ctx).items()}


def load_gain(runs, ctx):
    return {k: (f, g) for k, (f, _, g) in ac_curves(runs, ctx).items()}


def draw_s11(data, ctx):
    fig = figure("S11 at RFIN, 50 ohm source, 200 fF || 2 kohm at OUT", ctx)
    ax = corner_axes(fig, "frequency (GHz)", "S11 (dB)")
    band_mark(ax)
    curves(ax, data, ctx)
    limit_line(ax, ctx.limit("s11"), "limit")
    ax.set_xlim(0.5, 6)
    ax.set_ylim(top=-5)
    ax.legend(loc="lower right", fontsize=8)
    return fig


def draw_gain(data, ctx):
    fig = figure("Voltage gain, RFIN pin to OUT, into 200 fF || 2 kohm", ctx)
    ax = corner_axes(fig, "frequency (GHz)", "gain (dB)")
    band_mark(ax)
    curves(ax, data, ctx)
    limit_line(ax, ctx.limit("gain"), "limit")
    ax.set_xlim(0.5, 6)
    ax.set_ylim(bottom=min(ax.get_ylim()[0], ctx.limit("gain").min) - 3)
    ax.legend(loc="lower left", fontsize=8, ncol=2)
    return fig


# --- noise figure (noise bench) -------------------------------------------------------------------------------
def load_nf(runs, ctx):
    out = {}
    for c in ctx.corners:
        run = find(runs, "noise", c.name)
        t = read(run.folder / "noise.dat")
        vector(t, "onoise")
        inoise = vector(t, "inoise")
        agree(run, noise.noise_figures(t.scale, inoise), ("nf_max_db", "nf_3g_db"))
        bias_agrees(run)
        out[c.name] = (t.scale, 10 * np.log10(noise.noise_factor(inoise)))
    return out


def draw_nf(data, ctx):
    fig = figure("Noise figure from .noise, source at 290 K, load noiseless", ctx)
    ax = corner_axes(fig, "frequency (GHz)", "NF (dB)")
    band_mark(ax)
    curves(ax, data, ctx)
    limit_line(ax, ctx.limit("nf"), "limit")
    ax.set_xlim(0.5, 6)
    ax.legend(loc="upper center", fontsize=8, ncol=2)
    return fig


# --- stability (sp bench) -------------------------------------------------------------------------------------
def load_k(runs, ctx):
    out = {}
    for c in ctx.corners:
        run = find(runs, "sp", c.name)
        t = read(run.folder / "sp.dat")
        s = sparam.s_matrix(*(vector(t, n, True) for n in ("s11", "s21", "s12", "s22")))
        agree(run, sparam.stability_figures(t.scale, s), ("k_min", "mu_min"))
        bias_agrees(run)
        out[c.name] = (t.scale, sparam.network(t.scale, s).stability)
    return out


def draw_k(data, ctx):
    fig = figure("Rollett K, RFIN to OUT, ports DC-blocked, 200 fF || 2 kohm at OUT", ctx)
    ax = corner_axes(fig, "frequency (GHz)", "K")
    curves(ax, data, ctx)
    limit_line(ax, ctx.limit("k"), "K =")
    ax.set_xscale("log")
    ax.set_yscale("log")
    ax.set_xlim(sparam.F_START / 1e9, sparam.F_STOP / 1e9)
    ax.legend(loc="lower left", fontsize=8)
    return fig


# --- bias start-up (startup bench) ----------------------------------------------------------------------------
STARTUP_CORNER = "tt"
RAMPS = (1e-6, 1e-5)


def load_startup(runs, ctx):
    """{tramp: (t, vdd, i1, i2, t0, settle)} at tt: t0 the supply's 1.08 V crossing, settle rfmeas's settle_us."""
    out = {}
    for tramp in RAMPS:
        run = find(runs, "startup", STARTUP_CORNER, tramp=tramp)
        s = read(run.folder / "startup.dat")
        figs = startup.figures(run.folder)
        agree(run, figs, ("settle_us",))
        bias_agrees(run)
        t, vdd = s.scale, vector(s, "vdd")
        out[tramp] = (t, vdd, vector(s, "i1"), vector(s, "i2"), startup.crossing(t, vdd, startup.V_START),
                      figs["settle_us"] * 1e-6)
    return out


def draw_startup(data, ctx):
    c = next(c for c in ctx.corners if c.name == STARTUP_CORNER)
    fig = figure(f"Bias start-up from a supply ramp, {label(c)}, EN with VDD", ctx)
    for k, tramp in enumerate(RAMPS):
        t, vdd, i1, i2, t0, settle = data[tramp]
        ax = fig.add_axes((0.08 + k * 0.5, 0.13, 0.33, 0.75))
        ax.plot(t * 1e6, i1 * 1e3, color=COLOURS[0], linewidth=1.4, label="I1 (CG, through Ls1)")
        ax.plot(t * 1e6, i2 * 1e3, color=COLOURS[1], linewidth=1.4, label="I2 (CS, through LD2)")
        ax.axvline(t0 * 1e6, **LIMIT_STYLE, label=f"VDD = {startup.V_START:g} V at {t0 * 1e6:.3g} us")
        ax.axvline((t0 + settle) * 1e6, color="#2ca02c", linestyle=":", linewidth=1.4,
                   label=f"settled (2 %) {settle * 1e6:.2g} us later" if settle > 0
                   else f"settled (2 %) before {startup.V_START:g} V")
        ax.set_xlabel("time (us)")
        ax.set_ylabel("current (mA)")
        ax.set_title(f"ramp {tramp * 1e6:g} us", fontsize=9)
        ax.set_xlim(0, t[-1] * 1e6)
        ax.grid(True, color="#dddddd", linewidth=0.6)
        v = ax.twinx()
        v.plot(t * 1e6, vdd, color="#7f7f7f", linewidth=1.0, label="VDD")
        v.set_ylabel("VDD (V)")
        v.set_ylim(0, 1.4)
        lines = ax.get_legend_handles_labels()
        vl = v.get_legend_handles_labels()
        ax.legend(lines[0] + vl[0], lines[1] + vl[1], loc="lower right", fontsize=7)
    return fig


# --- the model's two-tone (model bench) ---------------------------------------------------------------------
MODEL_CORNER = "tt"
MODEL_PIN_DBM = -35.0           # the record drawn: one of the bench's two powers per tone
SPAN = (3.90e9, 4.14e9)         # Hz: the tones, IM3 at 2f1-f2 and 2f2-f1, IM5 at 3.92 and 4.12 GHz
FLOOR_DBM = -190.0              # the stems' foot (the model's IM5 lies near -170 dBm)


def model_bench():
    """benches/model.py (a command bench script, not a package): its tones, powers and record folders."""
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def model_record_dir(run, pin_dbm):
    """The model bench's two-tone folder for one power per tone (benches/model.py, model_twotone)."""
    return run.folder / f"model_tt_{abs(pin_dbm):g}"


def beat_spectrum(t, v, f1, f2, lo, hi):
    """(f, complex amplitude, window) at the bins k / T from lo to hi, T the record's last whole beats: rfmeas's
    dft over the same uniform samples that rfmeas.twotone.intermod takes, so the tones and IM3 drawn are the
    amplitudes that gave the intercept."""
    span = twotone.whole_beats(f1, f2, t[-1] - t[0]) / abs(f2 - f1)
    n = int(np.ceil(twotone.SAMPLES_PER_PERIOD * 3 * max(f1, f2) * span))
    tk, yk = last_window(t, v, span, n)
    f = np.arange(np.ceil(lo * span - 1e-6), np.floor(hi * span + 1e-6) + 1) / span
    return f, np.array([dft(tk, yk, x) for x in f]), span


def load_dbm(amp):
    """Power of an amplitude at OUT into the load's 2 kohm, |V|^2 / (2 RL), as the twotone bench reports it
    (a bin that is exactly zero is put at 1e-30 V, far below the drawn floor)."""
    return twotone.dbm(max(abs(amp), 1e-30) ** 2 / (2 * twotone.RL))


def load_model_twotone(runs, ctx):
    """The model's output spectrum at MODEL_PIN_DBM per tone at tt, from the model bench's record tt.dat (time,
    vout). Both powers' records are read: the intercept of each by rfmeas.twotone, the lower of the two against
    the printed iip3_dbm and the IM3 slope between them against im3_slope (the bench's own reduction); the
    drawn bins at the tones and at IM3 must equal the amplitudes that intermod took; I1 and I2 (the extracted
    transistors' run of the same bench) against its transistors/bias.dat."""
    bench = model_bench()
    f1, f2 = bench.F1, bench.F2
    if MODEL_PIN_DBM not in bench.TT_PINS_DBM:
        raise RunError(f"the model bench runs {bench.TT_PINS_DBM} dBm per tone, not {MODEL_PIN_DBM:g}")
    run = find(runs, "model", MODEL_CORNER)
    per_pin = {}
    for pin in bench.TT_PINS_DBM:
        rec = read(model_record_dir(run, pin) / "tt.dat")
        t, v = rec.scale, vector(rec, "vout")
        fund, im3 = twotone.intermod(t, v, f1, f2)
        per_pin[pin] = {"t": t, "v": v, "fund": fund, "im3": im3,
                        "iip3": twotone.iip3_dbm(t, v, f1, f2, pin)}
    (pa, a), (pb, b) = per_pin.items()
    computed = {"iip3_dbm": min(r["iip3"] for r in per_pin.values()),
                "im3_slope": db_slope(pa, 20 * np.log10(a["im3"]), pb, 20 * np.log10(b["im3"]))}
    agree(run, computed, ("iip3_dbm", "im3_slope"))
    b = read_bias(run.folder / "transistors")
    agree(run, {"i1_ma": b["i1"] * 1e3, "i2_ma": b["i2"] * 1e3}, ("i1_ma", "i2_ma"))

    drawn = per_pin[MODEL_PIN_DBM]
    f, y, span = beat_spectrum(drawn["t"], drawn["v"], f1, f2, *SPAN)
    marks = {"f1": f1, "f2": f2, "2f1-f2": 2 * f1 - f2, "2f2-f1": 2 * f2 - f1}
    at = {}
    for name, fm in marks.items():
        k = np.flatnonzero(np.abs(f - fm) <= 1e-6 * fm)
        if len(k) != 1:
            raise SweepError(f"model two-tone: no bin at {name} = {fm / 1e9:.6g} GHz in the last whole beats")
        at[name] = abs(y[k[0]])
    fund, im3 = min(at["f1"], at["f2"]), max(at["2f1-f2"], at["2f2-f1"])
    if abs(fund - drawn["fund"]) > 1e-9 * fund or abs(im3 - drawn["im3"]) > 1e-9 * im3:
        raise RunError("model two-tone: the drawn bins are not the amplitudes that gave the intercept")
    return {"f": f, "p_dbm": np.array([load_dbm(x) for x in y]),
            "marks": {n: (fm, load_dbm(at[n])) for n, fm in marks.items()},
            "window": span, "pin": MODEL_PIN_DBM, "iip3_drawn": drawn["iip3"],
            "iip3_per_pin": {p: r["iip3"] for p, r in per_pin.items()},
            "iip3_printed": run.figures["iip3_dbm"], "im3_slope": run.figures["im3_slope"]}


def draw_model_twotone(data, ctx):
    footer = ("model/lna.va (build/model/lna.osdi) with the card that the model bench fitted at tt from schematic "
              "block runs" + (f"; {ctx.run_words}" if ctx.run_words else ""))
    fig = figure(f"Model output spectrum at OUT, two tones of {data['pin']:g} dBm each at 4.0 and 4.04 GHz\n"
                 f"(Verilog-A, fitted from the schematic at {MODEL_CORNER}; 50 ohm source, 200 fF || 2 kohm load)",
                 ctx, footer)
    ax = fig.add_axes((0.09, 0.13, 0.59, 0.72))
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("power at OUT (dBm into 2 kohm)")
    ax.grid(True, which="both", color="#dddddd", linewidth=0.6)
    f, p = data["f"] / 1e9, data["p_dbm"]
    ax.vlines(f, FLOOR_DBM, p, color=COLOURS[0], linewidth=2.0)
    ax.plot(f, p, "o", color=COLOURS[0], markersize=4)
    f1_p = data["marks"]["f1"][1]
    for name, (fm, pm) in data["marks"].items():
        tone = name in ("f1", "f2")
        colour = COLOURS[1] if tone else COLOURS[3]
        words = f"{name}\n{fm / 1e9:.2f} GHz\n{pm:.1f} dBm" + ("" if tone else f"\n{pm - f1_p:.1f} dBc")
        ax.annotate(words, (fm / 1e9, pm), xytext=(0, 8), textcoords="offset points", ha="center",
                    va="bottom", fontsize=8, color=colour)
        ax.plot(fm / 1e9, pm, "s", color=colour, markersize=7, fillstyle="none")
    ax.set_xlim(SPAN[0] / 1e9, SPAN[1] / 1e9)
    ax.set_ylim(FLOOR_DBM, 20)
    pins = sorted(data["iip3_per_pin"])
    note = "\n".join([
        "iip3_dbm printed by the model bench:",
        f"  {data['iip3_printed']:.2f} dBm per tone, the lower of",
        "  " + ", ".join(f"{data['iip3_per_pin'][x]:.2f} ({x:g} dBm)" for x in pins),
        f"  limit: at least {ctx.limit('iip3').min:g} dBm",
        "",
        f"this record ({data['pin']:g} dBm per tone):",
        f"  IIP3 {data['iip3_drawn']:.2f} dBm = Pin + (Pf - Pim3)/2",
        "  (weaker tone, stronger IM3 product)",
        f"IM3 slope, {pins[0]:g} to {pins[-1]:g} dBm: {data['im3_slope']:.3f} dB/dB",
        "",
        "Stems: DFT bins over the record's last",
        f"  whole beat ({data['window'] * 1e9:.3g} ns), {1e-6 / data['window']:.3g} MHz apart;",
        "  dBm = |V|^2 / (2 x 2 kohm) at OUT.",
        "The model's cubic makes no fifth-order",
        "  product: the bins at 3.92 and 4.12 GHz",
        "  are the record's numeric floor.",
    ])
    fig.text(0.705, 0.85, note, fontsize=8, va="top", ha="left", linespacing=1.35)
    return fig


PANELS = (
    Panel("s11.png", "S11 (dB), 0.5 to 6 GHz, five corners, the -9 dB limit and the 1-5 GHz band (ac bench)",
          (Need("ac"),), load_s11, draw_s11),
    Panel("gain.png", "voltage gain RFIN pin to OUT (dB) into 200 fF in parallel with 2 kohm, five corners, "
          "the 14 dB limit (ac bench)",
          (Need("ac"),), load_gain, draw_gain),
    Panel("nf.png", "noise figure (dB) from .noise, five corners, the 6.5 dB limit (noise bench)",
          (Need("noise"),), load_nf, draw_nf),
    Panel("k.png", "Rollett K, 0.1 to 20 GHz, five corners, the K = 1 line (sp bench)",
          (Need("sp"),), load_k, draw_k),
    Panel("startup.png", "I1 and I2 (mA) and VDD against time for 1 and 10 us supply ramps at tt, the 1.08 V "
          "crossing and the settling instant marked (startup bench)",
          (Need("startup", (STARTUP_CORNER,), (("tramp", tuple(f"{r:g}" for r in RAMPS)),)),),
          load_startup, draw_startup),
    Panel("model_twotone.png", "the model's output spectrum (dBm into 2 kohm), 3.90 to 4.14 GHz, two tones of "
          "-35 dBm at 4.0 and 4.04 GHz at tt, the tones and the IM3 products at 3.96 and 4.08 GHz marked, the "
          "printed iip3_dbm noted (model bench: the Verilog-A model fitted from schematic block runs, not the "
          "transistors)",
          (Need("model", (MODEL_CORNER,)),), load_model_twotone, draw_model_twotone),
)
