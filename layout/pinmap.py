"""Writes the datasheet's pin map of a drawn cell from its GDS labels: doc/pinmap_CELL.rst (default lna_ip).

    python3 layout/pinmap.py [CELL] [--gds build/gds/{cell}.gds] [--out doc/pinmap_{cell}.rst]

For each port of the cell's .subckt line (ip/CELL.spice), in that order: the label of the top cell on a metal's
pin datatype (x/2) with that name, its metal (the kit's LEF name), the pin box the label stands on (its lower left
and upper right corners, um, the cell's lower left at 0 0), the edge of the cell that the metal under the label
reaches (the merged polygon of that metal holding the label's point, flattened over the subcells: left, right,
bottom, top, the first it reaches), and the width of that metal where it meets the edge. A label over a bond pad (a Passiv opening, 9/0, holding the label's
point) is given as the pad: the opening's size and centre. A port with no label, a label over no metal of its
layer, or metal that reaches no edge and is no pad fails: an integrator could not reach that pin.
The file is generated (make pinmap) and committed; it names its GDS and the git revision it was made at.
"""
import argparse
import os
import re
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
METALS = [("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67), ("TopMetal1", 126),
          ("TopMetal2", 134)]
PIN = 2
PASSIV = (9, 0)
EDGE_TOL = 1          # dbu: metal this close to the cell's boundary reaches the edge


class PinMapError(Exception):
    pass


def ports(path, cell):
    """The ports of .subckt CELL in a SPICE file ('+' lines joined)."""
    text = re.sub(r"\n\+", " ", open(path).read())
    for line in text.splitlines():
        w = line.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1].lower() == cell.lower():
            return [x for x in w[2:] if "=" not in x]
    raise PinMapError("%s has no .subckt %s" % (path, cell))


def pins(ly, c):
    """{name: (metal index, pin box, label point)} of the top cell's texts on the metals' pin datatype."""
    out = {}
    for k, (_, number) in enumerate(METALS):
        li = ly.find_layer(number, PIN)
        if li is None:
            continue
        boxes = [s.box for s in c.shapes(li).each() if s.is_box()]
        for s in c.shapes(li).each():
            if s.is_text():
                p = db.Point(s.text.trans.disp.x, s.text.trans.disp.y)
                box = next((b for b in boxes if b.contains(p)), db.Box(p, p))
                if s.text.string in out:
                    raise PinMapError("%s is labelled twice in the top cell" % s.text.string)
                out[s.text.string] = (k, box, p)
    return out


def rows(ly, c, names):
    """[(name, metal, pin box um, where, width um)] for each port name, in order."""
    bound = c.bbox()
    found = pins(ly, c)
    li = ly.find_layer(*PASSIV)
    opening = db.Region() if li is None else db.Region(c.begin_shapes_rec(li)).merged()
    out = []
    for name in names:
        if name not in found:
            raise PinMapError("port %s has no label on a metal's pin datatype in the top cell" % name)
        k, box, p = found[name]
        li = ly.find_layer(METALS[k][1], 0)
        metal = db.Region() if li is None else db.Region(c.begin_shapes_rec(li)).merged()
        under = [poly for poly in metal.each() if poly.inside(p)]
        if not under:
            raise PinMapError("the label %s is over no %s" % (name, METALS[k][0]))
        pad = [poly for poly in opening.each() if poly.inside(p)]
        mb = under[0].bbox()
        edges = on_edges(db.Region(under[0]), bound)
        if pad:
            o = pad[0].bbox()
            where = "bond pad: opening %s x %s um at (%s, %s)" % (
                um(o.width(), ly), um(o.height(), ly), um(o.center().x - bound.left, ly),
                um(o.center().y - bound.bottom, ly))
            width = None
        elif edges:
            where, w = edges[0]
            width = w * ly.dbu
        else:
            raise PinMapError("the metal under %s (%s) reaches no edge of the cell %s" % (
                name, mb.to_dtype(ly.dbu), bound.to_dtype(ly.dbu)))
        b = box.moved(-bound.left, -bound.bottom).to_dtype(ly.dbu)
        out.append((name, METALS[k][0], b, where, width))
    return out


