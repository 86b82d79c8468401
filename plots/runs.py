"""Fresh `signoff sim` runs for the plots and the Touchstone files, and what they printed, checked.

One call a corner (plots.simout, the reading of what signoff printed, reads one corner at a time):
    signoff sim signoff/lna.toml BENCH... --corner C --samples 0 -j 2 --out OUT [--at NAME=V1,V2]
Each run's data files are then in OUT/spec/BENCH/C[_NAME_V] (signoff's layout of its run folders).
A call fails (RunError) on a run that printed a reason instead of figures, a row 'not measured', a line that
can't be read, anything on stderr, a non-zero exit with no missed row to explain it, a netlist other than the
configured one (extracted core cells, the rest schematic), or a run folder that is not there. A missed row is
not a failed run: it is returned, and the generators print and record it.
"""
import subprocess
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

from plots import config, simout

CONFIG = "signoff/lna.toml"
CORNERS_FILE = "signoff/corners.toml"
# Folders whose uncommitted changes would make a run differ from the revision it names.
SOURCES = ("ip", "benches", "rfmeas", "signoff", "plots", "layout", "crossings", "model", "twotone", "views", "xschem")


class RunError(Exception):
    """A simulation did not give a complete, trustworthy set of data files."""


@dataclass(frozen=True)
class Sim:
    """One signoff sim call: some benches at one corner, with --at sweeps (e.g. ("tramp", ("1e-6", "1e-5"))), of
    the configuration config (signoff/lna.toml, or benches/extra.toml, which includes it)."""
    group: str
    benches: tuple
    corner: str
    at: tuple = ()
    config: str = CONFIG

    def out(self, out_root):
        return Path(out_root) / self.group / self.corner

    def command(self, out_root):
        cmd = ["signoff", "sim", self.config, *self.benches, "--corner", self.corner, "--samples", "0", "-j", "2",
               "--out", str(self.out(out_root))]
        for name, values in self.at:
            cmd += ["--at", f"{name}={','.join(values)}"]
        return cmd

    def expected_runs(self):
        n = 1
        for _, values in self.at:
            n *= len(values)
        return n


@dataclass
class Run:
    bench: str
    corner: str
    at: dict            # NAME -> float, the --at values of this run ({} for none)
    folder: Path
    figures: dict = field(default_factory=dict)   # what signoff printed for the run, name -> float


def _at_pairs(text):
    """'tramp=1e-06 vdd=1.2' -> [('tramp', '1e-06'), ('vdd', '1.2')]"""
    return [tuple(p.split("=", 1)) for p in text.split()]


def run_folder(sim_out, bench, corner, at_text):
    """signoff's run folder: spec/BENCH/CORNER, with _NAME_VALUE appended for each --at value."""
    return Path(sim_out) / "spec" / bench / (corner + "".join(f"_{k}_{v}" for k, v in _at_pairs(at_text)))


def check_output(text, stderr, returncode, sim, schematic_cells):
    """The runs and missed rows of one call's output; RunError on any problem (see the module's docstring)."""
    out = simout.parse(text, sim.corner, list(sim.benches))
    problems = list(out.problems)
    if stderr.strip():
        problems.append(f"signoff wrote on stderr: {stderr.strip()[:400]}")
    for r in out.runs:
        if r.error:
            problems.append(f"run {r.bench} {sim.corner} {r.at}: {r.error}")
    problems += [f"row {v.row} not measured: {v.reason}" for v in out.verdicts if v.status == "not measured"]
    for b in sim.benches:
        n = sum(r.bench == b for r in out.runs)
        if n != sim.expected_runs():
            problems.append(f"bench {b} printed {n} runs at {sim.corner}, {sim.expected_runs()} expected")
    missed = [v for v in out.verdicts if v.status == "missed"]
    if returncode != 0 and not missed and not problems:
        problems.append(f"signoff sim exited with {returncode} but printed no missed row and no failure")
    if out.netlists:
        listed = out.netlists.removeprefix("Schematic of ")
        if listed != out.netlists:
            got = {c.strip() for c in listed.split(",")}
        else:                      # every leaf from its layout: signoff names no schematic cell
            got = set() if out.netlists in ("Extracted netlists", "Configured netlists") else None
        if got != set(schematic_cells):
            problems.append(f"signoff simulated '{out.netlists}', not the configured netlists "
                            f"(schematic of {', '.join(schematic_cells)} only, the rest extracted)")
    if problems:
        raise RunError(f"{' '.join(sim.command('OUT'))}:\n  " + "\n  ".join(problems))
    return out.runs, missed


