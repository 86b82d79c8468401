"""Draws lna_decap, the IP's own supply decoupling, from IHP SG13G2's PCells (cmim and rppd, library SG13_dev),
with the helpers of layout/draw.py.

Run as `$PYTHON_EXE layout/draw_decap.py` from the project's root (make layout); writes build/gds/lna_decap.gds.
The tiles and resistors are read from ip/lna_decap.spice when the script runs: the undamped tiles are the
cap_cmim from vdd to vss, each damped tile is the cap_cmim from vdd to a node of its own with the rppd from that
node to vss. Their sizes come from the schematic; only their count sets the outline.

Floor plan, bottom to top:
  the undamped row (C0), each tile's Metal5 (bottom) plate butted onto the VSS strap above it;
  the VSS strap, Metal5, 8 um tall, the cell's whole width, over a substrate tie (ptap) under its upper half;
  the resistors, laid flat, one under the middle of each damped tile: the lower head (VSS) down onto the strap
  and the tie, the upper head (the tile's own node) up a stack to a Metal5 tab on the tile's bottom plate;
  the damped row (Cd).
VDD is the tiles' TopMetal1 (top) plates, joined by TopMetal2: one strap 20 um tall along the middle of each
row with a TopVia2 array onto every top plate, and one 20 um wide up each side of the cell joining the two.
Straps stay under the 30 um that a wider Metal5 or TopMetal2 would need slits for (Slt.c). No metal of the
level above may cross the tiles below TopMetal2: a wire to VDD lands on the side straps, one to VSS on the
strap's ends.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402  (puts the kit's PCell library on the path)
from draw import Cell, db, ptap, term, snap  # noqa: E402
import netplan  # noqa: E402

TILE_GAP = 2.0     # between the tiles' Metal5 plates (MIM.b asks 0.6 between the MIM layers, 1.2 more here)
VSS_H = 8.0        # the VSS strap's height (Metal5): its length is the cell's width
TM2_W = 20.0       # the VDD straps (TopMetal2), under Slt.c's 30 um
RES_UP = 3.2       # from the resistor's body (its lower edge) to the damped tile's plate: head, stack, gap
RES_DOWN = 0.8     # from the resistor's body down to the VSS strap's top edge


def draw_decap(ly):
    c = Cell(ly, "lna_decap")
    try:
        und, damped = netplan.decap_tiles(c.devs)
    except ValueError as e:
        raise SystemExit(str(e))
    # the undamped row from y = 0
    row0 = []
    x = 0.0
    for inst in und:
        d = c.pcell(inst, x, 0.0)
        row0.append(d)
        x = d.bb.right + TILE_GAP
    top0 = max(d.bb.top for d in row0)
    # the damped row's tiles, placed first at y = 0 to learn their width
    row1 = [c.pcell(t, 0.0, 0.0) for t, r, n in damped]
    tw = row1[0].bb.width()
    width = max(len(row1) * tw + (len(row1) - 1) * TILE_GAP, row0[-1].bb.right)
    # the VSS strap, butted onto the undamped plates, and the substrate tie under its upper half
    vss = c.box("M5", 0.0, top0, width, top0 + VSS_H)
    yr = vss.top + RES_DOWN                                 # the resistors' bodies' lower edge
    tie = ptap(c, 1.0, yr - 3.4, width - 1.0, yr - 2.4)
    c.label("M5", db.DBox(0.0, vss.bottom, 4.0, vss.top), "vss")
    # each damped tile with its resistor under its middle
    y1 = yr + RES_UP
    for i, ((t, r, n), d) in enumerate(zip(damped, row1)):
        xt = i * (tw + TILE_GAP)
        d.move(xt - d.bb.left, y1 - d.bb.bottom)
        rd = c.pcell(r, 0.0, 0.0)
        lo, hi = term(rd)
        rd.move(d.bb.center().x - rd.bb.center().x, yr - 0.13 - lo.top)   # the body 0.13 over its lower head
        lo, hi = term(rd)
        body = yr
        # lower head (VSS): Metal1 down over the tie's Metal1, a stack up to the strap
        c.box("M1", lo.left, tie.bottom, lo.right, lo.top)
        c.stack(db.DBox(lo.left, body - 2.2, lo.right, body - 0.8), "M1", "M5", space=0.29)
        # upper head (the tile's node): Metal1 up, a stack to Metal5 and a Metal5 tab onto the tile's plate
        c.box("M1", hi.left, hi.bottom, hi.right, body + 2.6)
        c.stack(db.DBox(hi.left, body + 1.2, hi.right, body + 2.6), "M1", "M5", space=0.29)
        c.box("M5", hi.left, body + 1.2, hi.right, d.bb.bottom + 0.3)
    # VDD: TopMetal2 along the middle of each row, TopVia2 onto each top plate, and up both sides
    straps = []
    for row in (row0, row1):
        yc = snap((row[0].bb.bottom + row[0].bb.top) / 2)
        s = c.box("TM2", 0.0, yc - TM2_W / 2, width, yc + TM2_W / 2)
        straps.append(s)
        for d in row:
            tp = d.shapes("TM1")[0]
            c.vias("TV2", db.DBox(tp.left, s.bottom, tp.right, s.top))
    for x1 in (0.0, width - TM2_W):
        c.box("TM2", x1, straps[0].bottom, x1 + TM2_W, straps[1].top)
    c.label("TM2", db.DBox(0.0, straps[0].bottom, TM2_W, straps[0].top), "vdd")
    return c


def main():
    draw.write_cell("lna_decap", draw_decap)
    print()


if __name__ == "__main__":
    main()
