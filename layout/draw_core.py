"""Draws lna_core, the LNA's five core leaves placed and wired as one cell (ports rfin out pk en vdd vss), with the
helpers of layout/draw.py. Its schematic is ip/lna_core.spice.

Run as `$PYTHON_EXE layout/draw_core.py` from the project's root, after the leaves (make layout); reads
build/gds/{lna_cg,lna_cs,lna_mirror,lna_bias,lna_decap}.gds and writes build/gds/lna_core.gds. Without
build/gds/lna_bias.gds (not drawn yet) the bias's slot stays empty and its two nets end in the channel: the cell
is then drawn for a look, and `lna_core` fails its LVS, as it should.

Floor plan (y up): lna_cg and lna_cs side by side on top, D1 between them; lna_mirror under them; lna_bias under
the mirror, mirrored top to bottom so that its transistor rows and pins face the mirror; lna_decap at the bottom.
Every inter-cell signal leaves the leaves at their pins as they are drawn; none is routed through a leaf.
- The channel, left of the mirror and lna_cg: one Metal4 track for each bias net (ibc, ib2, ib1, enb, iref, en,
  1.4 um apart, 0.5 um wide: IB1, IB2 and IBC alike), each joined to its pins by a Metal2 or Metal3 stub; IB1
  leaves lna_cg over its Metal4 VSS spine by a short Metal5 hop.
- The gap under lna_cg and lna_cs: Metal3 tracks from the channel to lna_cs's ENB, IB2 and IBC, which drop to it on
  Metal4 from their pins.
- RF: RFIN on TopMetal1 from lna_cg's stack to the core's left edge; D1 on TopMetal1 from lna_cg's stack straight
  onto CC's top plate in lna_cs; OUT and PK on TopMetal1 straight up from lna_cs's stacks to the core's top edge.
  TopMetal1 is the lowest-capacitance layer that reaches these pins without crossing a leaf's capacitor plates.
- VDD on TopMetal2: a spine up the core's left edge from lna_decap's straps to a strap under lna_cg (its EN header's
  source), with stacks from the mirror's channel track and the bias's N-tap bar.
- VSS on Metal5: a spine up the core's right edge from lna_decap's strap, with straps onto the Metal5 (VSS) plates
  of the mirror's CPG, lna_cs's CB3 and lna_cg's CB1, and the bias's rail.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402  (puts the kit's PCell library on the path)
from draw import Cell, LAYER, METALS, OUT, db, snap  # noqa: E402

LEAVES = ("lna_cg", "lna_cs", "lna_mirror", "lna_bias", "lna_decap")
CS_GAP = 4.0        # lna_cg to lna_cs (D1's run)
CS_DOWN = 2.0       # lna_cs this much lower than lna_cg: D1's TopMetal1 enters CC's plate 2.3 um over its MIM's
                    # lower edge (MIM.e asks 0.6 between TopMetal1 and a MIM edge outside it)
ROW_GAP = 12.0      # lna_cg's bottom to the mirror's top: the gap's Metal3 tracks and the VDD strap
BIAS_GAP = 10.0     # the mirror's bottom to the bias
DECAP_GAP = 8.0     # the bias (or its slot) to lna_decap
CH_W = 16.0         # the channel, left of the mirror and lna_cg
CH_X0 = -1.5        # its first track's centre, from the leaves' left edge
CH_PITCH = 1.4
TRACK_W = 0.5       # Metal3 and Metal4 bias tracks
PAD = 0.8           # a via pad on a bias track: 2 x 2 vias
RF_W = 2.2          # TopMetal1 RF wires: two TopVia1 across (0.42 + 0.42 + 2 x 0.42 margin, and grid)
VDD_W = 6.0         # the TopMetal2 VDD spine
VSS_W = 8.0         # the Metal5 VSS spine and straps (under Slt.c's 30 um)
BIAS_SLOT = (223.0, 195.0)   # the slot's size without build/gds/lna_bias.gds


class Core(Cell):
    """The top cell: Cell's drawing helpers, with no devices of its own (its leaves are placed cells)."""

    def __init__(self, layout, name):
        self.ly, self.name = layout, name
        self.c = layout.create_cell(name)
        self.devs = {}
        self.L = {k: layout.layer(*v) for k, v in LAYER.items()}
        self.pin = {m: layout.layer(LAYER[m][0], 2) for m in METALS}


