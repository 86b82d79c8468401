"""make sigma: the 3 GHz gain's mismatch sigma per device group, with mismatch on one group at a time.

For each corner, `signoff sim signoff/lna.toml ac --samples 1` writes the ac bench's deck with the kit's
mismatch libraries and the netlist that signoff simulates (extracted lna_bias, lna_cg, lna_cs, lna_mirror,
lna_decap and lna_esd). Each group's samples are that deck with the seed set to the sample's number
and mm_ok=0 given to every kit device outside the group, so that only the group's devices draw their mismatch;
the group "all" leaves every device drawing, as signoff's own samples do. One ngspice a run, single-threaded
(.spiceinit from signoff's run), figures by rfmeas's ac measurement. Outside CI.

Writes doc/sigma.md (the table, generated, not edited by hand) and doc/sigma.csv (the same figures, which the
error budget prints beside its own per-group terms). A run that fails is counted and named; a group with fewer
than all its samples has no sigma (its row says how many ran), and the command exits 1.
Usage: python3 -m sigma [--corners tt,ss_cold,ff_cold] [--samples 40] [-j N] [--groups a,b,...]
"""
import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from layout.plan import MODELS, UNSIZED
from rfmeas.cli import measure
from rfmeas.errors import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "sigma"   # default of --out
KIT = tuple(m for m in MODELS if m not in UNSIZED)   # the sized kit devices the drawing knows: each draws mismatch
MOS = tuple(m for m in KIT if m.startswith("sg13_lv_"))
FIRST_SEED = 1001           # sample k of every group is drawn with seed FIRST_SEED + k


def group_of(cell, name, nets, model):
    """The device group of one kit device: cell, instance name, its nets (d g s for MOS), its model."""
    if model not in MOS:
        return "passives"
    d, g, s = nets[:3]
    ds = {d, s}
    if cell == "lna_bias":                    # by nets: the extracted cell's devices are numbered, its S/D in either order
        if g == "nb" and ds == {"nb", "vss"}:
            return "bias_mn1"
        if g == "nb" and ds == {"nd", "ns"}:
            return "bias_mn2"
        if g == "pb" and "vdd" in ds and ds & {"nb", "nd", "iref"}:
            return "bias_pmos"
        return "bias_rest"
    if cell == "lna_mirror":
        if g == "pg":
            for net, grp in (("ib1", "src_ib1"), ("ib2", "src_ib2"), ("ibc", "src_ibc")):
                if net in ds:
                    return grp
        if g in ("en", "enb"):
            return "switches"
        if g == "iref" and ("iref" in ds or "pd" in ds):
            return "mirror_nmos"
        return "mirror_mpd" if g == "pg" else "mirror_eq"
    if cell == "lna_cg":
        return {"g1": "m1", "ib1": "m1r"}.get(g, "switches")
    if cell == "lna_cs":
        if g == "g2":
            return "m2"
        if g == "ib2":
            return "m2r"
        if g == "ibc":
            return "m3" if "out" in ds else "m3r" if "ib2" in ds else "mg3" if "ibc" in ds else "switches"
        return "switches"
    return "switches"


GROUPS = ("bias_mn1", "bias_mn2", "bias_pmos", "bias_rest", "mirror_nmos", "mirror_mpd", "mirror_eq", "src_ib1", "src_ib2", "src_ibc",
          "m1r", "m1", "m2r", "m3r", "mg3", "m2", "m3", "passives", "switches")
ABOUT = {"bias_mn1": "lna_bias MN1 (the 1x diode)", "bias_mn2": "lna_bias MN2 (K = 16)",
         "bias_pmos": "lna_bias PMOS pair and IREF output MP3", "bias_rest": "lna_bias equalizer, compensation, start-up",
         "mirror_nmos": "lna_mirror input pair MNI, MNO", "mirror_mpd": "lna_mirror PMOS input MPD",
         "mirror_eq": "lna_mirror equalizer MA1, MA2, MT, ML", "src_ib1": "lna_mirror IB1 source",
         "src_ib2": "lna_mirror IB2 source", "src_ibc": "lna_mirror IBC source", "m1r": "lna_cg replica M1R",
         "m1": "lna_cg M1", "m2r": "lna_cs replica M2R", "m3r": "lna_cs replica cascode M3R",
         "mg3": "lna_cs cascode gate diode MG3", "m2": "lna_cs M2", "m3": "lna_cs cascode M3",
         "passives": "every rppd, rhigh and cap_cmim", "switches": "EN switches and inverters", "all": "every device"}


