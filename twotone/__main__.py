"""python3 -m twotone [--out doc/twotone.md]: the transistor two-tone at the extreme corners, and its record.

One `signoff sim` a corner runs the two input powers (-j 2: at most two ngspice at once) on the extracted core;
another, where signoff/lna.toml has a bench `model`, takes the model's IIP3 at that corner.
Exit status 1 if any transistor run fails or misses (the record is written first; a model bench that is
present and fails counts too), 2 if nothing could run. A missing model bench is recorded, and fails nothing.
"""
import argparse
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone

from plots import config, simout
from plots.runs import git

from . import report, slope

PROJECT_CONFIG = "signoff/lna.toml"
CORNERS_FILE = "signoff/corners.toml"
GENERATED = "build/twotone/lna.twotone.toml"
CORNERS = ("tt", "ss_hot", "ss_hot_bcs", "ss_cold", "ff_cold")
PIN_DBM = (-35.0, -25.0)            # per tone, 10 dB apart below compression (tt: IM3 -61 and -41 dBc)
FLOOR_CORNER, FLOOR_DBM = "tt", -55.0   # one more run 20 dB lower: IM3 still 3:1, so above the numeric floor
IIP3_MIN_DBM = -15.0                # the specification's row (judged on the model); held here too
SETTLE_MAX_DB = 0.1                 # IIP3 of the last beat against the beat before
PIN_TOL_DB = 0.01                   # available power read back from the EMF against the one asked
MODEL_BENCH = "model"
MODEL_MISSING = "model bench not present; not compared"
AT = re.compile(r"^pin_dbm=(?P<v>\S+)$")


@dataclass
class Point:
    pin_asked: float
    figures: dict = field(default_factory=dict)
    error: str = ""
    run_s: float | None = None
    failures: list = field(default_factory=list)


@dataclass
class CornerResult:
    name: str
    words: str
    points: list
    fund_slope: float | None = None
    im3_slope: float | None = None
    model: float | None = None
    model_text: str = ""
    call_s: float = 0.0
    failures: list = field(default_factory=list)        # transistor runs
    model_failures: list = field(default_factory=list)  # a model bench that is present and fails
    netlists: str = ""

    @property
    def status(self):
        return "FAILED" if self.failures or self.model_failures else "met"


def write_config(root):
    out = root / GENERATED
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(
        "# Written by python3 -m twotone (make twotone): the project's configuration with the transistor\n"
        "# two-tone bench added, outside CI.\n"
        f'include = ["{PROJECT_CONFIG}"]\n'
        'name = "lna-twotone"\n\n'
        "[[bench]]\n"
        'name = "twotone"\n'
        'deck = "benches/twotone.sp"\n'
        'cell = "lna_cs"\n'
        'post = "python3 -m rfmeas twotone"\n')


def sim_command(corner, powers=PIN_DBM, folder=None):
    return ["signoff", "sim", GENERATED, "twotone", "--corner", corner, "--samples", "0",
            "--at", "pin_dbm=" + ",".join(f"{p:g}" for p in powers), "-j", "2",
            "--out", f"build/twotone/{folder or corner}"]


def model_command(corner):
    return ["signoff", "sim", PROJECT_CONFIG, MODEL_BENCH, "--corner", corner, "--samples", "0",
            "--out", f"build/twotone/model/{corner}"]


def has_bench(root, path, name):
    return any(b.get("name") == name for _, data in config.load_chain(path, root) for b in data.get("bench", []))


def run_seconds(root, folder, corner, pin):
    """An ngspice run's time from its folder: the run deck written, then its log last written."""
    folders = sorted((root / "build/twotone" / folder / "spec/twotone").glob(f"{corner}_pin_dbm_{pin:g}*"))
    for d in folders:
        deck, log = d / "run.sp", d / "run.log"
        if deck.is_file() and log.is_file():
            return log.stat().st_mtime - deck.stat().st_mtime
    return None


def asked_power(run):
    m = AT.match(run.at)
    if not m:
        return None
    try:
        return float(m["v"])
    except ValueError:
        return None


