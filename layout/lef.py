"""Writes the LEF abstract of a drawn cell from its GDS and its labelled pins.

    $PYTHON_EXE layout/lef.py CELL [CELL ...] [--gds build/gds/{cell}.gds] [--out build/lef]

For each CELL, build/lef/CELL.lef (generated, never committed) holds one MACRO, CLASS BLOCK:
- SIZE: the cell's prBoundary (189/4 or 189/0) where it is drawn, else the bounding box of all its shapes; ORIGIN
  puts the boundary's lower left at the macro's origin, the shapes keep the layout's own coordinates (so the LEF
  and the GDS overlay without a shift). Metal outside a drawn boundary is an error.
- PIN: one for each text in the top cell on a metal's drawing, pin or text purpose (x/0, x/2, x/25), named as the
  text; DIRECTION and USE from PIN_KIND (vdd POWER, vss GROUND, rfin, out and pk ANALOG signals, en a digital
  input; any other name an INOUT ANALOG net). Its PORT is the metal of the label's layer that the text sits on:
  every merged polygon of that layer's drawing (flattened over the subcells) holding the text's point, so the pin
  is on its own net's metal and no other. A text over no metal of its layer is an error.
- Order of the PINs: the ports of the cell's .subckt line in its schematic (ip/CELL.spice) where there is one,
  then any other label; else vdd, vss, rfin, out, pk, en, then the rest by name.
- OBS: all other metal of each layer, Metal1 to TopMetal2, exactly as drawn (merged, minus the pins' polygons).
Shapes are RECT where a piece is a rectangle and POLYGON otherwise (the bond pad's octagon), from KLayout's
trapezoid decomposition of each merged polygon. Layer names are the kit's LEF names, checked against the kit's
technology LEF (sg13g2_tech.lef, ROUTING layers) when the script runs. Each file opens with '#' lines naming its
GDS, cell, generator and the git revision.
"""
import argparse
import os
import re
import subprocess
import sys
from datetime import datetime, timezone

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# (LEF name, GDS layer number): IHP SG13G2's routing metals, bottom up; drawing purpose 0.
METALS = [("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67), ("TopMetal1", 126),
          ("TopMetal2", 134)]
DRAWING = 0
TEXT_PURPOSES = (0, 2, 25)          # drawing, pin, text: where a label may stand
BOUNDARY = [(189, 4), (189, 0)]     # prBoundary, its boundary and drawing purposes
TECH_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
# name: (DIRECTION, USE)
PIN_KIND = {"vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND"), "rfin": ("INPUT", "ANALOG"),
            "out": ("OUTPUT", "ANALOG"), "pk": ("INOUT", "ANALOG"), "en": ("INPUT", "SIGNAL")}
OTHER_PIN = ("INOUT", "ANALOG")
GENERATOR = "layout/lef.py"


class LefError(Exception):
    """The cell can't be abstracted: a missing file or cell, a label over no metal, metal off the boundary."""


def kit_routing_layers(path):
    """The ROUTING layer names of a technology LEF, in order."""
    try:
        text = open(path).read()
    except OSError as e:
        raise LefError(f"the kit's technology LEF: {e}") from e
    return [m.group(1) for m in re.finditer(r"(?ms)^\s*LAYER\s+(\S+)\s*$(.*?)^\s*END\s+\1", text)
            if re.search(r"\bTYPE\s+ROUTING\b", m.group(2))]


def check_layer_names(tech_lef):
    names = kit_routing_layers(tech_lef)
    missing = [n for n, _ in METALS if n not in names]
    if missing:
        raise LefError(f"{tech_lef}: no ROUTING layer {', '.join(missing)} (it has {', '.join(names) or 'none'})")


def read_cell(gds, cell):
    if not os.path.isfile(gds):
        raise LefError(f"{os.path.relpath(gds, ROOT) if gds.startswith(ROOT) else gds} is missing: "
                       f"no layout of {cell}")
    ly = db.Layout()
    ly.read(gds)
    c = ly.cell(cell)
    if c is None:
        raise LefError(f"{gds} holds no cell {cell} (it has {', '.join(x.name for x in ly.each_cell())})")
    return ly, c