def masked(cells_text, group):
    """cells.spice with mm_ok=0 on every kit device outside GROUP (all devices draw for group 'all')."""
    out, cell, seen = [], None, set()
    for line in cells_text.splitlines():
        low = line.split()
        if low and low[0].lower() == ".subckt":
            cell = low[1].lower()
        elif low and low[0][0] in "xX":
            model = next((t for t in low[1:] if t in KIT), None)
            if model:
                nets = low[1:low.index(model)]
                grp = group_of(cell, low[0], [n.lower() for n in nets], model)
                seen.add(grp)
                if group != "all" and grp != group:
                    line += " mm_ok=0"
        out.append(line)
    if group != "all" and group not in seen:
        raise SystemExit(f"sigma: group {group} has no device in the netlist")
    return "\n".join(out) + "\n"


def one(job):
    """One sample: (corner, group, k) -> (corner, group, k, figures or error text)."""
    corner, group, k, base, out = job
    run = out / corner / group / str(k)
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    for f in (".spiceinit",):
        shutil.copy(base / f, run / f)
    (run / "cells.spice").write_text(masked((base / "cells.spice").read_text(), group))
    deck = re.sub(r"^\.option seed=\d+", f".option seed={FIRST_SEED + k}", (base / "run.sp").read_text(),
                  count=1, flags=re.M)
    (run / "run.sp").write_text(deck)
    with open(run / "run.log", "w") as log:
        p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    if p.returncode != 0:
        return corner, group, k, f"ngspice exit {p.returncode}"
    try:
        return corner, group, k, measure("ac", run)
    except MeasurementError as e:
        return corner, group, k, str(e)


def base_deck(root, corner, schematic=False):
    """signoff's ac deck at CORNER with the mismatch libraries (its first sample), and its .spiceinit."""
    out = root / corner / "base"
    cmd = ["signoff", "sim", "signoff/lna.toml", "ac", "--corner", corner, "--samples", "2", "--out", str(out)]
    cmd += ["--schematic"] if schematic else []
    p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    run = out / "spec" / "ac" / f"{corner}_sample_1"
    if p.returncode != 0 or not (run / "run.sp").is_file():
        raise SystemExit(f"sigma: {' '.join(cmd)} failed:\n{p.stdout}{p.stderr}")
    if "mismatch" not in (run / "run.sp").read_text():
        raise SystemExit(f"sigma: {run}/run.sp has no mismatch library")
    shutil.copy(out / "spice" / ".spiceinit", run / ".spiceinit")
    return run, p.stdout.splitlines()[-1]


def stats(values):
    n = len(values)
    mean = sum(values) / n
    return mean, math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1)) if n > 1 else float("nan")


def main():
    ap = argparse.ArgumentParser(prog="python3 -m sigma")
    ap.add_argument("--corners", default="tt,ss_cold,ff_cold")
    ap.add_argument("--samples", type=int, default=40)
    ap.add_argument("-j", type=int, default=os.cpu_count())
    ap.add_argument("--groups", default=",".join(GROUPS + ("all",)))
    ap.add_argument("--record", default="doc/sigma")
    ap.add_argument("--schematic", action="store_true", help="every cell from its schematic (signoff sim --schematic)")
    ap.add_argument("--out", default=str(OUT), help="folder of the runs (emptied per group and sample)")
    a = ap.parse_args()
    out = Path(a.out).resolve()
    corners, groups = a.corners.split(","), a.groups.split(",")
    bases, jobs, rev_at = {}, [], revision()
    for c in corners:
        bases[c] = base_deck(out, c, a.schematic)
        for g in groups:
            masked((bases[c][0] / "cells.spice").read_text(), g)     # every group has devices
            jobs += [(c, g, k, bases[c][0], out) for k in range(1, a.samples + 1)]
    results = {}
    with ProcessPoolExecutor(a.j) as pool:
        for c, g, k, r in pool.map(one, jobs, chunksize=4):
            results.setdefault((c, g), []).append((k, r))
    rows, failed = [], []
    for c in corners:
        for g in groups:
            got = results[(c, g)]
            ok = [r for _, r in got if isinstance(r, dict)]
            failed += [f"{c} {g} sample {k}: {r}" for k, r in got if not isinstance(r, dict)]
            row = {"corner": c, "group": g, "samples": len(ok), "of": a.samples}
            for fig, scale in (("gain_3g_db", 1), ("gain_min_db", 1), ("i1_ma", 1), ("i2_ma", 1)):
                if len(ok) == a.samples:
                    mean, sd = stats([r[fig] for r in ok])
                    row[fig + "_mean"], row[fig + "_sigma"] = mean, sd
                    row[fig + "_min"] = min(r[fig] for r in ok)
            rows.append(row)
    write(a, corners, groups, rows, failed, bases, rev_at)
    print(f"sigma: {len(jobs)} runs, {len(failed)} failed; record in {a.record}.md and {a.record}.csv")
    for f in failed[:20]:
        print("failed:", f, file=sys.stderr)
    return 1 if failed else 0


