"""python3 -m crossings [--out doc/crossings.md]: run the short benches at every crossing and write the record.

Each crossing is simulated by the project's sign-off front-end, `signoff sim`, on a configuration that
includes signoff/lna.toml and crossings/corners.toml: ac, noise, sp, off, power and enable in one call, and
startup with its 1 us supply ramp in another. One crossing at a time, `-j 2`: at most two ngspice at once.
Exit status 1 if any crossing misses a row or fails (the record is written first), 2 if nothing could run.
"""
import argparse
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

from . import config, judge, parse, report

PROJECT_CONFIG = "signoff/lna.toml"
CROSSINGS_FILE = "crossings/corners.toml"
GENERATED = "build/crossings/lna.crossings.toml"
# The benches of each call, and what the call adds: startup takes the 1 us ramp, the shortest of its row.
GROUPS = (("main", ("ac", "noise", "sp", "off", "power", "enable"), ()),
          ("startup", ("startup",), ("--at", "tramp=1e-6")))


def git(root, *args):
    r = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
    return r.stdout.strip() if r.returncode == 0 else ""


def sim_command(crossing, benches, extra, group):
    return ["signoff", "sim", GENERATED, *benches, "--corner", crossing, "--samples", "0", "-j", "2",
            "--out", f"build/crossings/{crossing}/{group}", *extra]


def kit_lines(root, crossing):
    """The model-library lines of one run deck of a crossing, as signoff wrote them."""
    decks = sorted((root / "build/crossings" / crossing / "main/spec").glob("*/*/run.sp"))
    if not decks:
        return ["(no run deck found)"]
    return [ln for ln in decks[0].read_text().splitlines()[:12] if ln.startswith((".lib", ".include /", ".option"))]


def main(argv=None):
    ap = argparse.ArgumentParser(prog="crossings", description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="doc/crossings.md", help="the record to write (default doc/crossings.md)")
    args = ap.parse_args(argv)
    try:
        root = config.root_of()
        rows = config.rows(PROJECT_CONFIG, root)
        goals = config.goals(PROJECT_CONFIG, root)
        crossings = config.crossings(CROSSINGS_FILE, root)
    except config.ConfigError as e:
        print(f"crossings: error: {e}", file=sys.stderr)
        return 2
    config.write_config(root / GENERATED, PROJECT_CONFIG, CROSSINGS_FILE)
    v = subprocess.run(["signoff", "validate", GENERATED], cwd=root, capture_output=True, text=True)
    validate = (v.stdout + v.stderr).strip().replace("\n", " ") + ("" if v.returncode == 0 else
                                                                    f" (FAILED, exit {v.returncode})")
    results, per_crossing = {}, []
    for c in crossings:
        merged = parse.Output(corner=c.name)
        for group, benches, extra in GROUPS:
            cmd = sim_command(c.name, benches, extra, group)
            print("+", " ".join(cmd), flush=True)
            r = subprocess.run(cmd, cwd=root, capture_output=True, text=True)
            log = root / "build/crossings" / c.name / f"{group}.log"
            log.parent.mkdir(parents=True, exist_ok=True)
            log.write_text(r.stdout + r.stderr)
            out = parse.parse(r.stdout, c.name, benches)
            if r.stderr.strip():
                out.problems.append(f"signoff wrote on stderr: {r.stderr.strip()[:400]}")
            es = judge.entries(out, rows, benches)
            said_so = out.problems or any(e.status in (judge.FAILED, judge.MISSED) for e in es)
            if r.returncode != 0 and not said_so:
                out.problems.append(f"signoff sim exited with {r.returncode} but printed no miss and no failure")
            merged.runs += out.runs
            merged.verdicts += out.verdicts
            merged.problems += out.problems
            merged.netlists = merged.netlists or out.netlists
            sys.stdout.write(r.stdout)
        es = judge.entries(merged, rows, [b for _, bs, _ in GROUPS for b in bs])
        results[c.name] = (judge.crossing_status(es, merged.problems), merged)
        per_crossing.append((c.name, es))
    dirty = git(root, "status", "--porcelain", "--", "ip", "benches", "rfmeas", "signoff", "crossings")
    dirty_dirs = sorted({ln.split(None, 1)[1].split("/")[0] + "/" for ln in dirty.splitlines() if len(ln) > 3})
    cmds = [" ".join(sim_command("C", b, e, g)) for g, b, e in GROUPS]
    report.write(root / args.out, command="make crossings", revision=git(root, "rev-parse", "--short", "HEAD")
                 or "unknown (no git)", dirty=", ".join(dirty_dirs),
                 date=datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"), crossings=crossings,
                 results=results, per_crossing=per_crossing, rows=rows, goals=goals, validate=validate,
                 commands=cmds, kit_lines=kit_lines(root, crossings[0].name))
    bad = [n for n, (s, _) in results.items() if s != judge.MET]
    print(f"crossings: {len(crossings) - len(bad)} of {len(crossings)} met; record in {args.out}")
    for n in bad:
        print(f"crossings: {n}: {results[n][0]}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
