"""Two of the kit's layout rules checked as the kit's rule table words them, on the drawn cells' GDS.

    $PYTHON_EXE layout/rules.py [CELL ...] [--gds build/gds/{cell}.gds]

The kit's KLayout deck, which `signoff run` uses for DRC, checks both rules more loosely than they read:
- LU.b, 'Max. space from any portion of N+Activ inside PWell to an pSD-PWell tie is 20.00 um': the deck flags an
  N+Activ polygon only when no part of it comes within 20 um of a tie (not_interacting), so a long Activ with
  one end near a tie passes whatever its far end's distance. Here every part counts: N+Activ in PWell less the
  ties grown by 20 um must be empty.
- TM2.bR, 'Min. space of TopMetal2 lines if, at least one line is wider than 5.0 um and the parallel run is more
  than 50.0 um is 5.00 um (not checked within IND regions)': the deck measures TopMetal2 against its own wide
  part as two layers, which passes a gap between two arms of one merged polygon (the same net joined at the
  ends). Here the space and the notch of the merged TopMetal2 both count: every pair of facing edges under
  5 um apart over a projection of more than 50 um, where one side belongs to a part over 5 um wide outside IND.
The derivations follow the deck's: PWell is the cell's area (grown by 30 um) less PWell:block, NWell and the
edge of DigiSub; N+Activ is Activ outside pSD and nSD:block; a tie is Activ under pSD in PWell. The 20 um grow
is done in 0.5 um steps with octagonal corners, as the deck does.

Each finding is printed as CELL:drc:CELL/RULE: ... at (x, y) in um, and the script exits 1 on any finding or
on a missing GDS; it prints one line per cell when clean. `make rules-check` runs it on every drawn cell.
"""
import argparse
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["lna_cg", "lna_cs", "lna_mirror", "lna_esd", "lna_bias", "lna_decap", "lna_core", "lna_ip"]
# the kit's GDS layers (layer, datatype) that the two rules read
ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK, DIGISUB = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21), (60, 0)
TOPMETAL2, IND = (134, 0), (27, 0)
LU_B = 20.0          # um, the tie's reach
TM2_BR = 5.0         # um, the space beside a wide line
TM2_BR_W = 5.0       # um, a line wider than this
TM2_BR_RUN = 50.0    # um, over a parallel run longer than this


def region(ly, top, layer):
    return db.Region(top.begin_shapes_rec(ly.layer(*layer))).merged()


def um(ly, v):
    """v um in the layout's database units."""
    return int(round(v / ly.dbu))


def lu_b(ly, top):
    """The parts of N+Activ in PWell farther than LU_B from every substrate tie, as a Region."""
    activ, psd, nsdb = region(ly, top, ACTIV), region(ly, top, PSD), region(ly, top, NSD_BLOCK)
    nwell, pwb, digi = region(ly, top, NWELL), region(ly, top, PWELL_BLOCK), region(ly, top, DIGISUB)
    pwell = db.Region(top.bbox().enlarged(um(ly, 30.0))) - pwb - nwell - (digi - digi.sized(-1))
    nact = (activ - (psd + nsdb)) & pwell
    reach = (activ & psd) & pwell
    steps = int(round(LU_B / 0.5))
    for _ in range(steps):
        reach = reach.sized(um(ly, 0.5), 2)
    return nact - reach


def tm2_br(ly, top):
    """The facing TopMetal2 edge pairs closer than TM2_BR over a run of more than TM2_BR_RUN, one side on a part
    wider than TM2_BR_W outside IND, as a list of EdgePairs. KLayout's space check of the merged region measures
    between polygons and within one (its notches) alike."""
    tm2 = region(ly, top, TOPMETAL2)
    wide = (tm2 - region(ly, top, IND)).sized(-um(ly, TM2_BR_W / 2)).sized(um(ly, TM2_BR_W / 2))
    if wide.is_empty():
        return []
    pairs = tm2.space_check(um(ly, TM2_BR), False, db.Metrics.Projection, None, um(ly, TM2_BR_RUN) + 1, None)
    return [ep for ep in pairs.each() if not db.Region(ep.polygon(0)).interacting(wide).is_empty()]


def check(path, cell):
    """Findings in the GDS at path (its top cell), as printable lines."""
    ly = db.Layout()
    ly.read(path)
    tops = ly.top_cells()
    if len(tops) != 1:
        raise SystemExit("rules: %s has %d top cells" % (path, len(tops)))
    top = tops[0]
    d = ly.dbu
    out = []
    for p in lu_b(ly, top).each():
        b = p.bbox()
        out.append("%s:drc:%s/LU.b: N+Activ %.2f x %.2f um farther than %.1f um from a substrate tie at (%.3f, %.3f)"
                   % (cell, cell, b.width() * d, b.height() * d, LU_B, b.center().x * d, b.center().y * d))
    for ep in tm2_br(ly, top):
        c = ep.bbox().center()
        out.append("%s:drc:%s/TM2.bR: TopMetal2 %.2f um beside a line over %.1f um wide, run over %.1f um, at "
                   "(%.3f, %.3f)" % (cell, cell, ep.distance() * d, TM2_BR_W, TM2_BR_RUN, c.x * d, c.y * d))
    return out


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*", default=CELLS)
    ap.add_argument("--gds", default=os.path.join(ROOT, "build", "gds", "{cell}.gds"))
    a = ap.parse_args(argv)
    bad = 0
    for cell in a.cells:
        path = a.gds.format(cell=cell)
        if not os.path.isfile(path):
            print("%s:drc: no GDS at %s" % (cell, path))
            bad += 1
            continue
        found = check(path, cell)
        for line in found:
            print(line)
        if not found:
            print("%s: LU.b and TM2.bR as the rule table words them: clean" % cell)
        bad += len(found)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
