"""Noise parameters of a two-port (Fmin, Yopt, Rn) from .noise with the source admittance stepped.

The bench is a noise deck of the project's form (benches/noise.sp): an AC source Vs, a noiseless source resistor
Rs (noisy=0) to node a, a DC block Cblk from a to the pad, the two-port, and a `noise v(OUT) Vs ...` line. Its
source is stepped: an inductor Lnp is put between Rs and a, and at each frequency of the grid the deck sets Rs,
Lnp and the block Cblk (alter; a second capacitor in series would leave a node with no DC path) so that the
source impedance at the pad, Zs = Rs + j(w Lnp - 1/(w Cblk)), takes each reflection of GAMMAS (50 ohm), then
runs .noise at that one frequency. Lnp and Cblk are ideal, lossless and noiseless, so Rs is the source's only
real part; its 290 K noise, 4 k T0 Rs, enters here as in rfmeas.noise:
    F = 1 + inoise^2 / (4 k T0 Rs)      inoise: the two-port's noise referred to the source EMF
The two-port's own noise is at the deck's temperature (the corner's); the load in the deck stays as it is
written there (noiseless in the noise bench), so the parameters are those of the two-port at the pad.
The deck writes what ngspice simulated (the elements' values as it holds them, and inoise) into one table, and
Zs is computed back from those values, so nothing is assumed about the alter lines.

Lane's linear form (R. Q. Lane, Proc. IEEE 57 (1969) 1461), with Ys = Gs + j Bs = 1/Zs normalised to 1/Z0:
    F = A + B (gs + bs^2/gs) + C / gs + D bs / gs
    rn = B,  bopt = -D / (2 B),  gopt = sqrt(C / B - bopt^2),  Fmin = A + 2 rn gopt
    F(Ys) = Fmin + (rn / gs) |ys - yopt|^2
fitted by least squares at each frequency over at least MIN_STATES admittances, more points than the four
unknowns, so that a residual is left; it is given in dB of noise figure. The two-port's noise is exactly that
form for the small-signal .noise, so the residual measures the data's precision, not a model's.
"""
import re
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np

from .errors import DataFileError, FitError, MeasurementError, SweepError
from .noise import K_BOLTZMANN, T0
from .spicerun import simulate
from .wrdata import read, vector

Z0 = 50.0
# The frequency grid: 0.5 to 6 GHz in 0.25 GHz steps (23 frequencies, 1, 3 and 5 GHz among them).
FREQS = np.round(np.arange(0.5e9, 6.0e9 + 1.0, 0.25e9))
# Source reflections at the pad (Z0): the centre and two rings, nine points around the Smith chart's middle,
# where a 50 ohm amplifier's Gamma_opt lies; |Gamma| 0.5 is 16.7 to 150 ohm.
GAMMAS = (0.0,) + tuple(0.5 * np.exp(1j * np.deg2rad(a)) for a in (0, 90, 180, 270)) \
    + tuple(0.25 * np.exp(1j * np.deg2rad(a)) for a in (45, 135, 225, 315))
X_C = 100.0            # ohm, Cblk's reactance at each point: Lnp = (X + X_C)/w stays positive for |Gamma| <= 0.5
MIN_STATES = 5         # admittances a frequency: more points than Lane's four unknowns
F_TOL = 1e-9           # relative: two frequencies this close are one
DATA = "noiseparams_sweep.dat"
TABLE = "noiseparams.dat"
LNP = "Lnp"             # the stepped inductor; Rs and Cblk keep the deck's own names


class NoiseParams(NamedTuple):
    f: np.ndarray           # Hz
    fmin: np.ndarray        # noise factor (linear)
    yopt: np.ndarray        # S, complex
    rn: np.ndarray          # ohm
    resid_db: np.ndarray    # the fit's largest |NF misfit| at each frequency, dB
    points: np.ndarray      # admittances fitted at each frequency

    def nf(self, zs):
        """Noise factor (linear) at each frequency for source impedance(s) zs at the pad."""
        ys = 1 / np.asarray(zs, complex)
        return self.fmin + self.rn / ys.real * np.abs(ys - self.yopt) ** 2

    def nf_db(self, zs):
        return 10 * np.log10(self.nf(zs))

    @property
    def fmin_db(self):
        return 10 * np.log10(self.fmin)

    def gamma_opt(self, z0=Z0):
        return (1 - self.yopt * z0) / (1 + self.yopt * z0)

    def at(self, f0):
        """The index of frequency f0 in the grid; SweepError if it is not there."""
        k = np.flatnonzero(np.abs(self.f - f0) <= F_TOL * f0)
        if len(k) != 1:
            raise SweepError(f"noise parameters: {f0 / 1e9:g} GHz is not in the fitted grid")
        return int(k[0])


