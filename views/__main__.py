"""python3 -m views [--cell lna_ip] [--out build/views]: what an integrator takes away, in one folder.

Into build/views/ (emptied first, never committed), for the cell CELL (default the deliverable, lna_ip):
  CELL.gds              the layout, copied from build/gds/CELL.gds (`make layout`)
  CELL.lef              its abstract, written by layout/lef.py from that GDS (run with $PYTHON_EXE)
  CELL.spice            the netlist: CELL's subcircuit at the top with every subcircuit it uses, then the top
                        level lna (the application circuit with the off-core Ls1 and LD2 that the Touchstone files
                        and model cards describe), from ip/*.spice (views/netlist.py)
  CELL.sym              the xschem symbol, copied from xschem/CELL.sym (required for the deliverable)
  lna.va                the Verilog-A model, copied from model/lna.va; compiled by OpenVAF once more here
  lna_CORNER.lib        its card at each locked corner, fitted by the model bench (benches/model.py): one
                        `signoff sim signoff/lna.toml model --corner CORNER --samples 0` call a corner
  lna_CORNER.s2p        S-parameters and the noise block at each locked corner (python3 -m plots.touchstone
                        --out build/views), and lna_noise_params.png, the noise parameters' curve
  README.md             the list of the files, written last
Each text file opens with comment lines ('*', '#', '//' or '!') naming what made it, its corner where it has
one, its netlist and the git revision. Every input is checked first, and a missing one stops the run before
any simulation, with its name and what makes it. Runs land in build/views-runs/ (one folder a corner).
Exit status 1 on any failure, with the reason on stderr.
"""
import argparse
import hashlib
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from plots import runs
from plots import touchstone
from plots.config import ConfigError, root_of
from rfmeas.errors import MeasurementError

from . import netlist, xschem

IP = "lna_ip"                    # the deliverable: lna_core beside lna_esd (architecture, seventh build)
APPLICATION = "lna"              # the top level that the benches, the Touchstone files and the model describe
OUT = "build/views"
RUNS = "build/views-runs"
GENERATOR = "python3 -m views"
MODEL_BENCH = "model"
CARD_MODEL = "lnam"


class ViewsError(Exception):
    """An input is missing or a step failed."""


def rel(path, root):
    path = Path(path)
    return str(path.relative_to(root)) if path.is_absolute() and path.is_relative_to(root) else str(path)


def missing_inputs(root, cell):
    """What the views of cell need and can't find, each with what makes it; [] when all is there."""
    root = Path(root)
    out = []
    gds = root / "build" / "gds" / f"{cell}.gds"
    if not gds.is_file():
        why = f"{cell} is not drawn yet" if cell == IP else f"no layout of {cell}"
        out.append(f"{rel(gds, root)} is missing: {why} (`make layout` writes build/gds/)")
    try:
        subs = netlist.read_folder(root / "ip")
        for top in (cell, APPLICATION):
            if top.lower() not in subs:
                out.append(f"no subcircuit {top} in ip/*.spice")
    except (netlist.NetlistError, OSError) as e:
        out.append(f"ip/*.spice can't be read: {e}")
    sym = root / "xschem" / f"{cell}.sym"
    if cell == IP and not sym.is_file():
        out.append(f"{rel(sym, root)} is missing: the deliverable's xschem symbol")
    for p, what in ((root / "model" / "lna.va", "the Verilog-A model"),
                    (root / "build" / "model" / "lna.osdi", "the compiled model, which the model bench runs "
                     "(`make model`)"),
                    (root / "layout" / "lef.py", "the LEF writer")):
        if not p.is_file():
            out.append(f"{rel(p, root)} is missing: {what}")
    if not os.environ.get("PDK_ROOT"):
        out.append("PDK_ROOT is not set: the kit's technology LEF and models can't be found")
    for tool in ("signoff", "openvaf"):
        if shutil.which(tool) is None:
            out.append(f"the tool {tool} is not on PATH")
    return out


def layout_python():
    """$PYTHON_EXE, the Python with the klayout module (layout/lef.py needs it)."""
    exe = os.environ.get("PYTHON_EXE") or "python3"
    return exe


