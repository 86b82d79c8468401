"""python3 -m plots.touchstone [--out build/touchstone]: the IP's own two-port, one .s2p per locked corner.

The sp bench (benches/sp.sp) measures RFIN (port 1) to OUT (port 2) at 50 ohm with two bench parts in the
way: a DC block in series with each port (Cb1, Cb2), and the stated load (Rl || Cl) DC-coupled at OUT, on the
IP's side of Cb2. Both are removed exactly, their values read from the deck:
    Z = z(S);  Z11 -= 1/(jw Cb1);  Z22 -= 1/(jw Cb2)         the series blocks add to the ports' Z
    Y = inv(Z);  Y22 -= 1/Rl + jw Cl                          the load is in parallel with port 2 inside Cb2
    S = s(Y) at 50 ohm
The result is the IP at the operating point of the bench, which has the load's DC path (Rl from OUT to VSS)
and EN tied to VDD through 1 kohm; each file's header says so, with its corner, process, supply,
temperature, the stage currents and the git revision. The files go to build/ and are never committed.

Each file also holds the Touchstone 1.x noise block (freq, NFmin dB, |Gamma_opt|, its angle, Rn/50) at the 23
frequencies of the noiseparams bench (benches/noiseparams.py, 0.5 to 6 GHz), written by scikit-rf and read back
by it before the file is kept. The same signoff sim call runs sp, noise and noiseparams (benches/extra.toml) at
each corner; the NF that the fitted parameters give for the noise bench's own source (50 ohm through its 10 pF
DC block) must agree with the noise bench's NF within AGREE_DB at 1, 3 and 5 GHz, else the exit status is 1.
The NF at 50 ohm at the pad is printed beside it: it differs from the bench's by what the block does.
Draws doc/plots/noise_params.png (NFmin and NF at 50 ohm at tt, ss_hot and ff_cold; |Gamma_opt| and Rn).
"""
import argparse
import re
import sys
import time
from pathlib import Path

import numpy as np

from budget.errors import NetlistError
from budget.netlist import si
from plots.config import ConfigError, root_of
from rfmeas import band, noise, noiseparams, sparam
from rfmeas.errors import MeasurementError
from rfmeas.wrdata import read, vector

from . import panels, runs

DECK = "benches/sp.sp"
NOISE_DECK = "benches/noise.sp"          # its source, as the noiseparams bench reads it
RUNS = "build/touchstone/runs"
OUT = "build/touchstone"
GENERATOR = "python3 -m plots.touchstone"
CONFIG = "benches/extra.toml"            # holds the noiseparams bench, and includes signoff/lna.toml
BENCHES = ("sp", "noise", "noiseparams")
AGREE_F = (1e9, 3e9, 5e9)
AGREE_DB = 0.1                           # dB, the fit's NF against the noise bench's, at AGREE_F
READBACK_TOL = 1e-9                      # what scikit-rf reads back against what was fitted (relative)
PNG = "doc/plots/noise_params.png"
PNG_CORNERS = ("tt", "ss_hot", "ff_cold")
MAX_PNG_BYTES = 80_000
# The bench parts that are removed, by instance name, with the nodes they must sit on (0 is VSS).
PARTS = {"cb1": ("p1", "rfin"), "cb2": ("p2", "out"), "rl": ("out", "0"), "cl": ("out", "0")}
PORTS = {"vp1": ("p1", "0", "1"), "vp2": ("p2", "0", "2")}


class DeembedError(MeasurementError):
    """The bench's parts can't be read, or the network can't be de-embedded."""


