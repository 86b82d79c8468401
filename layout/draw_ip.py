"""Draws lna_ip, the deliverable: lna_core beside lna_esd (the RF input's bond pad and its two ESD diodes), the pad's
link to the core's input, the supply straps and every port labelled at the cell's edge. Its schematic is
ip/lna_ip.spice (ports rfin out pk en vdd vss).

Run as `$PYTHON_EXE layout/draw_ip.py` from the project's root after lna_core and lna_esd (make layout); reads
build/gds/lna_core.gds and build/gds/lna_esd.gds and writes build/gds/lna_ip.gds, with its lower left at 0 0.

Floor plan (y up): lna_esd on the left, its pad outward (the side an integrator puts at the die's edge), its
rails facing lna_core, which stands GAP to its right with its bottom on the cell's bottom edge; lna_esd sits at
the height where the pad's centre is level with the core's RFIN wire (the core's left edge, near its top). Under
lna_esd, the left column holds the two supply straps and EN's wire down to the bottom edge.
- RFIN: the pad is the pin. The link leaves lna_esd's TopMetal2 strap (already the pad's metal, over the diodes'
  PAD bars) on TopMetal2, LINK_W wide, straight across the diodes' rails and the gap, and drops by TopVia2 onto a
  TopMetal1 landing that abuts the core's own TopMetal1 RFIN wire at the core's edge: TopMetal2, the highest metal,
  has the least capacitance to the substrate and crosses the Metal3 rails 6 um of oxide above them.
- VDD: a TopMetal2 strap (VDD_W) from the bottom edge up the column beside the core, VDD_SEP from the core's own TopMetal2
  VDD spine (the core's left edge) and bridged onto it every BRIDGE_PITCH above lna_decap's straps (strap, gap and
  spine stay under the 30 um that asks for slits, Slt.c), and a neck up to a stack onto lna_esd's Metal3 VDD rail;
  labelled vdd at the bottom edge. It lies over the VSS strap's right part (TopMetal1): some more decoupling.
- VSS: a TopMetal1 strap from the bottom edge up the column, a neck onto lna_esd's Metal3 VSS rail through a
  stack, and at the bottom a stack down to a Metal5 stub into the core's VSS (the bottom plate of lna_decap's
  lower left capacitor tile, on the decap's Metal5 VSS strap); labelled vss at the bottom edge. The ESD diodes'
  discharge current thus reaches the cell's supply pins on the top metals, not through the core.
- EN: the core's Metal3 EN wire (its left edge) continued left across the column and down to the bottom edge.
- OUT and PK: the core's TopMetal1 wires, which end at its top edge, the cell's top edge.
Each port is labelled in the top cell on the pin datatype (x/2, which Magic reads) and the text datatype (x/25,
which the kit's KLayout LVS deck reads), over a box of its metal drawn in the top cell.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw_core  # noqa: E402  (imports draw, which puts the kit's PCell library on the path)
from draw import LAYER, db, snap  # noqa: E402
from draw_core import Core, Leaf  # noqa: E402

GAP = 8.0           # lna_esd's right edge (its VDD rail) to lna_core's left edge (its VDD spine)
LINK_W = 6.0        # the TopMetal2 link: three TopVia2 across its landing
LAND = 6.0          # the TopMetal1 landing's length, left of the core's edge
STACK_H = 20.0      # the supply stacks on lna_esd's rails, from its bottom up
VDD_W = 22.0        # the TopMetal2 VDD strap, partly over the TopMetal1 VSS strap; 33 um across with the gap and spine
VSS_W = 24.0        # the TopMetal1 VSS strap, left of lna_esd's VSS rail's right edge
PIN_H = 4.0         # pin boxes at the bottom edge
EN_W = 0.8          # EN's Metal3 wire (the core's own width at its edge)
EN_X = 50.0         # EN's drop to the bottom edge, left of the supply straps
VDD_SEP = 5.0       # the VDD strap to the core's spine; bridges join them. TM2.bR: 5 um beside a line over 5 um wide
                    # on a run over 50 um (the gap runs 124 um from the spine's foot to the first bridge)
BRIDGE_FROM = 150.0  # the bridges' first, above lna_decap's TopMetal2 straps, and their height and pitch
BRIDGE_H = 10.0
BRIDGE_PITCH = 50.0
SPINE_MAX = 8.0     # the core's TopMetal2 within this of its edge is its VDD spine alone (6 um wide)
TM_SPACE = 2.0      # kept between the straps' TopMetal and lna_esd's own (TM1.b 1.64 um, TM2.b 2.0 um)


def merged(leaf, metal):
    """The leaf's merged shapes on a metal's drawing layer, as DBoxes of each polygon in the cell's coordinates."""
    li = leaf.ly.layer(*LAYER[metal])
    r = db.Region(leaf.cell.begin_shapes_rec(li)).merged()
    return [p.bbox().to_dtype(leaf.ly.dbu).transformed(leaf.t) for p in r.each()]