def write_lef(root, cell, out):
    cmd = [layout_python(), str(root / "layout" / "lef.py"), cell, "--out", str(out)]
    print("+", " ".join(cmd), flush=True)
    r = subprocess.run(cmd, cwd=root, capture_output=True, text=True)
    print(r.stdout, end="")
    if r.returncode != 0:
        raise ViewsError(f"layout/lef.py {cell} failed: {(r.stderr or r.stdout).strip()[:600]}")
    return out / f"{cell}.lef"


def lef_pins(path):
    """The PIN names of a LEF file, in order."""
    pins = []
    for line in Path(path).read_text().splitlines():
        w = line.split()
        if len(w) == 2 and w[0] == "PIN":
            pins.append(w[1])
    return pins


def netlist_header(cell, rev, date):
    """The header's lines, from the subcircuits written and the kit's devices named."""
    def header(subs, devices):
        return [
            f"Netlist of {cell} (kanwidelna, the 1-5 GHz LNA in IHP SG13G2), generated by {GENERATOR} from "
            f"ip/*.spice at git {rev}, {date}; do not edit.",
            f"Top: {cell} ({' '.join(next(s.ports for s in subs if s.name == cell))}); then the application "
            f"circuit {APPLICATION} ({' '.join(next(s.ports for s in subs if s.name == APPLICATION))}),",
            "  which the Touchstone files and the model cards describe: it adds the off-core Ls1 and LD2 (lumped "
            "models, Q = 10 at 3 GHz) and the top level's wire loads.",
            f"Subcircuits: {', '.join(s.name for s in subs)}.",
            f"The kit's devices used: {', '.join(devices)}; load IHP SG13G2's ngspice models (.lib cornerMOSlv.lib "
            "mos_tt, cornerRES.lib res_typ, cornerCAP.lib cap_typ, cornerDIO.lib dio_tt, ...)",
            "  and its OSDI devices through the kit's .spiceinit, which reads $PDK_ROOT/$PDK: run ngspice with "
            "PDK=ihp-sg13g2.",
            "Schematic netlist (no layout parasitics); the file has no .end, so that it can be .included.",
        ]
    return header


def write_netlist(root, cell, out, rev, date):
    tops = [cell] if cell == APPLICATION else [cell, APPLICATION]
    text, written, kit = netlist.flatten(root / "ip", tops, netlist_header(cell, rev, date))
    path = out / f"{cell}.spice"
    path.write_text(text)
    return path, written


def write_va(root, out, rev, date):
    src = (root / "model" / "lna.va").read_text()
    head = [f"// The LNA's behavioural model (Verilog-A), copied by {GENERATOR} from model/lna.va at git {rev}, "
            f"{date}; do not edit.",
            "// Compile with OpenVAF (openvaf lna.va -o lna.osdi), load in ngspice with pre_osdi lna.osdi, and "
            "give it a card lna_CORNER.lib:",
            f"//   N1 rfin out vss {CARD_MODEL}   (device lna_model; the stated load 200 fF || 2 kohm at out, "
            "as fitted; model/README.md there says the rest)",
            ""]
    path = out / "lna.va"
    path.write_text("\n".join(head) + src)
    runs_dir = root / RUNS
    runs_dir.mkdir(parents=True, exist_ok=True)
    r = subprocess.run(["openvaf", str(path), "-o", str(runs_dir / "lna.osdi")], capture_output=True, text=True)
    if r.returncode != 0:
        raise ViewsError(f"openvaf does not compile {rel(path, root)}: {(r.stderr or r.stdout).strip()[:600]}")
    return path


def card_lines(lib_text, source):
    """The .model line of the model bench's card (model.lib), continuation lines joined; the bench's own
    .param and .options lines are left out."""
    models = [line for line, _ in netlist.logical_lines(lib_text.splitlines())
              if line.lower().startswith(".model")]
    if len(models) != 1 or models[0].split()[1:3] != [CARD_MODEL, "lna_model"]:
        raise ViewsError(f"{source}: one '.model {CARD_MODEL} lna_model ...' line expected, read {len(models)} "
                         ".model line(s)")
    return models[0]