def region(ly, c, number, purpose):
    li = ly.find_layer(number, purpose)
    return db.Region() if li is None else db.Region(c.begin_shapes_rec(li)).merged()


def labels(ly, c):
    """[(text, metal index, point)] of the top cell's texts on the metals, duplicates (pin and text layer) once."""
    found = []
    for k, (_, number) in enumerate(METALS):
        for purpose in TEXT_PURPOSES:
            li = ly.find_layer(number, purpose)
            if li is None:
                continue
            for sh in c.shapes(li).each():
                if sh.is_text():
                    t = sh.text
                    item = (t.string, k, db.Point(t.trans.disp.x, t.trans.disp.y))
                    if item not in found:
                        found.append(item)
    return found


def abstract(ly, c):
    """{'box': db.Box of the macro, 'pins': {name: {metal index: Region}}, 'obs': {metal index: Region}}, in dbu."""
    metal = [region(ly, c, number, DRAWING) for _, number in METALS]
    bound = db.Region()
    for layer in BOUNDARY:
        bound += region(ly, c, *layer)
    if bound.is_empty():
        box = c.bbox()
    else:
        box = bound.bbox()
        for k, r in enumerate(metal):
            off = r - db.Region(box)
            if not off.is_empty():
                raise LefError(f"{c.name}: {METALS[k][0]} lies outside the drawn boundary "
                               f"{box.to_dtype(ly.dbu)}, at {off.bbox().to_dtype(ly.dbu)}")
    if box.empty() or box.width() == 0 or box.height() == 0:
        raise LefError(f"{c.name}: the cell is empty")
    pins = {}
    for name, k, p in labels(ly, c):
        under = db.Region([poly for poly in metal[k].each() if poly.inside(p)])
        if under.is_empty():
            raise LefError(f"{c.name}: the label {name} on {METALS[k][0]} at {p.to_dtype(ly.dbu)} is over no "
                           f"{METALS[k][0]}")
        pins.setdefault(name, {}).setdefault(k, db.Region())
        pins[name][k] = (pins[name][k] + under).merged()
    if not pins:
        raise LefError(f"{c.name}: no label on any metal in the top cell: an abstract with no pin")
    obs = {}
    for k, r in enumerate(metal):
        rest = r.dup()
        for by_layer in pins.values():
            if k in by_layer:
                rest -= by_layer[k]
        if not rest.is_empty():
            obs[k] = rest.merged()
    return {"box": box, "pins": pins, "obs": obs, "dbu": ly.dbu}


def um(v, dbu):
    return f"{v * dbu:.3f}".rstrip("0").rstrip(".") if v else "0"


def shapes(r, dbu, indent):
    """RECT and POLYGON lines for a region: its trapezoids, rectangles as RECT."""
    lines = []
    for poly in r.each():
        for t in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if t.is_box():
                b = t.bbox()
                lines.append(f"{indent}RECT {um(b.left, dbu)} {um(b.bottom, dbu)} {um(b.right, dbu)} {um(b.top, dbu)} ;")
            else:
                pts = " ".join(f"{um(q.x, dbu)} {um(q.y, dbu)}" for q in t.each_point())
                lines.append(f"{indent}POLYGON {pts} ;")
    return lines


def pin_kind(name):
    return PIN_KIND.get(name.lower(), OTHER_PIN)


def subckt_ports(path, cell):
    """The ports of .subckt CELL in a SPICE file ('+' lines joined), or None if the file or the line is not there."""
    if not path or not os.path.isfile(path):
        return None
    text = re.sub(r"\n\+", " ", open(path).read())
    for line in text.splitlines():
        w = line.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1].lower() == cell.lower():
            return [x for x in w[2:] if "=" not in x]
    return None


def pin_order(names, ports=None):
    """The PIN names in the schematic's port order where given, else PIN_KIND's, the rest by name after."""
    first = [p.lower() for p in (ports if ports else list(PIN_KIND))]
    return sorted(names, key=lambda n: (first.index(n.lower()) if n.lower() in first else len(first), n))