def simulate(root, sim, out_root, schematic_cells):
    """Run one call fresh (signoff empties its folder first); its Run list (folders checked) and missed rows."""
    cmd = sim.command(out_root)
    print("+", " ".join(cmd), flush=True)
    r = subprocess.run(cmd, cwd=root, capture_output=True, text=True)
    sim_out = Path(root) / sim.out(out_root)
    sim_out.mkdir(parents=True, exist_ok=True)
    (sim_out / "signoff-sim.log").write_text(r.stdout + r.stderr)
    parsed, missed = check_output(r.stdout, r.stderr, r.returncode, sim, schematic_cells)
    runs = []
    for p in parsed:
        folder = run_folder(sim_out, p.bench, sim.corner, p.at)
        if not folder.is_dir():
            raise RunError(f"run {p.bench} {sim.corner} {p.at}: no run folder {folder}")
        runs.append(Run(p.bench, sim.corner, {k: float(v) for k, v in _at_pairs(p.at)}, folder, p.figures))
    return runs, missed


def find(runs, bench, corner, **at):
    """The one run of bench at corner with these --at values (relative 1e-9); RunError if none or several."""
    hits = [r for r in runs if r.bench == bench and r.corner == corner and set(r.at) == set(at)
            and all(abs(r.at[k] - v) <= 1e-9 * abs(v) for k, v in at.items())]
    if len(hits) != 1:
        raise RunError(f"{len(hits)} runs of {bench} at {corner} {at or ''}, one expected")
    return hits[0]


def cells(root):
    """(drawn cells simulated from their extraction, cells simulated as schematics), from signoff/lna.toml."""
    data = tomllib.loads((Path(root) / CONFIG).read_text())
    listed = data["library"]["cells"]
    drawn = [c["name"] for c in data.get("cell", []) if c.get("layout")]
    for c in drawn:
        layout = next(x["layout"] for x in data["cell"] if x["name"] == c)
        if not (Path(root) / layout).is_file():
            raise RunError(f"{layout}: missing (run `make layout`)")
    return sorted(c for c in listed if c in drawn), [c for c in listed if c not in drawn]


def netlist_words(drawn, schematic):
    """How a figure's netlist is named: every leaf extracted, or the extracted ones and the schematic rest."""
    def both(xs):
        return xs[0] if len(xs) == 1 else ", ".join(xs[:-1]) + " and " + xs[-1]
    if not drawn:
        raise RunError("no leaf of signoff/lna.toml is drawn")
    if not schematic:
        return f"extracted leaves, all of them ({', '.join(drawn)})"
    return f"extracted core ({', '.join(drawn)}), schematic {both(schematic)}"


def git(root, *args):
    r = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
    return r.stdout.rstrip() if r.returncode == 0 else ""   # rstrip: porcelain's first line may open with a space


def provenance(root):
    """Revision (with a note of uncommitted sources) and UTC date of a generation."""
    rev = git(root, "rev-parse", "--short", "HEAD") or "unknown"
    dirty = git(root, "status", "--porcelain", "--", *SOURCES)
    if dirty:
        rev += " with uncommitted changes in " + ", ".join(sorted({ln[3:].split("/")[0] for ln in dirty.splitlines()}))
    return rev, datetime.now(timezone.utc).strftime("%Y-%m-%d")


def corners(root):
    """The locked corners, in their file's order (plots.config reads any [[corner]] file)."""
    return config.corners(CORNERS_FILE, root)


def limit(root, row):
    """The [[spec]] row of that name (its min or max), from the configuration and the locked limits."""
    for r in config.rows(CONFIG, root):
        if r.name == row:
            return r
    raise RunError(f"{CONFIG}: no row {row}")


def binds(root, row, corner):
    """Does the row gate at this corner? Not a stretch row, nor one that names other corners (--corner
    replaces each row's corners, so signoff sim judges a tt-only row at every corner it is given)."""
    r = limit(root, row)
    return not r.stretch and (not r.corners or corner in r.corners)


def agree(run, computed, names):
    """Each named figure recomputed from the run's data must equal the one signoff printed for that run
    (to its printed precision, about 5 digits), so the curves drawn are the data that were judged."""
    for n in names:
        if n not in run.figures:
            raise RunError(f"run {run.bench} {run.corner}: signoff printed no {n}")
        p, c = run.figures[n], computed[n]
        if abs(p - c) > 1e-3 * max(abs(p), abs(c)) + 1e-3:
            raise RunError(f"run {run.bench} {run.corner} {run.at or ''}: {n} = {c:.6g} from {run.folder}, "
                           f"but signoff printed {p:.6g}")