def revision():
    """(short revision, whether ip/, layout/ or signoff/ differ from it, UTC time): taken when the base decks are
    made, so that the record names the netlists its runs used."""
    git = lambda *args: subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    stamp = subprocess.run(["date", "-u", "+%Y-%m-%d %H:%M UTC"], capture_output=True, text=True).stdout.strip()
    return git("rev-parse", "--short", "HEAD"), git("status", "--porcelain", "--", "ip", "layout", "signoff"), stamp


def write(a, corners, groups, rows, failed, bases, rev_at):
    rev, dirty, stamp = rev_at
    keys = ["corner", "group", "samples", "of"] + [f"{f}_{s}" for f in ("gain_3g_db", "gain_min_db", "i1_ma", "i2_ma")
                                                   for s in ("mean", "sigma", "min")]
    with open(ROOT / f"{a.record}.csv", "w", newline="") as fh:
        fh.write(f"# Generated by `make sigma` (python3 -m sigma) at git revision {rev}{' with uncommitted changes' if dirty else ''}; not edited by hand.\n")
        w = csv.DictWriter(fh, keys, restval="")
        w.writeheader()
        for r in rows:
            w.writerow({k: (f"{v:.5g}" if isinstance(v, float) else v) for k, v in r.items()})
    lines = ["# The 3 GHz gain's mismatch sigma per device group", "",
             f"Generated by `make sigma` (python3 -m sigma), base decks made {stamp} at git revision {rev}"
             f"{' with uncommitted changes in ip/, layout/ or signoff/' if dirty else ''}; not edited by hand.",
             f"The ac bench (signoff's deck, `signoff sim signoff/lna.toml ac --corner C --samples 2`, its first sample), {a.samples} samples",
             f"a group and corner (seeds {FIRST_SEED + 1} to {FIRST_SEED + a.samples}), mismatch on the group's devices"
             " only (mm_ok=0 on every other kit", "device); the group `all` draws every device, as signoff's samples do."
             " Netlists as signoff simulates them; its closing", f"line for the base deck: \"{bases[corners[0]][1]}\". sigma is the samples' standard deviation;"
             " RSS is the root of the sum of the groups' squares", "(the groups' draws are independent), set beside"
             " `all`. I1 and I2 are the stage currents (rfmeas's bias record).", ""]
    for c in corners:
        lines += [f"## {c}", "", "| group | devices | sigma 3 GHz gain [dB] | least in-band gain [dB] | sigma I1 [%] | sigma I2 [%] | samples |",
                  "|---|---|---|---|---|---|---|"]
        rss = 0.0
        for r in [r for r in rows if r["corner"] == c]:
            if "gain_3g_db_sigma" in r:
                s = r["gain_3g_db_sigma"]
                if r["group"] != "all":
                    rss += s * s
                lines.append(f"| {r['group']} | {ABOUT[r['group']]} | {s:.3f} | {r['gain_min_db_min']:.2f} | "
                             f"{100 * r['i1_ma_sigma'] / r['i1_ma_mean']:.2f} | {100 * r['i2_ma_sigma'] / r['i2_ma_mean']:.2f} | {r['samples']} |")
            else:
                lines.append(f"| {r['group']} | {ABOUT[r['group']]} | none | none | none | none | {r['samples']} of {r['of']} |")
        lines += ["", f"RSS of the groups: {math.sqrt(rss):.3f} dB.", ""]
    lines += ["## Failed runs", ""] + ([f"- {f}" for f in failed] or ["none"]) + [""]
    (ROOT / f"{a.record}.md").write_text("\n".join(lines))


if __name__ == "__main__":
    sys.exit(main())