def bench_parts(deck):
    """{'cb1', 'cb2', 'rl', 'cl': value, 'z0': port impedance} read from the sp deck's element lines."""
    found, z0s = {}, {}
    for line in Path(deck).read_text().splitlines():
        tok = line.split()
        if not tok or tok[0].startswith(("*", ".")):
            continue
        name = tok[0].lower()
        if name in PARTS:
            if [t.lower() for t in tok[1:3]] != list(PARTS[name]) or len(tok) != 4:
                raise DeembedError(f"{deck}: {tok[0]} is not a plain value from {' to '.join(PARTS[name])}: "
                                   f"{line.strip()}")
            try:
                found[name] = si(tok[3])
            except NetlistError as e:
                raise DeembedError(f"{deck}: {tok[0]}: {e}") from e
        elif name in PORTS:
            m = re.search(r"\bportnum\s+(\d+)\s+z0\s+(\S+)", line.lower())
            if [t.lower() for t in tok[1:3]] != list(PORTS[name][:2]) or not m or m.group(1) != PORTS[name][2]:
                raise DeembedError(f"{deck}: {tok[0]} is not port {PORTS[name][2]} from {PORTS[name][0]} to 0 "
                                   f"with a z0: {line.strip()}")
            z0s[name] = si(m.group(2))
    missing = sorted((set(PARTS) - set(found)) | (set(PORTS) - set(z0s)))
    if missing:
        raise DeembedError(f"{deck}: no element {', '.join(missing)}")
    if len(set(z0s.values())) != 1:
        raise DeembedError(f"{deck}: the ports' z0 differ: {z0s}")
    if min(found.values()) <= 0:
        raise DeembedError(f"{deck}: a bench part is not positive: {found}")
    return {**found, "z0": next(iter(z0s.values()))}


def z_from_s(s, z0):
    eye = np.eye(2)
    return z0 * np.linalg.solve(eye - s, eye + s)     # Z = z0 (I - S)^-1 (I + S), equal port impedances


def s_from_y(y, z0):
    eye = np.eye(2)
    return np.linalg.solve(eye + z0 * y, eye - z0 * y)  # S = (I + z0 Y)^-1 (I - z0 Y)


def deembed(f, s, parts):
    """The IP's own S (n, 2, 2) at parts['z0'] from the bench's measured S, the DC blocks and the load removed."""
    f, s = np.asarray(f, float), np.asarray(s, complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2) or len(f) != s.shape[0]:
        raise DeembedError(f"S of shape {s.shape} for {len(f)} frequencies: (n, 2, 2) expected")
    if not (np.all(np.isfinite(s)) and np.all(np.isfinite(f)) and np.all(f > 0)):
        raise DeembedError("a non-finite S value or a frequency that is not positive")
    w = 2 * np.pi * f
    z = z_from_s(s, parts["z0"])
    z[:, 0, 0] -= 1 / (1j * w * parts["cb1"])
    z[:, 1, 1] -= 1 / (1j * w * parts["cb2"])
    y = np.linalg.inv(z)
    y[:, 1, 1] -= 1 / parts["rl"] + 1j * w * parts["cl"]
    out = s_from_y(y, parts["z0"])
    if not np.all(np.isfinite(out)):
        raise DeembedError("de-embedded S is not finite")
    return out


def read_sp(run):
    """Frequencies and the (n, 2, 2) S array of a run's sp.dat; DataFileError if missing or garbled."""
    t = read(Path(run) / "sp.dat")
    return t.scale, sparam.s_matrix(*(vector(t, n, True) for n in ("s11", "s21", "s12", "s22")))


def noise_bench(run):
    """Frequencies and NF (dB) of a noise bench run, its printed figures recomputed and checked."""
    t = read(run.folder / "noise.dat")
    vector(t, "onoise")
    inoise = vector(t, "inoise")
    runs.agree(run, noise.noise_figures(t.scale, inoise), ("nf_max_db", "nf_3g_db"))
    return t.scale, 10 * np.log10(noise.noise_factor(inoise))


def noise_params(run, zs_bench):
    """The fitted noise parameters of a noiseparams run, its printed figures recomputed from its table."""
    p = noiseparams.read_table(run.folder / noiseparams.TABLE)
    figs = noiseparams.figures(p, zs_bench)
    runs.agree(run, figs, [k for k in figs if k != "np_resid_db"])
    if figs["np_resid_db"] > max(2 * run.figures.get("np_resid_db", 0.0), 1e-6):
        raise runs.RunError(f"run {run.bench} {run.corner}: residual {figs['np_resid_db']:.3g} dB from the table, "
                            f"{run.figures.get('np_resid_db')} printed")
    return p