def card_text(corner, model_line, run, rev, date, netlist_words, missed):
    c = corner
    passives = "typical" if c.res == "typ" else f"res {c.res}, cap {c.cap}, hbt {c.hbt}"
    head = [
        f"Card of the LNA's Verilog-A model (lna.va, model {CARD_MODEL}) at corner {c.name}: process {c.process}, "
        f"supply {c.vdd:g} V, temperature {c.temp:g} C, passives {passives}.",
        "Fitted by the model bench (benches/model.py, model/fit.py) from the schematic transistors of ip/ "
        "(every block, with the off-core Ls1 and LD2) into the stated load 200 fF || 2 kohm;",
        f"  its check against the transistors of the netlist signed off ({netlist_words}): gain at 3 GHz "
        f"{run.figures.get('gain_3g_model_db', float('nan')):.3f} dB (model) against "
        f"{run.figures.get('gain_3g_ext_db', float('nan')):.3f} dB, IIP3 {run.figures.get('iip3_dbm', float('nan')):.2f}"
        " dBm (model).",
        f"Simulated by signoff sim {runs.CONFIG} {MODEL_BENCH} --corner {c.name} --samples 0 (the kit's models) at "
        f"git {rev}, {date}; written by {GENERATOR}; do not edit.",
        "The bench's own .param vdd and .options lines are left out. Use: pre_osdi lna.osdi, then "
        f"N1 rfin out vss {CARD_MODEL}.",
    ]
    if missed:
        head.append(f"Rows missed in its run: {', '.join(missed)}.")
    return "\n".join("* " + h for h in head) + "\n" + model_line + "\n"


def model_cards(root, out, corners, rev, date, netlist_words, schematic):
    written = []
    for c in corners:
        got, missed = runs.simulate(root, runs.Sim(MODEL_BENCH, (MODEL_BENCH,), c.name), RUNS, schematic)
        run = runs.find(got, MODEL_BENCH, c.name)
        lib = run.folder / "model.lib"
        if not lib.is_file():
            raise ViewsError(f"the model bench at {c.name} left no card: {rel(lib, root)} is missing")
        line = card_lines(lib.read_text(), rel(lib, root))
        rows = [v.row for v in missed if runs.binds(root, v.row, c.name)]
        path = out / f"lna_{c.name}.lib"
        path.write_text(card_text(c, line, run, rev, date, netlist_words, rows))
        written.append((path, c, rows))
    return written


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def readme(cell, rows, rev, date, seconds, command):
    """The folder's README.md: each file with its size, checksum and what it is."""
    lines = [f"# Views of {cell}", "",
             f"Generated by `{command}` ({GENERATOR}) at git {rev}, {date}, in {seconds:.0f} s; not edited by hand.",
             "Every text file opens with comment lines naming what made it, its corner where it has one, its netlist "
             "and the git revision; the GDS, a binary, is named here.", "",
             "| file | bytes | sha256 (first 16) | what it is |", "|---|---|---|---|"]
    for path, what in rows:
        lines.append(f"| {Path(path).name} | {Path(path).stat().st_size} | {sha256(path)[:16]} | {what} |")
    return "\n".join(lines) + "\n"


def check_pins(cell, lef, subckt_ports, sym_pins):
    """The LEF's pins, the netlist's ports and the symbol's pins name the same nets."""
    problems = []
    ports = {p.lower() for p in subckt_ports}
    pins = {p.lower() for p in lef_pins(lef)}
    if pins != ports:
        problems.append(f"the LEF's pins ({' '.join(sorted(pins))}) are not the ports of subcircuit {cell} "
                        f"({' '.join(sorted(ports))})")
    if sym_pins is not None and [p.lower() for p in sym_pins] != [p.lower() for p in subckt_ports]:
        problems.append(f"the symbol's pins ({' '.join(sym_pins)}) are not the ports of subcircuit {cell} in "
                        f"order ({' '.join(subckt_ports)})")
    if problems:
        raise ViewsError("; ".join(problems))