def transistor_runs(root, corner, words, powers=PIN_DBM, folder=None):
    folder = folder or corner
    cmd = sim_command(corner, powers, folder)
    print("+", " ".join(cmd), flush=True)
    t0 = time.monotonic()
    r = subprocess.run(cmd, cwd=root, capture_output=True, text=True)
    call_s = time.monotonic() - t0
    (root / "build/twotone" / f"{folder}.log").write_text(r.stdout + r.stderr)
    sys.stdout.write(r.stdout)
    out = simout.parse(r.stdout, corner, ["twotone"])
    res = CornerResult(corner, words, [Point(p) for p in powers], call_s=call_s, netlists=out.netlists)
    res.failures += out.problems
    if r.stderr.strip():
        res.failures.append(f"signoff wrote on stderr: {r.stderr.strip()[:400]}")
    for run in out.runs:
        p = asked_power(run)
        point = next((q for q in res.points if p is not None and abs(q.pin_asked - p) < 1e-9), None)
        if point is None:
            res.failures.append(f"a run at an unasked condition '{run.at}'")
            continue
        if point.figures or point.error:
            res.failures.append(f"two runs at {run.at}")
            continue
        point.error, point.figures = run.error, run.figures
    for q in res.points:
        q.run_s = run_seconds(root, folder, corner, q.pin_asked)
        check_point(q)
        res.failures += [f"{q.pin_asked:g} dBm: {f}" for f in q.failures]
    if len(res.points) == 2 and all(q.figures and not q.error for q in res.points):
        try:
            res.fund_slope, res.im3_slope = slope.slopes(*[q.figures for q in res.points])
            res.failures += slope.slope_failures(res.fund_slope, res.im3_slope)
        except slope.SlopeError as e:
            res.failures.append(f"no slope: {e}")
    if r.returncode != 0 and not res.failures:
        res.failures.append(f"signoff sim exited with {r.returncode} but printed no failure")
    return res


def check_point(q):
    if q.error:
        q.failures.append(f"run failed: {q.error}")
        return
    if not q.figures:
        q.failures.append("no run printed")
        return
    need = ("pin_dbm", "iip3_dbm", "p_fund_dbm", "p_im3_dbm", "iip3_settle_db", "i1_ma", "i2_ma")
    missing = [k for k in need if k not in q.figures]
    if missing:
        q.failures.append(f"figures missing: {', '.join(missing)}")
        return
    f = q.figures
    if abs(f["pin_dbm"] - q.pin_asked) > PIN_TOL_DB:
        q.failures.append(f"available power read back {f['pin_dbm']:.4f} dBm, not the {q.pin_asked:g} asked")
    if abs(f["iip3_settle_db"]) > SETTLE_MAX_DB:
        q.failures.append(f"not settled: IIP3 moved {f['iip3_settle_db']:+.3f} dB from the beat before")
    if f["iip3_dbm"] < IIP3_MIN_DBM:
        q.failures.append(f"IIP3 {f['iip3_dbm']:.2f} dBm below the specification's {IIP3_MIN_DBM:g} dBm")


def floor_check(root, words, ref):
    """One run FLOOR_DBM per tone at FLOOR_CORNER: its IM3 slope against the corner's lower power must be 3."""
    res = transistor_runs(root, FLOOR_CORNER, words, (FLOOR_DBM,), folder=f"floor_{FLOOR_CORNER}")
    low = ref.points[0]
    if res.points[0].figures and not res.points[0].error and low.figures and not low.error:
        try:
            res.fund_slope, res.im3_slope = slope.slopes(res.points[0].figures, low.figures)
            res.failures += slope.slope_failures(res.fund_slope, res.im3_slope)
        except slope.SlopeError as e:
            res.failures.append(f"no slope: {e}")
    elif not res.failures:
        res.failures.append(f"no {low.pin_asked:g} dBm run at {FLOOR_CORNER} to compare with")
    return res