def agreement(p, f_bench, nf_bench, zs_bench):
    """[(f, NF of the noise bench, NF of the fit at the bench's source, NF of the fit at 50 ohm at the pad)]."""
    rows = []
    for f0 in AGREE_F:
        k = p.at(f0)
        if not np.any(np.abs(f_bench - f0) <= 1e-9 * f0):
            raise MeasurementError(f"noise bench: no point at {f0 / 1e9:g} GHz")
        rows.append((f0, band.at(f_bench, nf_bench, f0), float(p.nf_db(zs_bench(f0))[k]),
                     float(p.nf_db(noiseparams.Z0)[k])))
    return rows


def header(corner, run, parts, rev, date, netlists, p=None):
    c = corner
    passives = "typical" if c.res == "typ" else f"res {c.res}, cap {c.cap}, hbt {c.hbt}"
    lines = [
        " kanwidelna 1-5 GHz LNA (IHP SG13G2): S-parameters of the IP alone, port 1 RFIN, port 2 OUT, "
        f"{parts['z0']:g} ohm",
        f" corner {c.name}: process {c.process}, supply {c.vdd:g} V, temperature {c.temp:g} C, passives {passives}",
        f" operating point of the sp bench: I1 = {run.figures['i1_ma']:.4g} mA, I2 = {run.figures['i2_ma']:.4g} mA,"
        f" EN tied to VDD through 1 kohm, and the stated load's DC path ({parts['rl'] / 1e3:g} kohm from OUT to VSS)"
        " in place",
        f" de-embedded exactly: the bench's DC blocks in series with port 1 ({parts['cb1'] * 1e9:g} nF) and port 2 "
        f"({parts['cb2'] * 1e9:g} nF), then the load {parts['rl'] / 1e3:g} kohm || {parts['cl'] * 1e15:g} fF at OUT "
        "(subtracted from Y22)",
        f" netlist: {netlists}; Ls1 and LD2 lumped models (Q = 10 at 3 GHz); the top level's wire loads kept; "
        "ideal supply (no package)",
    ]
    benches = "sp"
    if p is not None:
        benches = "sp noise noiseparams"
        lines += [
            f" noise block (after the S-parameters): freq, NFmin (dB), |Gamma_opt|, angle (deg), Rn/{parts['z0']:g}, "
            f"{len(p.f)} frequencies {p.f[0] / 1e9:g} to {p.f[-1] / 1e9:g} GHz, the IP at the pad at the noise "
            "bench's operating point",
            f" from .noise with the source stepped through {int(np.min(p.points))} impedances a frequency "
            "(benches/noiseparams.py), Lane's least-squares fit (rfmeas/noiseparams.py), worst residual "
            f"{float(np.max(p.resid_db)):.2g} dB; the source at 290 K, its DC block de-embedded, the load noiseless",
        ]
    lines.append(f" simulated by signoff sim {CONFIG} {benches} --corner {c.name} --samples 0 (the kit's models) at "
                 f"git {rev}, {date}; written by {GENERATOR}")
    return "\n".join(lines)


def write(path, f, s, z0, comments, p=None):
    """The Touchstone file (RI) at path, written by scikit-rf, with the noise block of p if given."""
    import skrf
    net = sparam.network(f, s, z0)
    net.comments = comments
    if p is not None:
        net.set_noise_a(skrf.Frequency.from_f(p.f, unit="Hz"), p.fmin_db, p.gamma_opt(z0), p.rn)
    path = Path(path)
    net.write_touchstone(filename=path.stem, dir=path.parent, skrf_comment=False)
    return path.with_suffix(".s2p")


