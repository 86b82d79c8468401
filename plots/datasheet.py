"""python3 -m plots.datasheet: the datasheet's per-corner tables, doc/datasheet_results.rst, from a finished
`signoff run signoff/lna.toml` in this tree (`make datasheet-table`).

It reads what that run left: build/signoff/lna/spec/values.csv (every row's figure at every corner, sample and
`at` point) and, for the model beside the transistors, the model bench's printed figures in
build/signoff/lna/spec/model/CORNER/command.log. A row's figure at a corner is its worst over that corner's
samples and `at` points (the least for a lower limit, the greatest for an upper one). Exits 1, writing nothing,
when a file, a corner or a figure is missing or garbled.
"""
import csv
import json
import re
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "signoff" / "lna"
OUT = ROOT / "doc" / "datasheet_results.rst"
CONFIGS = ("signoff/lna.limits.toml", "signoff/lna.toml")
MODEL_ROWS = ("iip3", "model_gain")          # judged on the Verilog-A model (model_gain: model against extracted)
BESIDE = (("voltage gain at 3 GHz (dB)", "gain_3g_model_db", "gain_3g_ext_db"),
          ("worst S11, 1-5 GHz (dB)", "s11_max_model_db", "s11_max_ext_db"),
          ("worst NF, 1-5 GHz (dB)", "nf_max_model_db", "nf_max_ext_db"),
          ("NF at 3 GHz (dB)", "nf_3g_model_db", "nf_3g_ext_db"))
# EN low, printed by the off bench at each locked corner (its post.log): the rows take the load's share out of
# the first; the datasheet gives the pin's whole current and OUT's level too (power-down at the pin).
POWER_DOWN = (("VDD pin's whole current, the stated load's DC path in place (uA)", "idd_pin_off_ua"),
              ("OUT's level (V)", "out_off_v"),
              ("the IP's own current, the load's share taken out (uA; rows idd_off)", "idd_off_ua"))
# The drawn gates' resistance, which the capacitance-only extraction leaves out: its NF cost by hand on the sixth
# build (M1 32 fingers contacted at one end, 2.95 ohm at tt, 4.07 ohm at 105 C with the top of the sheet's and
# contacts' ranges; doc/gate-resistance.md, the sixth build). Printed beside any NF row within 0.2 dB of its bar.
RG_NOTE = ("the drawn gates' resistance, which the extraction leaves out, adds about 0.11 dB at tt and 0.14 dB at "
           "105 C (by hand, doc/gate-resistance.md, the sixth build)")
NF_NEAR_DB = 0.2
FIGURE = re.compile(r"^([a-z0-9_]+) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")


class TableError(Exception):
    pass


def rows_and_corners():
    rows, corners = [], []
    for name in CONFIGS:
        conf = tomllib.loads((ROOT / name).read_text())
        rows += conf.get("spec", [])
        corners += [c["name"] for c in conf.get("corner", [])]
    corners += [c["name"] for c in tomllib.loads((ROOT / "signoff/corners.toml").read_text()).get("corner", [])]
    return rows, list(dict.fromkeys(corners))


def goals():
    return [g for name in CONFIGS for g in tomllib.loads((ROOT / name).read_text()).get("goal", [])]


def netlists():
    """The sentence that says which listed cells signoff/lna.toml simulates from their extraction (a [[cell]] with
    a layout) and which from their schematics."""
    conf = tomllib.loads((ROOT / "signoff/lna.toml").read_text())
    cells = conf.get("library", {}).get("cells", [])
    if not cells:
        raise TableError("signoff/lna.toml lists no cells")
    drawn = {c["name"] for c in conf.get("cell", []) if c.get("layout")}
    ext, sch = [c for c in cells if c in drawn], [c for c in cells if c not in drawn]

    def names(xs):
        xs = [f"``{x}``" for x in xs]
        return xs[0] if len(xs) == 1 else ", ".join(xs[:-1]) + " and " + xs[-1]
    words = []
    if ext:
        words.append(f"{names(ext)} from {'its' if len(ext) == 1 else 'their'} extraction")
    if sch:
        words.append(f"{names(sch)} from {'its schematic' if len(sch) == 1 else 'their schematics'}")
    return ", ".join(words)


def values():
    path = RUN / "spec" / "values.csv"
    if not path.is_file():
        raise TableError(f"{path} is missing: run `signoff run signoff/lna.toml` first")
    out = {}
    with open(path, newline="") as f:
        for rec in csv.DictReader(f):
            try:
                v = float(rec["value"])
            except (KeyError, TypeError, ValueError):
                raise TableError(f"{path}: a line without a number: {rec}")
            corner = rec["where"].split()[0]
            out.setdefault(rec["row"], {}).setdefault(corner, []).append(v)
    return out


def printed_figures(path, what, names):
    """The `name = value` figures a bench printed into PATH; TableError if the file or any of NAMES is missing."""
    if not path.is_file():
        raise TableError(f"{path} is missing: {what}")
    figs = {}
    for ln in path.read_text(errors="replace").splitlines():
        m = FIGURE.match(ln.strip())
        if m:
            figs[m.group(1)] = float(m.group(2))
    missing = [k for k in names if k not in figs]
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)}")
    return figs