def lef_text(cell, a, header, ports=None):
    dbu, box = a["dbu"], a["box"]
    out = [f"# {line}" for line in header]
    out += ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", f"MACRO {cell}", "  CLASS BLOCK ;",
            f"  ORIGIN {um(-box.left, dbu)} {um(-box.bottom, dbu)} ;", f"  FOREIGN {cell} 0 0 ;",
            f"  SIZE {um(box.width(), dbu)} BY {um(box.height(), dbu)} ;", "  SYMMETRY X Y ;"]
    for name in pin_order(a["pins"], ports):
        direction, use = pin_kind(name)
        out += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        out.append("    PORT")
        for k in sorted(a["pins"][name]):
            out.append(f"      LAYER {METALS[k][0]} ;")
            out += shapes(a["pins"][name][k], dbu, "        ")
        out += ["    END", f"  END {name}"]
    if a["obs"]:
        out.append("  OBS")
        for k in sorted(a["obs"]):
            out.append(f"    LAYER {METALS[k][0]} ;")
            out += shapes(a["obs"][k], dbu, "      ")
        out.append("  END")
    out += [f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(out)


def revision():
    """The short git revision of the project, with a note when its layout sources differ from it."""
    def git(*args):
        r = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        return r.stdout.strip() if r.returncode == 0 else ""
    rev = git("rev-parse", "--short", "HEAD") or "unknown"
    if git("status", "--porcelain", "--", "layout", "ip"):
        rev += " with uncommitted changes in layout/ or ip/"
    return rev


def write(cell, gds, out_dir, tech_lef, rev=None, schematic=None):
    """Writes OUT_DIR/CELL.lef (its PINs in the order of the .subckt line in schematic, if that file has one);
    returns its path and the abstract."""
    check_layer_names(tech_lef)
    ly, c = read_cell(gds, cell)
    a = abstract(ly, c)
    shown = os.path.relpath(gds, ROOT) if os.path.abspath(gds).startswith(ROOT + os.sep) else gds
    header = [f"LEF abstract of {cell}, generated by {GENERATOR} from {shown} (cell {cell}); do not edit.",
              f"git revision {rev or revision()}, {datetime.now(timezone.utc).strftime('%Y-%m-%d %H:%M UTC')}.",
              "Pins: the metal under each label of the top cell; OBS: all other metal, Metal1 to TopMetal2.",
              "Shapes in the layout's own coordinates (um); ORIGIN moves the boundary's lower left to 0 0."]
    os.makedirs(out_dir, exist_ok=True)
    path = os.path.join(out_dir, cell + ".lef")
    tmp = path + ".new"
    with open(tmp, "w") as f:
        f.write(lef_text(cell, a, header, subckt_ports(schematic, cell)))
    os.replace(tmp, path)
    return path, a


def main(argv=None):
    ap = argparse.ArgumentParser(prog="layout/lef.py", description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="+", metavar="CELL")
    ap.add_argument("--gds", default=os.path.join(ROOT, "build", "gds", "{cell}.gds"),
                    help="the layout of each cell, {cell} replaced (default build/gds/{cell}.gds)")
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "lef"), help="folder of the LEF files")
    ap.add_argument("--schematic", default=os.path.join(ROOT, "ip", "{cell}.spice"),
                    help="the SPICE file whose .subckt line orders the PINs, {cell} replaced (default ip/{cell}.spice)")
    ap.add_argument("--tech-lef", default=None, help="the kit's technology LEF (default $PDK_ROOT/" + TECH_LEF + ")")
    args = ap.parse_args(argv)
    tech = args.tech_lef
    if tech is None:
        if not os.environ.get("PDK_ROOT"):
            print("lef: PDK_ROOT is not set: the kit's technology LEF can't be read", file=sys.stderr)
            return 1
        tech = os.path.join(os.environ["PDK_ROOT"], TECH_LEF)
    try:
        for cell in args.cells:
            path, a = write(cell, args.gds.format(cell=cell), args.out, tech,
                            schematic=args.schematic.format(cell=cell))
            b = a["box"].to_dtype(a["dbu"])
            print(f"lef: {os.path.relpath(path, ROOT) if path.startswith(ROOT) else path}: {cell} "
                  f"{b.width():g} x {b.height():g} um, pins {' '.join(a['pins'])}, "
                  f"OBS on {' '.join(METALS[k][0] for k in sorted(a['obs'])) or 'no layer'}")
    except LefError as e:
        print(f"lef: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