def read_back(path, p, z0):
    """scikit-rf's Network.nfmin, g_opt and rn of the written file at its noise frequencies, against p."""
    import skrf
    net = skrf.Network(str(path))
    if not net.noisy or net.noise_freq is None:
        raise DeembedError(f"{path}: scikit-rf reads no noise block")
    fn = net.noise_freq.f
    if len(fn) != len(p.f) or np.any(np.abs(fn - p.f) > 1e-9 * p.f):
        raise DeembedError(f"{path}: scikit-rf reads {len(fn)} noise frequencies, {len(p.f)} written")
    at = net.copy()
    at.resample(net.noise_freq)              # the S and noise data at the noise frequencies themselves
    got = {"NFmin": at.nfmin_db, "Gamma_opt": at.g_opt, "Rn": at.rn}
    want = {"NFmin": p.fmin_db, "Gamma_opt": p.gamma_opt(z0), "Rn": p.rn}
    for k in got:
        err = np.max(np.abs(got[k] - want[k]) / np.maximum(np.abs(want[k]), 1e-3))
        if not err <= READBACK_TOL:
            raise DeembedError(f"{path}: scikit-rf reads {k} back {err:.3g} (relative) from what was written")
    return net


def draw(params, corners, footer, path):
    """NFmin and NF at 50 ohm (left), |Gamma_opt| and Rn/50 (right), against frequency, at PNG_CORNERS."""
    words = {c.name: panels.label(c) for c in corners}
    fig = panels.figure("Noise parameters of the IP at the pad (fitted from .noise, the source stepped)", None,
                        footer)
    axes = (fig.add_axes((0.08, 0.16, 0.40, 0.72)), fig.add_axes((0.58, 0.16, 0.40, 0.72)))
    for ax, ylabel in zip(axes, ("noise figure (dB)", "|Gamma_opt|, Rn / 50 ohm")):
        ax.set_xlabel("frequency (GHz)")
        ax.set_ylabel(ylabel)
        ax.grid(True, which="both", color="#dddddd", linewidth=0.6)
        panels.band_mark(ax)
        ax.set_xlim(0.5, 6)
    for (name, p), colour in zip(params.items(), panels.COLOURS):
        g = p.f / 1e9
        axes[0].plot(g, p.nf_db(noiseparams.Z0), color=colour, linewidth=1.4, label=f"NF 50 ohm, {words[name]}")
        axes[0].plot(g, p.fmin_db, color=colour, linewidth=1.2, linestyle="--", label=f"NFmin, {name}")
        axes[1].plot(g, np.abs(p.gamma_opt()), color=colour, linewidth=1.4, label=f"|Gamma_opt|, {name}")
        axes[1].plot(g, p.rn / noiseparams.Z0, color=colour, linewidth=1.2, linestyle="--", label=f"Rn/50, {name}")
    axes[0].legend(loc="upper right", fontsize=6.5)
    axes[1].legend(loc="upper left", fontsize=6.5, ncol=2)
    axes[1].set_ylim(0, max(1.6, 1.45 * max(float(np.max(p.rn)) for p in params.values()) / noiseparams.Z0))
    panels.save(fig, path)
    size = path.stat().st_size
    if size > MAX_PNG_BYTES:
        raise runs.RunError(f"{path}: {size} bytes, over {MAX_PNG_BYTES}")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="plots.touchstone", description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=OUT, help=f"folder of the .s2p files (default {OUT})")
    ap.add_argument("--png", default=PNG, help=f"the noise parameters' curve (default {PNG})")
    ap.add_argument("--runs", default=RUNS, help=f"folder of the signoff sim runs (default {RUNS})")
    args = ap.parse_args(argv)
    start = time.monotonic()
    try:
        root = root_of()
        parts = bench_parts(root / DECK)
        zs_bench = noiseparams.parse_deck((root / NOISE_DECK).read_text(), NOISE_DECK, base=root).source
        drawn, schematic = runs.cells(root)
        netlists = runs.netlist_words(drawn, schematic)
        rev, date = runs.provenance(root)
        corners = runs.corners(root)
        results = []
        for c in corners:
            got, missed = runs.simulate(root, runs.Sim("sp-noise", BENCHES, c.name, config=CONFIG), args.runs,
                                        schematic)
            run = runs.find(got, "sp", c.name)
            f, s = read_sp(run.folder)
            runs.agree(run, sparam.stability_figures(f, s), ("k_min", "mu_min"))
            f_nb, nf_nb = noise_bench(runs.find(got, "noise", c.name))
            p = noise_params(runs.find(got, "noiseparams", c.name), zs_bench)
            results.append((c, run, f, deembed(f, s, parts), p, agreement(p, f_nb, nf_nb, zs_bench),
                            [v.row for v in missed if runs.binds(root, v.row, c.name)]))
    except (runs.RunError, MeasurementError, ConfigError, OSError) as e:
        print(f"touchstone: error: {e}", file=sys.stderr)
        return 1
    out = root / args.out
    out.mkdir(parents=True, exist_ok=True)
    try:
        for c, run, f, s, p, _, missed in results:
            path = write(out / f"lna_{c.name}.s2p", f, s, parts["z0"],
                         header(c, run, parts, rev, date, netlists, p), p)
            read_back(path, p, parts["z0"])
            print(f"{shown(path, root)}: {path.stat().st_size} bytes, noise block of {len(p.f)} frequencies "
                  "read back by scikit-rf" + (f" (rows missed in its run: {', '.join(missed)})" if missed else ""))
        by_name = {c.name: p for c, _, _, _, p, _, _ in results}
        png = root / args.png
        draw({k: by_name[k] for k in PNG_CORNERS}, corners,
             f"make touchstone at git {rev}, {date}: {netlists}, the kit's models\n"
             f"noiseparams bench ({CONFIG}): .noise at {int(min(np.min(p.points) for p in by_name.values()))} "
             "source impedances a frequency, Lane's least-squares fit", png)
        print(f"{shown(png, root)}: {png.stat().st_size} bytes")
    except (MeasurementError, runs.RunError, OSError) as e:
        print(f"touchstone: error: {e}", file=sys.stderr)
        return 1
    failed = print_agreement(results)
    print(f"touchstone: {len(results)} files in {args.out}, {time.monotonic() - start:.0f} s")
    if failed:
        print(f"touchstone: FAIL: {failed} point(s) where the fit's NF at the noise bench's source is more than "
              f"{AGREE_DB:g} dB from the noise bench's", file=sys.stderr)
        return 1
    return 0