# --- the bench deck ------------------------------------------------------------------------------------------
@dataclass
class Bench:
    """A noise deck of the project's form, taken apart (see the module's docstring)."""
    lines: list             # element and dot lines, the source's two and the control block left out
    control: list           # the control lines before the noise line (wrdata settings, op, bias)
    vs: str                 # the AC source's name, its + node, the noiseless resistor's name, value and far node
    src: str
    rs: str
    rs_value: float
    a: str
    cblk: str               # the DC block from a to the pad, its value, and the pad's node
    cblk_value: float
    pad: str
    out: str                # the output node of the noise line

    def source(self, f):
        """The deck's own source impedance at the pad, Rs through the DC block, at frequencies f (Hz)."""
        return self.rs_value + 1 / (2j * np.pi * np.asarray(f, float) * self.cblk_value)


class DeckError(MeasurementError):
    """A noise deck is not of the form the stepped source needs."""


def _value(text):
    from budget.netlist import si           # the project's reader of SPICE numbers
    from budget.errors import NetlistError
    try:
        return si(text)
    except NetlistError as e:
        raise DeckError(str(e)) from e


def parse_deck(text, name="deck", base=None):
    """A Bench from a noise deck's text; DeckError unless it holds Vs, Rs noisy=0, Cblk and one noise line.
    A relative .include is taken from base (the project's root, where signoff runs a deck's includes from)."""
    body, control, in_control, noise_line = [], [], False, None
    for raw in text.splitlines()[1:]:                 # the first line is the title
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        low = line.lower()
        if low.startswith(".control"):
            in_control = True
        elif low.startswith(".endc"):
            in_control = False
        elif in_control:
            if re.match(r"noise\s", low):
                if noise_line is not None:
                    raise DeckError(f"{name}: more than one noise line")
                noise_line = low
            elif noise_line is None:
                control.append(line)
        elif low != ".end":
            inc = re.match(r"\.include\s+(\S+)$", line, re.I)
            if inc and base is not None and not Path(inc.group(1).strip('"')).is_absolute():
                line = f".include {Path(base) / inc.group(1).strip(chr(34))}"
            if line.startswith("+"):
                raise DeckError(f"{name}: continuation lines are not read: {line}")
            body.append(line)
    if noise_line is None:
        raise DeckError(f"{name}: no noise line in the control block")
    m = re.match(r"noise\s+v\((\w+)\)\s+(\w+)\s", noise_line)
    if not m:
        raise DeckError(f"{name}: the noise line is not 'noise v(OUT) SOURCE ...': {noise_line}")
    out, vs = m.groups()
    elems = {ln.split()[0].lower(): ln.split() for ln in body if not ln.startswith(".")}
    if vs not in elems or len(elems[vs]) < 3 or elems[vs][2] != "0":
        raise DeckError(f"{name}: the noise line's source {vs} is not a source from a node to 0")
    src = elems[vs][1].lower()
    rs = [k for k, t in elems.items() if k.startswith("r") and src in (t[1].lower(), t[2].lower())]
    if len(rs) != 1:
        raise DeckError(f"{name}: {len(rs)} resistors at the source's node {src}, one expected")
    rt = elems[rs[0]]
    if len(rt) != 5 or rt[4].lower() != "noisy=0":
        raise DeckError(f"{name}: {rt[0]} is not 'R NODE NODE VALUE noisy=0' (its 290 K noise is added in python)")
    a = rt[2].lower() if rt[1].lower() == src else rt[1].lower()
    caps = [k for k, t in elems.items() if k.startswith("c") and t[1].lower() == a]
    at_a = [k for k, t in elems.items() if a in (t[1].lower(), t[2].lower()) and k != rs[0]]
    if len(caps) != 1 or at_a != caps or len(elems[caps[0]]) != 4:
        raise DeckError(f"{name}: node {a} must hold the source resistor and one plain DC block 'C {a} PAD VALUE', "
                        f"it holds {sorted(at_a)}")
    ct = elems[caps[0]]
    keep = [ln for ln in body if ln.split()[0].lower() not in (vs, rs[0])]
    return Bench(keep, control, vs, src, rs[0], _value(rt[3]), a, caps[0], _value(ct[3]), ct[2].lower(), out)


def states(f, gammas=GAMMAS, z0=Z0):
    """(Rs, Lnp, Cblk) for each source reflection at the pad at frequency f."""
    w = 2 * np.pi * f
    out = []
    for g in gammas:
        z = z0 * (1 + g) / (1 - g)
        out.append((z.real, (z.imag + X_C) / w, 1 / (w * X_C)))
    return out