def on_edges(metal, bound):
    """[(edge, width in dbu)] of the cell's edges that the metal reaches, its width the extent of its metal within
    EDGE_TOL + 1 dbu of that edge, measured along it."""
    d = EDGE_TOL + 1
    strips = (("left", db.Box(bound.left, bound.bottom, bound.left + d, bound.top), True),
              ("right", db.Box(bound.right - d, bound.bottom, bound.right, bound.top), True),
              ("bottom", db.Box(bound.left, bound.bottom, bound.right, bound.bottom + d), False),
              ("top", db.Box(bound.left, bound.top - d, bound.right, bound.top), False))
    out = []
    for name, strip, vertical in strips:
        hit = metal & db.Region(strip)
        if not hit.is_empty():
            b = hit.bbox()
            out.append((name, b.height() if vertical else b.width()))
    return out


def um(v, ly):
    return ("%.2f" % (v * ly.dbu)).rstrip("0").rstrip(".")


def rst(cell, table, size, header):
    lines = [".. " + h for h in header] + ["", ".. list-table:: %s's pins (cell %s x %s um, lower left at 0 0)"
                                           % (cell, *size), "   :header-rows: 1", "   :widths: 8 12 30 30 10", "",
                                           "   * - pin", "     - metal", "     - pin box (um)",
                                           "     - reached at", "     - width (um)"]
    for name, metal, b, where, width in table:
        lines += ["   * - %s" % name, "     - %s" % metal,
                  "     - (%.2f, %.2f) to (%.2f, %.2f)" % (b.left, b.bottom, b.right, b.top),
                  "     - %s" % (where if width is None else where + " edge"),
                  "     - %s" % ("the pad" if width is None else "%.2f" % width)]
    return "\n".join(lines) + "\n"


def revision():
    r = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    rev = r.stdout.strip() or "unknown"
    s = subprocess.run(["git", "status", "--porcelain", "--", "layout", "ip"], cwd=ROOT, capture_output=True,
                       text=True)
    return rev + (" with uncommitted changes in layout/ or ip/" if s.stdout.strip() else "")


def write(cell, gds, schematic, out, rev=None):
    if not os.path.isfile(gds):
        raise PinMapError("%s is missing: run `make layout` first" % gds)
    ly = db.Layout()
    ly.read(gds)
    c = ly.cell(cell)
    if c is None:
        raise PinMapError("%s holds no cell %s" % (gds, cell))
    table = rows(ly, c, ports(schematic, cell))
    bb = c.dbbox()
    shown = os.path.relpath(gds, ROOT) if os.path.abspath(gds).startswith(ROOT + os.sep) else gds
    header = ["Generated by layout/pinmap.py from %s (the top cell's labels) at git revision %s; do not edit."
              % (shown, rev or revision())]
    text = rst(cell, table, ("%.2f" % bb.width(), "%.2f" % bb.height()), header)
    with open(out, "w") as f:
        f.write(text)
    return table


def main(argv=None):
    ap = argparse.ArgumentParser(prog="layout/pinmap.py", description=__doc__.splitlines()[0])
    ap.add_argument("cell", nargs="?", default="lna_ip")
    ap.add_argument("--gds", default=os.path.join(ROOT, "build", "gds", "{cell}.gds"))
    ap.add_argument("--schematic", default=os.path.join(ROOT, "ip", "{cell}.spice"))
    ap.add_argument("--out", default=os.path.join(ROOT, "doc", "pinmap_{cell}.rst"))
    a = ap.parse_args(argv)
    out = a.out.format(cell=a.cell)
    try:
        table = write(a.cell, a.gds.format(cell=a.cell), a.schematic.format(cell=a.cell), out)
    except (PinMapError, OSError) as e:
        print("pinmap: %s" % e, file=sys.stderr)
        return 1
    print("pinmap: %s: %s" % (os.path.relpath(out, ROOT), ", ".join("%s %s" % (t[0], t[1]) for t in table)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