def shown(path, root):
    return path.relative_to(root) if path.is_relative_to(root) else path


def print_agreement(results):
    """The table of the agreement; the number of points beyond AGREE_DB (the fit at the bench's own source)."""
    print(f"noise parameters: NF of the noise bench (50 ohm through its 10 pF DC block) against the fit at the "
          f"same source (gate: within {AGREE_DB:g} dB) and at 50 ohm at the pad (information: the difference is "
          "the block's reactance, not the fit)")
    print(f"  {'corner':<11} {'GHz':>4} {'bench dB':>9} {'fit dB':>9} {'diff dB':>10} {'fit 50 dB':>10} "
          f"{'diff dB':>8}  NFmin dB  |Gopt|  ang deg  Rn ohm  resid dB")
    failed, worst = 0, (0.0, "")
    for c, _, _, _, p, rows, _ in results:
        for f0, nb, nfit, n50 in rows:
            k = p.at(f0)
            g = p.gamma_opt()[k]
            d = nfit - nb
            bad = not abs(d) <= AGREE_DB
            failed += bad
            if abs(d) >= worst[0]:
                worst = (abs(d), f"{c.name} {f0 / 1e9:g} GHz")
            print(f"  {c.name:<11} {f0 / 1e9:>4g} {nb:>9.4f} {nfit:>9.4f} {d:>+10.2e} {n50:>10.4f} {n50 - nb:>+8.3f}"
                  f"  {p.fmin_db[k]:>8.3f}  {abs(g):>6.3f}  {np.degrees(np.angle(g)):>7.1f}  {p.rn[k]:>6.2f}  "
                  f"{p.resid_db[k]:>8.1e}" + ("  FAIL" if bad else ""))
    print(f"  worst agreement: {worst[0]:.2e} dB at {worst[1]}; worst fit residual "
          f"{max(float(np.max(r[4].resid_db)) for r in results):.2e} dB")
    return failed


if __name__ == "__main__":
    sys.exit(main())