def sweep_deck(bench, includes=(), freqs=FREQS, gammas=GAMMAS, data=DATA):
    """The stepped-source deck: the bench's circuit, the source through Lnp and Cblk, one .noise a point."""
    rows = [(f, s) for f in freqs for s in states(f, gammas)]
    n = len(rows)
    L = [f"* noise parameters: the source of the noise deck stepped through {len(gammas)} impedances at each of "
         f"{len(freqs)} frequencies (rfmeas.noiseparams)"]
    L += [f".include {p}" for p in includes]
    L += bench.lines
    L += [f"{bench.vs} {bench.src} 0 dc 0 ac 1",
          f"{bench.rs} {bench.src} np_1 {Z0:g} noisy=0",
          f"{LNP} np_1 {bench.a} 1n",
          ".control"]
    vecs = ("f", "rs", "ls", "cb", "in")
    L += ["setplot const"] + [f"let np_{v} = vector({n})" for v in vecs]   # in const: kept across analyses
    L += bench.control
    lnp = LNP.lower()
    for k, (f, (r, l, c)) in enumerate(rows):
        L += [f"alter {bench.rs} = {r:.12g}", f"alter {lnp} = {l:.12g}", f"alter {bench.cblk} = {c:.12g}",
              f"noise v({bench.out}) {bench.vs} lin 1 {f:.12g} {f:.12g}",
              f"let const.np_f[{k}] = frequency",
              f"let const.np_rs[{k}] = @{bench.rs}[resistance]",
              f"let const.np_ls[{k}] = @{lnp}[inductance]",
              f"let const.np_cb[{k}] = @{bench.cblk}[capacitance]",
              f"let const.np_in[{k}] = inoise_spectrum",
              "destroy"]
    L += ["setplot new", f"let point = vector({n})", "setscale point"]
    L += [f"let {v}_np = const.np_{v}" for v in vecs]
    L += [f"wrdata {data} " + " ".join(f"{v}_np" for v in vecs), ".endc", ".end"]
    return "\n".join(L) + "\n"


# --- the data and the fit ------------------------------------------------------------------------------------
class Sweep(NamedTuple):
    f: np.ndarray       # Hz, one a point
    zs: np.ndarray      # the source impedance at the pad, complex ohm
    F: np.ndarray       # noise factor, linear


def read_sweep(path, freqs=None):
    """The stepped sweep's points from the deck's table; DataFileError or SweepError on any defect, and
    SweepError if a frequency of freqs is missing or holds fewer than MIN_STATES distinct admittances."""
    t = read(path, min_rows=MIN_STATES)
    f, rs, ls, cb, inoise = (vector(t, f"{v}_np") for v in ("f", "rs", "ls", "cb", "in"))
    for name, v in (("frequency", f), ("Rs", rs), ("Cblk", cb)):
        if np.any(v <= 0):
            raise DataFileError(f"{path}: a {name} that is not positive")
    if np.any(ls < 0) or np.any(inoise < 0):
        raise DataFileError(f"{path}: a negative Lnp or noise density")
    w = 2 * np.pi * f
    zs = rs + 1j * (w * ls - 1 / (w * cb))
    F = 1 + inoise ** 2 / (4 * K_BOLTZMANN * T0 * rs)
    s = Sweep(f, zs, F)
    if freqs is not None:
        for f0 in freqs:
            if not np.any(np.abs(f - f0) <= F_TOL * f0):
                raise SweepError(f"{path}: no point at {f0 / 1e9:g} GHz")
    for f0 in _groups(f):
        _distinct(path, f0, zs[np.abs(f - f0) <= F_TOL * f0])
    return s


def _groups(f):
    out = []
    for x in f:
        if not any(abs(x - y) <= F_TOL * y for y in out):
            out.append(x)
    return sorted(out)


def _distinct(path, f0, zs):
    ys = np.unique(np.round(Z0 / zs, 6))
    if len(ys) < MIN_STATES:
        raise SweepError(f"{path}: {len(ys)} distinct source admittances at {f0 / 1e9:g} GHz, at least "
                         f"{MIN_STATES} needed (more than Lane's four unknowns)")