class Leaf:
    """A leaf's GDS copied into the layout and placed by t (a DTrans); its pins in core coordinates."""

    def __init__(self, ly, core, name, t=None):
        tmp = db.Layout()
        tmp.read(os.path.join(OUT, name + ".gds"))
        self.name, self.cell = name, ly.create_cell(name)
        self.cell.copy_tree(tmp.cell(name))
        self.local = self.cell.dbbox()
        self.pins = {}
        boxes = {}
        for m in METALS:
            li = ly.layer(LAYER[m][0], 2)
            for sh in self.cell.shapes(li).each():
                if sh.is_box():
                    boxes.setdefault(m, []).append(sh.dbox)
            for sh in self.cell.shapes(li).each():
                if sh.is_text():
                    p = db.DPoint(0, 0) + sh.dtext.trans.disp
                    hit = [b for b in boxes.get(m, []) if b.contains(p)]
                    self.pins[sh.text_string] = (m, hit[0] if hit else db.DBox(p, p))
        self.core, self.ly = core, ly
        self.t = t or db.DTrans()

    def place(self, t):
        self.t = t
        self.core.c.insert(db.DCellInstArray(self.cell.cell_index(), t))
        self.bb = self.local.transformed(t)

    def p(self, name):
        """The pin's metal and box in core coordinates."""
        m, b = self.pins[name]
        return m, b.transformed(self.t)

    def at(self, x, y):
        """A point given in the leaf's own coordinates, in the core's."""
        return self.t * db.DPoint(x, y)

    def box(self, x1, y1, x2, y2):
        return db.DBox(x1, y1, x2, y2).transformed(self.t)


def pad(c, x, y, lo, hi, size=PAD):
    """A via stack from metal lo to hi over a square of the given size centred at (x, y)."""
    b = db.DBox(snap(x - size / 2), snap(y - size / 2), snap(x + size / 2), snap(y + size / 2))
    c.stack(b, lo, hi)
    return b


def hseg(c, layer, x1, x2, y, w):
    return c.box(layer, min(x1, x2), y - w / 2, max(x1, x2), y + w / 2)


def vseg(c, layer, x, y1, y2, w):
    return c.box(layer, x - w / 2, min(y1, y2), x + w / 2, max(y1, y2))


def place(ly, c):
    """Places the leaves; returns them by name (the bias None when its GDS is missing) and the bias's box."""
    lv = {n: Leaf(ly, c, n) for n in LEAVES if n != "lna_bias" or os.path.exists(os.path.join(OUT, n + ".gds"))}
    cg, cs, mir = lv["lna_cg"], lv["lna_cs"], lv["lna_mirror"]
    cg.place(db.DTrans(db.DVector(-cg.local.left, 0.0)))
    cs.place(db.DTrans(db.DVector(cg.bb.right + CS_GAP - cs.local.left, -CS_DOWN)))
    ytop = min(cg.bb.bottom, cs.bb.bottom) - ROW_GAP
    mir.place(db.DTrans(db.DVector(-mir.local.left, ytop - mir.local.top)))
    if "lna_bias" in lv:
        b = lv["lna_bias"]
        # mirrored top to bottom (M0): its rows and pins at its top, its capacitor tiles at its bottom
        t = db.DTrans(db.DTrans.M0, db.DVector(-b.local.left, mir.bb.bottom - BIAS_GAP + b.local.bottom))
        b.place(t)
        bias_box = b.bb
    else:
        bias_box = db.DBox(0.0, mir.bb.bottom - BIAS_GAP - BIAS_SLOT[1], BIAS_SLOT[0], mir.bb.bottom - BIAS_GAP)
    dc = lv["lna_decap"]
    dc.place(db.DTrans(db.DVector(-CH_W - dc.local.left, bias_box.bottom - DECAP_GAP - dc.local.top)))
    return lv, bias_box


