"""The datasheet's panels: what each needs simulated, how its data are read, and how it is drawn.

A panel is a Panel entry in PANELS: its PNG's name, one line for doc/plots/README.md, the runs it needs (Need:
a bench at every locked corner or at named ones, with --at sweeps), load(runs, ctx) that reads and checks the
data files (rfmeas's reader and formulas; every figure that signoff printed for the run is recomputed and must
agree), and draw(data, ctx) that returns a matplotlib Figure. To add a panel, write its load and draw and
append one Panel; python3 -m plots runs what its Need lists (benches at the same corner and --at share a call).
"""
import io
from dataclasses import dataclass

import matplotlib
import numpy as np
from PIL import Image

matplotlib.use("Agg")
from matplotlib.figure import Figure  # noqa: E402 (after the backend is chosen)

from rfmeas import ac, band, noise, sparam, startup
from rfmeas.bias import read_bias
from rfmeas.wrdata import read, vector

from .runs import agree, find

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
    corners: list               # crossings.config.Crossing, in signoff/corners.toml's order
    limit: object               # limit(row name) -> crossings.config.Row
    footer: str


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


def figure(title, ctx):
    fig = Figure(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    fig.suptitle(title, fontsize=11)
    fig.text(0.5, 0.012, ctx.footer, ha="center", va="bottom", fontsize=7, color="#444444")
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
)