def polygon_at(leaf, metal, p):
    """The bounding box of the leaf's merged metal polygon that holds point p (cell coordinates)."""
    li = leaf.ly.layer(*LAYER[metal])
    r = db.Region(leaf.cell.begin_shapes_rec(li)).merged()
    q = leaf.t.inverted() * p
    probe = db.Region(db.DBox(q.x - 0.01, q.y - 0.01, q.x + 0.01, q.y + 0.01).to_itype(leaf.ly.dbu))
    hit = r.interacting(probe)
    if hit.is_empty():
        raise SystemExit("lna_ip: no %s of %s at %s" % (metal, leaf.name, p))
    return hit.bbox().to_dtype(leaf.ly.dbu).transformed(leaf.t)


def clipped(leaf, metal, box):
    """The leaf's merged metal within box (cell coordinates), as DBoxes of its pieces, bottom up."""
    li = leaf.ly.layer(*LAYER[metal])
    r = db.Region(leaf.cell.begin_shapes_rec(li)).merged().transformed(db.DCplxTrans(leaf.t).to_itrans(leaf.ly.dbu))
    r &= db.Region(box.to_itype(leaf.ly.dbu))
    return sorted((p.bbox().to_dtype(leaf.ly.dbu) for p in r.merged().each()), key=lambda b: b.bottom)


def label(c, metal, b, text):
    """A port in the top cell: a box of its metal, the pin box and its text on x/2 and x/25."""
    c.box(metal, b.left, b.bottom, b.right, b.top)
    c.label(metal, b, text, klayout=True)