def draw_core(ly):
    c = Core(ly, "lna_core")
    lv, bias_box = place(ly, c)
    cg, cs, mir, dc = lv["lna_cg"], lv["lna_cs"], lv["lna_mirror"], lv["lna_decap"]
    bias = lv.get("lna_bias")
    x_left = -CH_W
    track = {n: CH_X0 - i * CH_PITCH for i, n in enumerate(("ibc", "ib2", "ib1", "enb", "iref", "en"))}
    top = max(cg.bb.top, cs.bb.top) + 2.0

    # --- RF ------------------------------------------------------------------------------------------------
    def rf_pad(leaf, name):
        m, b = leaf.p(name)
        return pad(c, b.center().x, b.center().y, "M5", "TM1", size=RF_W)

    r = rf_pad(cg, "rfin")
    rfin = c.box("TM1", x_left, r.bottom, r.right, r.top)
    c.label("TM1", db.DBox(x_left, rfin.bottom, x_left + 2.0, rfin.top), "rfin")
    d = rf_pad(cg, "d1")
    m, plate = cs.p("in")                        # CC's top plate, labelled at its left edge
    c.box("TM1", d.left, d.bottom, plate.right, d.top)
    o = rf_pad(cs, "out")
    c.box("TM1", o.left, o.bottom, o.right, top)
    c.label("TM1", db.DBox(o.left, top - 2.0, o.right, top), "out")
    m, pk = cs.p("pk")
    xk = o.right + 2.0 + RF_W / 2                  # PK's column right of OUT's, TopMetal1 2 um apart
    c.box("M5", pk.left, pk.bottom, xk, pk.top)
    k = pad(c, xk, pk.center().y, "M5", "TM1", size=RF_W)
    c.box("TM1", k.left, k.bottom, k.right, top)
    c.label("TM1", db.DBox(k.left, top - 2.0, k.right, top), "pk")

    # --- the mirror's pins into the channel ------------------------------------------------------------------
    ends = {}
    for n in ("ib1", "ib2", "ibc"):              # Metal2 tracks ending at the mirror's left edge
        m, b = mir.p(n)
        y = b.center().y
        hseg(c, "M2", track[n], b.right, y, b.height())
        pad(c, track[n], y, "M2", "M4")
        ends[n] = [y]
    for n in ("enb", "en", "iref"):              # Metal3 tracks
        m, b = mir.p(n)
        y = b.center().y
        hseg(c, "M3", track[n], b.right, y, b.height())
        pad(c, track[n], y, "M3", "M4")
        ends[n] = [y]

    # --- lna_cg's IB1 and ENB -------------------------------------------------------------------------------
    m, b = cg.p("ib1")                           # the first half's drain bar, in IB1's Metal4 net
    xh = cg.bb.left + 2.23                       # clear of the Metal4 VSS spine at lna_cg's left edge
    c.box("M4", xh - 0.3, b.bottom, b.left, b.top)
    hop = pad(c, xh, b.center().y, "M4", "M5", size=b.height())
    c.box("M5", track["ib1"] - PAD / 2, b.bottom, hop.right, b.top)
    pad(c, track["ib1"], b.center().y, "M4", "M5", size=b.height())
    ends["ib1"].append(b.center().y)
    m, b = cg.p("enb")                           # the lower end of its Metal3 riser
    hseg(c, "M3", track["enb"], b.right, b.bottom + 0.2, 0.4)
    pad(c, track["enb"], b.bottom + 0.2, "M3", "M4")
    ends["enb"].append(b.bottom + 0.2)

    # --- lna_cs's ENB, IB2, IBC down to the gap's Metal3 tracks ---------------------------------------------
    yg = min(cg.bb.bottom, cs.bb.bottom) - 2.0
    gap_y = {"enb": yg, "ibc": yg - 1.4, "ib2": yg - 2.8}
    m, b = cs.p("enb")                           # the left end of its Metal2 line
    c.box("M3", b.left, b.bottom, b.right, b.top)
    c.vias("V2", b)
    drops = {"enb": (b.center().x, b.center().y)}
    m, b = cs.p("ib2")                           # the top end of its Metal3 riser
    drops["ib2"] = (b.center().x, b.center().y)
    m, b = cs.p("ibc")
    xc = b.left - 1.6                            # IBC's drop left of IB2's, clear of it
    c.box("M4", xc - TRACK_W / 2, b.bottom, b.right, b.top)
    c.vias("V3", b)
    drops["ibc"] = (xc, b.center().y)
    for n, (x, y) in drops.items():
        if n != "ibc":
            c.box("M4", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
            c.vias("V3", db.DBox(x - 0.3, y - 0.3, x + 0.3, y + 0.3))
        vseg(c, "M4", x, y, gap_y[n], TRACK_W)
        pad(c, x, gap_y[n], "M3", "M4")
        hseg(c, "M3", track[n], x, gap_y[n], TRACK_W)
        pad(c, track[n], gap_y[n], "M3", "M4")
        ends[n].append(gap_y[n])

    # --- the bias's IREF and EN -------------------------------------------------------------------------------
    if bias:
        for n in ("iref", "en"):
            m, b = bias.p(n)
            y = b.center().y
            hseg(c, "M3", track[n], b.right, y, b.height())
            pad(c, track[n], y, "M3", "M4")
            ends[n].append(y)
    m, b = (bias.p("en") if bias else (None, db.DBox(0, bias_box.top - 20.0, 0, bias_box.top - 20.0)))
    ye = b.center().y
    hseg(c, "M3", x_left, track["en"], ye, 0.4)
    if not bias:
        pad(c, track["en"], ye, "M3", "M4")
    ends["en"].append(ye)
    c.label("M3", db.DBox(x_left, ye - 0.2, x_left + 1.0, ye + 0.2), "en")
    for n, ys in ends.items():
        if len(ys) > 1:
            vseg(c, "M4", track[n], min(ys), max(ys), TRACK_W)

    # --- VDD: the TopMetal2 spine and its stacks --------------------------------------------------------------
    m, b = cg.p("vdd")                           # the EN header's source bar along lna_cg's bottom
    s = db.DBox(cg.bb.right + 0.4, b.bottom, cg.bb.right + 2.6, b.bottom + 2.2)
    c.box("M1", b.left, b.bottom, s.right, b.top)
    c.stack(s, "M1", "TM2", space=0.29)
    # lna_cs's VDD strip (no device of the cell is on it): a stack between CC and OUT's column, tied to the strap
    m, b = cs.p("vdd")
    xs = cs.at(cs.local.left + 45.0, 0).x
    room = (plate.right + 1.1 + 1.0, o.left - 1.1 - 1.0)    # 1 um clear of CC's plate and of OUT's column
    if not room[0] <= xs <= room[1]:             # CC resized: the middle between them
        xs = snap((plate.right + o.left) / 2)
        if room[0] > room[1]:
            raise SystemExit("lna_core: no room for lna_cs's VDD stack between CC (right %.2f) and OUT (left %.2f)"
                             % (plate.right, o.left))
    c.stack(db.DBox(xs - 1.1, b.center().y - 1.1, xs + 1.1, b.center().y + 1.1), "M2", "TM2", space=0.29)
    c.box("TM2", xs - 1.1, s.bottom, xs + 1.1, b.center().y + 1.1)
    strap = c.box("TM2", x_left, s.bottom, xs + 1.1, s.bottom + 4.0)
    y_vdd = mir.p("iref")[1].center().y + 0.9    # the mirror's VDD channel track, next above IREF's
    if not leaf_has(mir, "M3", mir.p("iref")[1].left + 0.1, y_vdd):
        raise SystemExit("lna_core: no Metal3 VDD track in lna_mirror 0.9 um over IREF's")
    xv = x_left + 3.0
    hseg(c, "M3", xv, mir.p("iref")[1].left + 0.4, y_vdd, 0.4)
    c.stack(db.DBox(xv - 1.1, y_vdd - 1.1, xv + 1.1, y_vdd + 1.1), "M3", "TM2", space=0.29)
    if bias:
        # the bias's N-tap bar, out at its left end on Metal1 (3 um tall left of the leaf) to a stack under the spine
        m, b = bias.p("vdd")
        yb = b.center().y
        c.box("M1", b.left - 0.6, b.bottom, b.left + 0.1, b.top)
        c.box("M1", xv - 1.1, yb - 1.5, b.left - 0.5, yb + 1.5)
        c.stack(db.DBox(xv - 1.1, yb - 1.1, xv + 1.1, yb + 1.1), "M1", "TM2", space=0.29)
    m, t = dc.p("vdd")                           # the decap's left TopMetal2 strap
    spine = c.box("TM2", x_left, t.bottom, x_left + VDD_W, strap.top)
    c.label("TM2", db.DBox(spine.left, t.bottom, spine.right, t.bottom + VDD_W), "vdd")

    # --- VSS: the Metal5 spine and its straps ----------------------------------------------------------------
    x_r = max(l.bb.right for l in lv.values()) + 2.0
    m, t = dc.p("vss")                           # the decap's strap, labelled at its left end
    c.box("M5", dc.bb.right - 1.0, t.bottom, x_r, t.top)
    for leaf, y in ((mir, None), (cs, None), (cg, 0.8)):
        plate = vss_plate(leaf)
        yc = plate.center().y if y is None else plate.bottom + y * plate.height()
        c.box("M5", plate.right - 1.0, yc - VSS_W / 2, x_r, yc + VSS_W / 2)
    if bias:
        # the bias's rail (its top edge, the cell being mirrored) up a Metal1 tab into the gap, a stack, and Metal5
        # up into the mirror's CPG plate over it
        m, b = bias.p("vss")
        cpg = vss_plate(mir)
        x1 = max(b.left, cpg.left) + 0.75 * (min(b.right, cpg.right) - max(b.left, cpg.left))
        s = db.DBox(x1 - 1.1, b.top + 1.0, x1 + 1.1, b.top + 3.2)
        c.box("M1", s.left, b.bottom, s.right, s.top)
        c.stack(s, "M1", "M5", space=0.29)
        c.box("M5", s.left, s.bottom, s.right, cpg.bottom + 1.0)
    vss = c.box("M5", x_r, t.bottom, x_r + VSS_W, cg.bb.top)
    c.label("M5", db.DBox(vss.left, vss.top - VSS_W, vss.right, vss.top), "vss")
    return c


def leaf_has(leaf, metal, x, y):
    """Whether the leaf has metal at the core point (x, y)."""
    p = leaf.t.inverted() * db.DPoint(x, y)
    li = leaf.ly.layer(*LAYER[metal])
    probe = db.Region(db.DBox(p.x - 0.01, p.y - 0.01, p.x + 0.01, p.y + 0.01).to_itype(leaf.ly.dbu))
    return not db.Region(leaf.cell.begin_shapes_rec(li)).interacting(probe).is_empty()


def vss_plate(leaf):
    """The leaf's widest Metal5 shape at its right end, in core coordinates: the VSS plate of its capacitor
    (lna_cg's CB1, lna_cs's CB3, the mirror's CPG), checked by its place: at the leaf's right edge."""
    li = leaf.ly.layer(*LAYER["M5"])
    r = db.Region(leaf.cell.begin_shapes_rec(li)).merged()
    best = max(r.each(), key=lambda p: p.bbox().right * 1e6 + p.area())
    b = best.bbox().to_dtype(leaf.ly.dbu).transformed(leaf.t)
    if abs(b.right - leaf.bb.right) > 4.0 or b.width() < 20.0:
        raise SystemExit("lna_core: %s's Metal5 at its right edge is no capacitor plate: %s" % (leaf.name, b))
    return b


def main():
    draw.write_cell("lna_core", draw_core)
    print()


if __name__ == "__main__":
    main()