def build(root, cell, out_rel, command):
    start = time.monotonic()
    missing = missing_inputs(root, cell)
    if missing:
        raise ViewsError(f"cannot build the views of {cell}:\n  " + "\n  ".join(missing))
    rev, date = runs.provenance(root)
    drawn, schematic = runs.cells(root)
    netlist_words = runs.netlist_words(drawn, schematic)
    corners = runs.corners(root)
    out = root / out_rel
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    rows = []
    gds = out / f"{cell}.gds"
    shutil.copyfile(root / "build" / "gds" / f"{cell}.gds", gds)
    rows.append((gds, f"layout of {cell}, copied from build/gds/{cell}.gds (layout/ at git {rev}); GDS carries no "
                      "comment"))
    lef = write_lef(root, cell, out)
    rows.append((lef, "LEF abstract (CLASS BLOCK, pins on their metal, OBS over all other metal), by layout/lef.py"))
    spice, subs = write_netlist(root, cell, out, rev, date)
    rows.append((spice, f"netlist from ip/*.spice, its subcircuits in order: {', '.join(s.name for s in subs)} "
                        f"({cell} at the top, {APPLICATION} the application circuit)"))
    sym_src = root / "xschem" / f"{cell}.sym"
    sym_pins = None
    if sym_src.is_file():
        sym = xschem.read(sym_src)
        sym_pins = [p for p, _ in sym["pins"]]
        shutil.copyfile(sym_src, out / sym_src.name)
        rows.append((out / sym_src.name, f"xschem symbol (type {sym['K'].get('type')}), copied from "
                                         f"xschem/{sym_src.name}; it .includes {cell}.spice from beside it"))
    check_pins(cell, lef, next(s.ports for s in subs if s.name == cell), sym_pins)
    va = write_va(root, out, rev, date)
    rows.append((va, "Verilog-A model, copied from model/lna.va (compiled by OpenVAF here once more)"))
    for path, c, missed in model_cards(root, out, corners, rev, date, netlist_words, schematic):
        rows.append((path, f"model card at {c.name} ({c.words})" + (f"; rows missed: {', '.join(missed)}" if missed
                                                                      else "")))
    png = out / "lna_noise_params.png"
    code = touchstone.main(["--out", rel(out, root), "--png", rel(png, root), "--runs", f"{RUNS}/touchstone"])
    if code != 0:
        raise ViewsError("python3 -m plots.touchstone failed (its reason above)")
    for c in corners:
        s2p = out / f"lna_{c.name}.s2p"
        if not s2p.is_file():
            raise ViewsError(f"{rel(s2p, root)} was not written")
        rows.append((s2p, f"Touchstone (RI, 50 ohm) of {APPLICATION} at {c.name} with its noise block, by "
                          "python3 -m plots.touchstone"))
    rows.append((png, "noise parameters (NFmin, NF at 50 ohm, |Gamma_opt|, Rn) at tt, ss_hot and ff_cold"))
    text = readme(cell, rows, rev, date, time.monotonic() - start, command)
    (out / "README.md").write_text(text)
    return out, rows, time.monotonic() - start


def main(argv=None):
    ap = argparse.ArgumentParser(prog="views", description=__doc__.splitlines()[0])
    ap.add_argument("--cell", default=IP, help=f"the cell whose views are built (default {IP}, the deliverable)")
    ap.add_argument("--out", default=OUT, help=f"the folder, emptied first (default {OUT})")
    args = ap.parse_args(argv)
    try:
        root = root_of()
        out, rows, seconds = build(root, args.cell, args.out,
                                   "make views" + (f" CELL={args.cell}" if args.cell != IP else ""))
    except (ViewsError, netlist.NetlistError, xschem.SymbolError, runs.RunError, MeasurementError, ConfigError,
            OSError) as e:
        print(f"views: error: {e}", file=sys.stderr)
        return 1
    print(f"views: {len(rows) + 1} files in {rel(out, root)} ({seconds:.0f} s); its README.md lists them")
    return 0


if __name__ == "__main__":
    sys.exit(main())