def model_iip3(root, corner, res):
    cmd = model_command(corner)
    print("+", " ".join(cmd), flush=True)
    r = subprocess.run(cmd, cwd=root, capture_output=True, text=True)
    (root / "build/twotone" / f"model.{corner}.log").write_text(r.stdout + r.stderr)
    sys.stdout.write(r.stdout)
    out = simout.parse(r.stdout, corner, [MODEL_BENCH])
    runs = [x for x in out.runs if x.bench == MODEL_BENCH]
    problems = list(out.problems)
    if len(runs) != 1:
        problems.append(f"{len(runs)} model runs printed, one expected")
    elif runs[0].error:
        problems.append(f"model run failed: {runs[0].error}")
    elif "iip3_dbm" not in runs[0].figures:
        problems.append("the model printed no iip3_dbm")
    if r.returncode != 0 and not problems:
        problems.append(f"signoff sim exited with {r.returncode}")
    if problems:
        res.model_failures += problems
        res.model_text = "FAILED: " + "; ".join(problems)
    else:
        res.model = runs[0].figures["iip3_dbm"]
        res.model_text = f"{res.model:.2f}"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="twotone", description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="doc/twotone.md", help="the record to write (default doc/twotone.md)")
    args = ap.parse_args(argv)
    started = time.monotonic()
    try:
        root = config.root_of()
        known = {c.name: c for c in config.corners(CORNERS_FILE, root)}
        absent = [c for c in CORNERS if c not in known]
        if absent:
            raise config.ConfigError(f"{CORNERS_FILE}: no corner {', '.join(absent)}")
        model_present = has_bench(root, PROJECT_CONFIG, MODEL_BENCH)
    except config.ConfigError as e:
        print(f"twotone: error: {e}", file=sys.stderr)
        return 2
    write_config(root)
    try:
        tomllib.loads((root / GENERATED).read_text())
    except tomllib.TOMLDecodeError as e:
        print(f"twotone: error: {GENERATED}: {e}", file=sys.stderr)
        return 2
    v = subprocess.run(["signoff", "validate", GENERATED], cwd=root, capture_output=True, text=True)
    validate = (v.stdout + v.stderr).strip().replace("\n", " ")
    results, floor = [], None
    if v.returncode == 0:
        for name in CORNERS:
            res = transistor_runs(root, name, known[name].words)
            if model_present:
                model_iip3(root, name, res)
            else:
                res.model_text = MODEL_MISSING
            results.append(res)
        floor = floor_check(root, known[FLOOR_CORNER].words, next(r for r in results if r.name == FLOOR_CORNER))
    dirty = git(root, "status", "--porcelain", "--", "ip", "benches", "rfmeas", "signoff", "twotone", "crossings")
    dirty_dirs = sorted({ln.split(None, 1)[1].split("/")[0] + "/" for ln in dirty.splitlines() if len(ln.split()) > 1})
    report.write(root / args.out, revision=git(root, "rev-parse", "--short", "HEAD") or "unknown (no git)",
                 dirty=", ".join(dirty_dirs), date=datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
                 validate=validate, validate_ok=v.returncode == 0, results=results,
                 commands=[("for each corner C, the transistors", " ".join(sim_command("C"))),
                           ("for each corner C, the model", " ".join(model_command("C"))),
                           (f"once, the numeric floor at {FLOOR_CORNER}",
                            " ".join(sim_command(FLOOR_CORNER, (FLOOR_DBM,), f"floor_{FLOOR_CORNER}")))],
                 model_present=model_present, total_s=time.monotonic() - started, floor=floor,
                 limits=dict(pin=PIN_DBM, iip3_min=IIP3_MIN_DBM, settle=SETTLE_MAX_DB, pin_tol=PIN_TOL_DB,
                             im3=(slope.IM3_SLOPE, slope.IM3_SLOPE_TOL),
                             fund=(slope.FUND_SLOPE, slope.FUND_SLOPE_TOL)))
    if v.returncode != 0:
        print(f"twotone: error: signoff validate {GENERATED} failed: {validate}", file=sys.stderr)
        return 2
    bad = [r for r in results if r.status != "met"]
    print(f"twotone: {len(results) - len(bad)} of {len(results)} corners met; floor check at {FLOOR_CORNER} "
          f"{floor.status}; record in {args.out}")
    for r in bad:
        for f in r.failures + r.model_failures:
            print(f"twotone: {r.name}: {f}")
    for f in floor.failures:
        print(f"twotone: floor check: {f}")
    return 1 if bad or floor.failures else 0


if __name__ == "__main__":
    sys.exit(main())