def fit_one(f0, zs, F):
    """Lane's least-squares fit at one frequency: (Fmin, Yopt in S, Rn in ohm, largest misfit in dB)."""
    ys = Z0 / np.asarray(zs, complex)
    g, b = ys.real, ys.imag
    if np.any(g <= 0):
        raise FitError(f"{f0 / 1e9:g} GHz: a source with no real part")
    M = np.column_stack([np.ones_like(g), g + b ** 2 / g, 1 / g, b / g])
    coef, _, rank, _ = np.linalg.lstsq(M, F, rcond=None)
    if rank < 4:
        raise FitError(f"{f0 / 1e9:g} GHz: the source admittances do not fix the four unknowns (rank {rank})")
    A, B, C, D = coef
    if not B > 0:
        raise FitError(f"{f0 / 1e9:g} GHz: fitted Rn = {B * Z0:.4g} ohm is not positive")
    bopt = -D / (2 * B)
    g2 = C / B - bopt ** 2
    if not g2 > 0:
        raise FitError(f"{f0 / 1e9:g} GHz: fitted Gopt^2 = {g2:.4g} is not positive")
    gopt = np.sqrt(g2)
    fmin = A + 2 * B * gopt
    if not fmin >= 1 - 1e-6:
        raise FitError(f"{f0 / 1e9:g} GHz: fitted Fmin = {fmin:.6g} is below 1")
    model = fmin + B / g * np.abs(ys - (gopt + 1j * bopt)) ** 2
    resid = float(np.max(np.abs(10 * np.log10(model / F))))
    return fmin, (gopt + 1j * bopt) / Z0, B * Z0, resid


def fit(sweep):
    """NoiseParams at each frequency of the sweep."""
    rows = []
    for f0 in _groups(sweep.f):
        k = np.abs(sweep.f - f0) <= F_TOL * f0
        _distinct("sweep", f0, sweep.zs[k])
        rows.append((f0, *fit_one(f0, sweep.zs[k], sweep.F[k]), int(np.sum(k))))
    f, fmin, yopt, rn, resid, pts = (np.array(c) for c in zip(*rows))
    p = NoiseParams(f, fmin, yopt.astype(complex), rn, resid, pts)
    if not all(np.all(np.isfinite(v)) for v in p):
        raise FitError("a fitted noise parameter is not finite")
    return p


def run_sweep(run, bench, includes=(), freqs=FREQS, name="noiseparams"):
    """The one code path of every fit: the stepped deck written into run/, ngspice, the table read, the fit."""
    run = Path(run)
    simulate(run, name, sweep_deck(bench, includes, freqs))
    return fit(read_sweep(run / DATA, freqs))


# --- the table of fitted parameters in a run folder ----------------------------------------------------------
def write_table(path, p):
    """frequency, nfmin_db, gopt (complex, Z0), rn_ohm, resid_db, points: a wrdata-style table."""
    g = p.gamma_opt()
    names = ["frequency", "nfmin_db", "gopt", "gopt", "rn_ohm", "resid_db", "points"]
    cols = np.column_stack([p.f, p.fmin_db, g.real, g.imag, p.rn, p.resid_db, p.points])
    Path(path).write_text(" " + " ".join(f"{n:<15s}" for n in names) + "\n"
                          + "".join(" " + " ".join(f"{x: .12e}" for x in row) + "\n" for row in cols))


def read_table(path):
    t = read(path, min_rows=1)
    g = vector(t, "gopt", True)
    z = Z0 * (1 + g) / (1 - g)
    fmin = 10 ** (vector(t, "nfmin_db") / 10)
    return NoiseParams(t.scale, fmin, 1 / z, vector(t, "rn_ohm"), vector(t, "resid_db"), vector(t, "points"))


def figures(p, zs_bench=Z0):
    """The printed figures: Fmin, |Gamma_opt|, its angle and Rn at 1, 3 and 5 GHz, the NF at 50 ohm at the pad
    and at the noise bench's own source (zs_bench(f), with its DC block) at 3 GHz, and the worst residual."""
    out = {}
    for f0, tag in ((1e9, "1g"), (3e9, "3g"), (5e9, "5g")):
        k = p.at(f0)
        g = p.gamma_opt()[k]
        out[f"np_nfmin_{tag}_db"] = float(p.fmin_db[k])
        out[f"np_gopt_mag_{tag}"] = float(abs(g))
        out[f"np_gopt_deg_{tag}"] = float(np.degrees(np.angle(g)))
        out[f"np_rn_{tag}_ohm"] = float(p.rn[k])
    k = p.at(3e9)
    out["np_nf50_3g_db"] = float(p.nf_db(Z0)[k])
    zb = zs_bench(p.f) if callable(zs_bench) else np.full(len(p.f), zs_bench, complex)
    out["np_nfbench_3g_db"] = float(p.nf_db(zb)[k])
    out["np_resid_db"] = float(np.max(p.resid_db))
    out["np_points_min"] = float(np.min(p.points))
    return out