def model_figures(corner):
    return printed_figures(RUN / "spec" / "model" / corner / "command.log",
                           f"the model bench did not run at {corner}", [k for _, a, b in BESIDE for k in (a, b)])


def post_figures(bench, corner, names):
    """The figures a deck bench's post printed at a corner (its post.log in the run)."""
    return printed_figures(RUN / "spec" / bench / corner / "post.log", f"the {bench} bench did not run at {corner}",
                           names)


def nf_near_bar(row, vals):
    """True for a noise row whose worst figure over every corner is within NF_NEAR_DB of its bar, or beyond it."""
    if not row.get("figure", "").startswith("noise.") or "max" not in row:
        return False
    return row["max"] - max(v for vs in vals.values() for v in vs) < NF_NEAR_DB


def worst(row, vals):
    return min(vals) if "min" in row else max(vals)


def fmt(v):
    return f"{v:.3g}" if abs(v) < 0.01 and v else f"{v:.2f}"


def table(header, body, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for r in [header] + body:
        lines += [f"   * - {r[0]}"] + [f"     - {c}" for c in r[1:]]
    return "\n".join(lines) + "\n"


def build():
    rows, corners = rows_and_corners()
    vals = values()
    body = []
    for row in rows:
        if row.get("stretch") and row["name"] not in vals:
            continue
        if row["name"] not in vals:
            raise TableError(f"values.csv holds no figure of row {row['name']}")
        limit = f"{'>=' if 'min' in row else '<='} {row.get('min', row.get('max'))} {row.get('unit', '')}".strip()
        cells = [fmt(worst(row, vals[row["name"]][c])) if c in vals[row["name"]] else "" for c in corners]
        source = "model" if row["name"] in MODEL_ROWS else "extracted core"
        about = row.get("about", row["name"]).replace("|", "\\|")      # a bar is markup in reStructuredText
        if row.get("stretch") and "stretch" not in about:
            about += " (stretch)"
        if nf_near_bar(row, vals[row["name"]]):
            about += "; within 0.2 dB of its bar: " + RG_NOTE
        body.append([about, limit, *cells, source])
    report = RUN / "report.json"
    if not report.is_file():
        raise TableError(f"{report} is missing")
    figures = json.loads(report.read_text()).get("figures", {})
    for goal in goals():
        if goal["figure"] not in figures:
            raise TableError(f"{report}: no figure of the goal {goal['figure']}")
        v = figures[goal["figure"]]
        met = v <= goal["max"] if "max" in goal else v >= goal["min"]
        body.append([f"goal {goal['figure']} ({goal['value']}), over every corner and sample",
                     f"{'<=' if 'max' in goal else '>='} {goal.get('max', goal.get('min'))} dB",
                     f"{fmt(v)} ({'met' if met else 'missed'})", *[""] * (len(corners) - 1), "extracted core"])
    model = {c: model_figures(c) for c in corners}
    beside = [[what, *[f"{fmt(model[c][a])} / {fmt(model[c][b])}" for c in corners]] for what, a, b in BESIDE]
    off = {c: post_figures("off", c, [k for _, k in POWER_DOWN]) for c in corners}
    down = [[what, *[f"{off[c][k]:.4g}" for c in corners]] for what, k in POWER_DOWN]
    return corners, body, beside, down


def main():
    try:
        corners, body, beside, down = build()
        nets = netlists()
    except (TableError, OSError, tomllib.TOMLDecodeError) as e:
        print(f"datasheet: error: {e}", file=sys.stderr)
        return 1
    rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "ip", "benches", "rfmeas", "model", "signoff"],
                           cwd=ROOT, capture_output=True, text=True).stdout.strip()
    when = datetime.fromtimestamp((RUN / "spec" / "values.csv").stat().st_mtime, timezone.utc)
    text = (f".. Generated by `make datasheet-table` (python3 -m plots.datasheet) from the signoff run of\n"
            f"   {when:%Y-%m-%d %H:%M} UTC in a tree at revision {rev.stdout.strip() or 'unknown'}"
            f"{' with uncommitted changes' if dirty else ''}; do not edit.\n\n"
            f"Per-corner figures of `signoff run signoff/lna.toml` ({when:%Y-%m-%d}, revision "
            f"{rev.stdout.strip() or 'unknown'}), each the worst at its corner over the 10 mismatch samples and "
            "the `at` points where the row has them. \"Extracted core\": "
            f"{nets}. \"Model\": the Verilog-A model fitted at the corner from the schematic.\n\n"
            + table(["row", "limit", *corners, "from"], body, [30, 9] + [7] * len(corners) + [9])
            + "\nThe model beside the transistors (model / extracted core), printed by the model bench of the same "
              "run:\n\n"
            + table(["figure", *corners], beside, [30] + [10] * len(corners))
            + "\nPower-down at the pin: EN low, supply steady, the stated load (200 fF || 2 kohm) at OUT, printed by the "
              "off bench of the same run at each corner (no mismatch):\n\n"
            + table(["EN low", *corners], down, [30] + [10] * len(corners)))
    OUT.write_text(text)
    print(f"datasheet: wrote {OUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