def draw_ip(ly):
    c = Core(ly, "lna_ip")
    core = Leaf(ly, c, "lna_core")
    esd = Leaf(ly, c, "lna_esd")
    # placement: the core's bottom on y = 0, its left edge GAP right of lna_esd; the pad's centre at the core's RFIN
    m, rf = core.pins["rfin"]
    if m != "TM1":
        raise SystemExit("lna_ip: lna_core's rfin is on %s, not TopMetal1" % m)
    m, pad = esd.pins["rfin"]
    if m != "TM2":
        raise SystemExit("lna_ip: lna_esd's rfin is on %s, not TopMetal2" % m)
    x_core = snap(esd.local.width() + GAP - core.local.left)
    core.place(db.DTrans(db.DVector(x_core, snap(-core.local.bottom))))
    esd.place(db.DTrans(db.DVector(snap(-esd.local.left),
                                   snap(core.p("rfin")[1].center().y - pad.center().y))))
    cx0 = core.bb.left
    y_rf = core.p("rfin")[1].center().y
    if esd.bb.top > core.bb.top or esd.bb.bottom < 0:
        raise SystemExit("lna_ip: lna_esd (%s) does not fit beside the core (%s)" % (esd.bb, core.bb))

    # --- RFIN: the link, TopMetal2 from lna_esd's strap to a TopMetal1 landing at the core's edge -------------------
    strap = polygon_at(esd, "TM2", db.DPoint(esd.p("rfin")[1].center().x, y_rf))   # pad, its neck and the strap
    if strap.right > esd.bb.right - 4.0:
        raise SystemExit("lna_ip: lna_esd's TopMetal2 reaches its rails (%s)" % strap)
    y1, y2 = snap(y_rf - LINK_W / 2), snap(y_rf + LINK_W / 2)
    land = c.box("TM1", cx0 - LAND, y1, cx0 + 0.5, y2)          # half a um into the core's RFIN wire
    link = c.box("TM2", strap.right - 1.0, y1, cx0, y2)
    c.vias("TV2", db.DBox(land.left, y1, cx0, y2))
    for other in merged(core, "TM1"):                            # the landing must touch only the core's RFIN
        if other.overlaps(land.enlarged(1.64, 1.64)) and not other.contains(core.p("rfin")[1].center()):
            raise SystemExit("lna_ip: the RFIN landing comes within 1.64 um of the core's TopMetal1 at %s" % other)

    # --- VDD: TopMetal2 from the bottom edge over the core's spine, up to lna_esd's VDD rail ------------------------
    m, vrail = esd.p("vdd")
    m2, srail = esd.p("vss")
    if m != "M3" or m2 != "M3" or not srail.right < vrail.left:
        raise SystemExit("lna_ip: lna_esd's rails are not Metal3, VSS left of VDD")
    rail_x = {n: polygon_at(esd, "M3", b.center()) for n, b in (("vdd", vrail), ("vss", srail))}
    ys1, ys2 = esd.bb.bottom, esd.bb.bottom + STACK_H
    spine = clipped(core, "TM2", db.DBox(cx0, 0.0, cx0 + 1.0, y2 + TM_SPACE))
    if not spine or spine[0].bottom > core.p("vdd")[1].center().y or spine[-1].top > y1 - TM_SPACE:
        raise SystemExit("lna_ip: the core's VDD spine is not at its left edge under RFIN (%s)" % spine)
    spine = spine[-1]
    vr = rail_x["vdd"]
    c.stack(db.DBox(vr.left, ys1, vr.right, ys2), "M3", "TM2", space=0.29)
    vdd = c.box("TM2", cx0 - VDD_SEP - VDD_W, 0.0, cx0 - VDD_SEP, esd.bb.bottom - TM_SPACE - 0.5)
    c.box("TM2", vr.left, vdd.top - 1.0, vdd.right, ys2)           # its neck up lna_esd's VDD rail
    if ys2 > y1 - TM_SPACE:
        raise SystemExit("lna_ip: the VDD stack reaches the RFIN link")
    # bridges onto the spine, only where the core's TopMetal2 near its edge is the spine alone: the strap, the gap and
    # the spine stay under Slt.c's 30 um (lna_decap's TopMetal2 straps join the spine at its bottom)
    bridges = []
    y = BRIDGE_FROM
    while y + BRIDGE_H <= min(spine.top, ys2) - 2.0:
        near = clipped(core, "TM2", db.DBox(cx0, y - 15.0, cx0 + 30.0, y + BRIDGE_H + 15.0))
        if near and all(b.right <= cx0 + SPINE_MAX for b in near):
            bridges.append(c.box("TM2", vdd.right - 1.0, y, cx0 + 1.0, y + BRIDGE_H))
        y += BRIDGE_PITCH
    if len(bridges) < 3:
        raise SystemExit("lna_ip: %d bridges from the VDD strap to the core's spine" % len(bridges))
    label(c, "TM2", db.DBox(vdd.left, 0.0, vdd.right, PIN_H), "vdd")

    # --- VSS: TopMetal1 from the bottom edge, a neck up lna_esd's VSS rail, a Metal5 stub into the core's VSS -------
    sr = rail_x["vss"]
    body_top = esd.bb.bottom - TM_SPACE
    c.stack(db.DBox(sr.left, ys1, sr.right, ys2), "M3", "TM1", space=0.29)
    c.box("TM1", sr.left, body_top - 1.0, sr.right, ys2)
    vss = c.box("TM1", sr.right - VSS_W, 0.0, sr.right, body_top)
    tile = polygon_at(core, "M5", db.DPoint(cx0 + 0.5, 1.0))      # lna_decap's lower left tile, its Metal5 plate
    if tile.left > cx0 + 0.01 or tile.bottom > 0.01:
        raise SystemExit("lna_ip: no Metal5 at the core's lower left corner (%s)" % tile)
    if not draw_core.leaf_has(core, "M5", core.bb.right - 1.0, core.p("vss")[1].center().y):
        raise SystemExit("lna_ip: the core's VSS spine is not at its right edge")
    sb = db.DBox(vss.right - 14.0, PIN_H + 2.0, vss.right, PIN_H + 16.0)
    c.stack(sb, "M5", "TM1", space=0.29)
    c.box("M5", sb.left, sb.bottom, cx0 + 2.0, sb.top)
    label(c, "TM1", db.DBox(vss.left, 0.0, vss.right, PIN_H), "vss")

    # --- EN: the core's Metal3 wire left across the column and down to the bottom edge ------------------------------
    m, en = core.p("en")
    if m != "M3":
        raise SystemExit("lna_ip: lna_core's en is on %s, not Metal3" % m)
    ye = en.center().y
    if not EN_X + EN_W < vss.left:
        raise SystemExit("lna_ip: EN's drop falls under the VSS strap")
    c.box("M3", EN_X - EN_W / 2, ye - EN_W / 2, cx0 + 0.5, ye + EN_W / 2)
    c.box("M3", EN_X - EN_W / 2, 0.0, EN_X + EN_W / 2, ye + EN_W / 2)
    label(c, "M3", db.DBox(EN_X - EN_W / 2, 0.0, EN_X + EN_W / 2, PIN_H), "en")

    # --- OUT and PK: the core's TopMetal1 wires at the top edge; RFIN on the pad ------------------------------------
    for n in ("out", "pk"):
        m, b = core.p(n)
        if m != "TM1" or abs(b.top - core.bb.top) > 0.01:
            raise SystemExit("lna_ip: lna_core's %s is not on TopMetal1 at its top edge" % n)
        label(c, "TM1", b, n)
    label(c, "TM2", esd.p("rfin")[1], "rfin")
    return c, {"core": core.bb, "esd": esd.bb, "link": link, "land": land, "strap": strap}


def main():
    c, parts = draw_core.draw.write_cell("lna_ip", draw_ip)
    link = parts["link"]
    print(" (lna_core %.2f x %.2f, lna_esd %.2f x %.2f); RFIN link TopMetal2 %.2f x %.2f um"
          % (parts["core"].width(), parts["core"].height(), parts["esd"].width(), parts["esd"].height(),
             link.width(), link.height()))


if __name__ == "__main__":
    main()
