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
from rfmeas import sparam
from rfmeas.errors import MeasurementError
from rfmeas.wrdata import read, vector

from . import runs

DECK = "benches/sp.sp"
RUNS = "build/touchstone/runs"
OUT = "build/touchstone"
GENERATOR = "python3 -m plots.touchstone"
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


def header(corner, run, parts, rev, date, netlists):
    c = corner
    passives = "typical" if c.res == "typ" else f"res {c.res}, cap {c.cap}, hbt {c.hbt}"
    return "\n".join([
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
        f" simulated by signoff sim {runs.CONFIG} sp --corner {c.name} --samples 0 (the kit's models) at git "
        f"{rev}, {date}; written by {GENERATOR}",
    ])


def write(path, f, s, z0, comments):
    """The Touchstone file (RI) at path, written by scikit-rf."""
    net = sparam.network(f, s, z0)
    net.comments = comments
    path = Path(path)
    net.write_touchstone(filename=path.stem, dir=path.parent, skrf_comment=False)
    return path.with_suffix(".s2p")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="plots.touchstone", description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=OUT, help=f"folder of the .s2p files (default {OUT})")
    args = ap.parse_args(argv)
    start = time.monotonic()
    try:
        root = root_of()
        parts = bench_parts(root / DECK)
        drawn, schematic = runs.cells(root)
        netlists = runs.netlist_words(drawn, schematic)
        rev, date = runs.provenance(root)
        results = []
        for c in runs.corners(root):
            got, missed = runs.simulate(root, runs.Sim("sp", ("sp",), c.name), RUNS, schematic)
            run = runs.find(got, "sp", c.name)
            f, s = read_sp(run.folder)
            runs.agree(run, sparam.stability_figures(f, s), ("k_min", "mu_min"))
            results.append((c, run, f, deembed(f, s, parts),
                            [v.row for v in missed if runs.binds(root, v.row, c.name)]))
    except (runs.RunError, MeasurementError, ConfigError, OSError) as e:
        print(f"touchstone: error: {e}", file=sys.stderr)
        return 1
    out = root / args.out
    out.mkdir(parents=True, exist_ok=True)
    for c, run, f, s, missed in results:
        p = write(out / f"lna_{c.name}.s2p", f, s, parts["z0"], header(c, run, parts, rev, date, netlists))
        print(f"{p.relative_to(root)}: {p.stat().st_size} bytes" +
              (f" (rows missed in its run: {', '.join(missed)})" if missed else ""))
    print(f"touchstone: {len(results)} files in {args.out}, {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
