"""Draws the LNA's core cells lna_cg, lna_cs and lna_mirror, and its RF input lna_esd (the bond pad and the ESD
devices), from IHP SG13G2's PCells (library SG13_dev).

Run as `$PYTHON_EXE layout/draw.py [CELL ...]` from the project's root; writes build/gds/CELL.gds, and the
placement of the three cells side by side (build/gds/lna_core_place.gds, not a listed cell).
Every device's w, l and ng (rppd and cap_cmim: w, l) is read from ip/CELL.spice when the script runs, and each
cell places its devices relative to each other's bounding boxes, so a resize needs no edit here.
A matched device that the schematic writes as units (XM1a .. XM1f) is drawn as one PCell a unit, side by side
in one orientation (Group), so that the extracted netlist keeps them as separate devices.
Wiring is hand-written: straight metal segments and via stacks, nets named beside them.
Layers: Metal1 device straps and the VSS rail, Metal2 the drain bars and risers, Metal2 and Metal3 bias nets,
Metal4 the VSS spine, Metal5 the RF pins (RFIN, D1, OUT, PK: one via stack each, at the device's end, none over
a device) and G2's run to CC, TopMetal1 and Metal5 the MIM plates.

Parasitics, from `signoff extract` of these cells on 2026-12-23 (capacitance only): most of what the RF nets
carry is the devices' own Metal1 S/D strips, 0.16 um wide and 0.35 um apart along each 4 um finger, about
0.46 fF a finger gap (two M3 units alone, extracted in a scratch cell: 5.5 fF drain to source over 12 gaps).
So D1 to RFIN is 11.8 fF, 11 of it M1's 24 gaps; OUT to X 17.2 fF, 16.6 of it M3's 36 gaps. CC alone
extracts 8.4 fF from its Metal5 (bottom) plate and 3.6 fF from its TopMetal1 plate to VSS, and the gate bars
about 0.15 fF a finger. CC's bottom plate is on G2, as the netlist orders it (XCC in g2: top plate on IN):
13.6 fF added on D1 or on G2 costs the same 0.30 dB of gain_min_db at ss_hot (ac bench on the schematic,
14.826 dB; 14.526 with it on D1, 14.531 on G2), since G2 is seen from D1 through CC's divider.
"""
import os
import shutil
import sys
import tempfile

PDK = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [PDK, PDK + "/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402

# The kit's PCell library, on import, writes each of its modules preprocessed to a fixed name in the temporary
# folder ({module}_pre.py), loads it and deletes it: two drawings at once (signoff's planted-fault builds run side by
# side) removed each other's files, and the import failed with FileNotFoundError. Each import gets a folder of
# its own.
_KIT_TMP, _TMP = tempfile.mkdtemp(prefix="sg13g2_pycells_"), tempfile.tempdir
tempfile.tempdir = _KIT_TMP
try:
    import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev PCell library)
finally:
    tempfile.tempdir = _TMP
    shutil.rmtree(_KIT_TMP, ignore_errors=True)

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import plan  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds")

LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
         "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0),
         "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0), "TV2": (133, 0),
         "TM2": (134, 0)}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
VIAS = {"M1": "V1", "M2": "V2", "M3": "V3", "M4": "V4", "M5": "TV1", "TM1": "TV2"}   # the via above each metal
# Via size, space and the margin kept inside a pad on either side (covers every enclosure and end cap).
# Via2 to Via4 keep the 0.29 um space of arrays over 3 x 3 (V2.b1) everywhere.
VIA_RULE = {"V1": (0.19, 0.22, 0.05), "V2": (0.19, 0.29, 0.05), "V3": (0.19, 0.29, 0.05),
            "V4": (0.19, 0.29, 0.05), "TV1": (0.42, 0.42, 0.42), "TV2": (0.9, 1.06, 0.5)}
MIN_W = {"M1": 0.16, "M2": 0.2, "M3": 0.2, "M4": 0.2, "M5": 0.2, "TM1": 1.64, "TM2": 2.0}
G = 0.005   # drawing grid, um
PAD_W = 0.21   # Metal1 pad of a via column on a 0.16 um S/D strip: Via1 0.19 with 0.01 enclosure


def snap(v):
    return round(v / G) * G


# --- the schematic (layout/plan.py reads it) ----------------------------------------------------------------
def read_devices(cell):
    """{instance: (nets, model, {param: value string})} from ip/CELL.spice's subcircuit CELL."""
    return plan.read_devices(os.path.join(ROOT, "ip", cell + ".spice"), cell)


class Cell:
    """One drawn cell: its klayout cell, its schematic devices and the drawing helpers."""

    def __init__(self, layout, name):
        self.ly, self.name = layout, name
        self.c = layout.create_cell(name)
        self.devs = read_devices(name)
        self.L = {k: layout.layer(*v) for k, v in LAYER.items()}
        self.pin = {m: layout.layer(LAYER[m][0], 2) for m in METALS}

    # plain shapes, in um
    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.c.shapes(self.L[layer]).insert(db.DBox(x1, y1, x2, y2))
        return db.DBox(x1, y1, x2, y2)

    def wire(self, layer, x1, y1, x2, y2, w=None):
        """A straight segment (horizontal or vertical) of width w, squared off by w/2 at both ends."""
        w = w or MIN_W[layer]
        h = w / 2
        if abs(y1 - y2) < 1e-9:
            return self.box(layer, min(x1, x2) - h, y1 - h, max(x1, x2) + h, y1 + h)
        if abs(x1 - x2) < 1e-9:
            return self.box(layer, x1 - h, min(y1, y2) - h, x1 + h, max(y1, y2) + h)
        raise ValueError("segments are straight")

    def vias(self, via, b, my=None, mx=None, space=None):
        """Fill the box b (um) with the via's array, inside its margin (my: a smaller one at top and bottom,
        for a Metal1 gate bar whose end caps run along it; mx: a smaller one at the sides, for a column of
        vias in a strip pad whose end caps run along it; space: a wider space than the rule's, such as the 0.29
        um that Via1 needs in an array over 3 x 3, V1.b1)."""
        s, sp, m = VIA_RULE[via]
        sp = max(sp, space or 0)
        my = m if my is None else my
        mx = m if mx is None else mx
        x1, y1, x2, y2 = b.left + mx, b.bottom + my, b.right - mx, b.top - my
        nx, ny = int((x2 - x1 + sp + 1e-6) // (s + sp)), int((y2 - y1 + sp + 1e-6) // (s + sp))
        if nx < 1 or ny < 1:
            raise ValueError("%s does not fit in %s (cell %s)" % (via, b, self.name))
        ox = snap(x1 + (x2 - x1 - (nx * s + (nx - 1) * sp)) / 2)   # on the grid, so each via keeps its size
        oy = snap(y1 + (y2 - y1 - (ny * s + (ny - 1) * sp)) / 2)
        for i in range(nx):
            for j in range(ny):
                self.box(via, ox + i * (s + sp), oy + j * (s + sp), ox + i * (s + sp) + s, oy + j * (s + sp) + s)

    def stack(self, b, lo, hi, space=None):
        """Metal lo up to metal hi over box b, with every via between; b must suit the widest rule used (space:
        as in vias, for every via of the stack)."""
        i, j = METALS.index(lo), METALS.index(hi)
        for k in range(i, j + 1):
            m = METALS[k]
            bb = b
            if m == "TM1" or (k < j and METALS[k + 1] == "TM1"):
                pass
            self.box(m, bb.left, bb.bottom, bb.right, bb.top)
            if k < j:
                self.vias(VIAS[m], b, space=space)

    def label(self, metal, b, text, klayout=False):
        """A port: a pin box on the metal's pin layer (x/2) with its text, over drawn metal; klayout: the text
        also on the metal's text layer (x/25), where the kit's KLayout LVS deck reads it (lna_esd, whose ESD
        devices only that deck extracts)."""
        self.c.shapes(self.pin[metal]).insert(b)
        t = db.DText(text, db.DTrans(b.center().x, b.center().y))
        self.c.shapes(self.pin[metal]).insert(t)
        if klayout:
            self.c.shapes(self.ly.layer(LAYER[metal][0], 25)).insert(t)

    # devices
    def pcell(self, inst, x, y, rot=0):
        """Places the schematic instance inst's PCell with its bounding box's lower left at (x, y)."""
        nets, model, p = self.devs[inst]
        if model.startswith("sg13_lv_"):
            pc = self.ly.create_cell(model[8:12], "SG13_dev", {"w": p["w"], "l": p["l"], "ng": p.get("ng", "1")})
        elif model in ("rppd", "rhigh"):
            pc = self.ly.create_cell(model, "SG13_dev", {"w": p["w"], "l": p["l"], "b": "0"})
        elif model == "cap_cmim":
            pc = self.ly.create_cell("cmim", "SG13_dev", {"w": p["w"], "l": p["l"]})
        elif model in plan.UNSIZED:
            pc = self.ly.create_cell("esd", "SG13_dev", {"model": model})
        else:
            raise SystemExit("no PCell for %s (%s)" % (inst, model))
        t = db.DCplxTrans(1, rot, False, 0, 0)
        bb = pc.dbbox().transformed(t)
        t = db.DCplxTrans(1, rot, False, snap(x - bb.left), snap(y - bb.bottom))
        d = Dev(self, inst, pc, t)
        d.ref = self.c.insert(db.DCellInstArray(pc.cell_index(), t))
        return d


class Dev:
    """A placed PCell, with its shapes' boxes in cell coordinates."""

    def __init__(self, cell, inst, pc, t):
        self.cell, self.inst, self.pc, self.t = cell, inst, pc, t
        self.nets, self.model, self.p = cell.devs[inst]
        self.bb = pc.dbbox().transformed(t)

    def move(self, dx, dy):
        """Shifts a placed device (before anything is wired to it)."""
        self.t = db.DCplxTrans(snap(dx), snap(dy)) * self.t
        self.ref.dcplx_trans = self.t
        self.bb = self.pc.dbbox().transformed(self.t)

    def shapes(self, layer):
        li = self.cell.ly.layer(*LAYER[layer])
        return sorted((s.dbbox().transformed(self.t) for s in self.pc.shapes(li).each() if s.is_box()),
                      key=lambda b: (b.left, b.bottom))


class Mos(Dev):
    """A MOS PCell with its gate strap on top (poly bar, contacts, Metal1 bar), its even S/D strips joined
    by a Metal1 bar below (net 'a'), and its odd strips joined by a Metal2 bar across the middle (net 'b')."""

    def __init__(self, cell, inst, pc, t, abar=0.4, bbar=None, bvia=None):
        super().__init__(cell, inst, pc, t)
        act = max(self.shapes("Activ"), key=lambda b: b.area())
        self.act = act
        strips = {}
        for b in self.shapes("M1"):
            if b.height() > act.height() * 0.9:
                strips[round(b.center().x, 3)] = b
        self.strips = [strips[k] for k in sorted(strips)]
        self.gates = [b for b in self.shapes("GatPoly") if b.height() > act.height()]
        gx = sorted({round(b.center().x, 3) for b in self.gates})
        lg = self.gates[0].width()
        c = self.cell
        # gate: poly bar 0.18 above Activ, one contact over each finger, Metal1 bar over the contacts
        yb = act.top + 0.18
        px1 = min(gx) - max(lg / 2, 0.15)
        px2 = max(gx) + max(lg / 2, 0.15)
        c.box("GatPoly", px1, yb, px2, yb + 0.30)
        for x in gx:
            c.box("Cont", x - 0.08, yb + 0.07, x + 0.08, yb + 0.23)
        self.g = c.box("M1", min(gx) - 0.13, yb + 0.02, max(gx) + 0.13, yb + 0.28)
        # a: even strips down to a Metal1 bar, 0.26 below Activ
        ya = act.bottom - 0.26
        ev = self.strips[0::2]
        for s in ev:
            c.box("M1", s.left, ya, s.right, act.bottom)
        self.a = c.box("M1", ev[0].left, ya - abar, ev[-1].right, ya)
        # b: odd strips, a Metal1 pad on each (a column of Via1, 0.21 wide: 0.01 each side of the via, end caps
        # along the strip) and a Metal2 bar over them all; a pad no wider than it must be keeps the strips'
        # coupling to their neighbours (D1 to RFIN, OUT to X) near that of the bare strips
        od = self.strips[1::2]
        h = bbar or min(1.0, max(0.5, act.height() - 0.2))
        ym = act.center().y if bvia is None else bvia
        self.b = c.box("M2", od[0].center().x - 0.145, ym - h / 2, od[-1].center().x + 0.145, ym + h / 2)
        for s in od:
            pad = c.box("M1", s.center().x - PAD_W / 2, ym - h / 2, s.center().x + PAD_W / 2, ym + h / 2)
            c.vias("V1", pad, mx=0.01)
        self.right = max(self.bb.right, self.a.right, self.g.right)

    def diode(self):
        """Gate to the b net: a Metal2 stub from the b bar up to the gate bar, over the first odd strip."""
        s = self.strips[1]
        x1, x2 = s.center().x - 0.145, s.center().x + 0.145
        c = self.cell
        c.box("M1", min(self.g.left, x1), self.g.bottom, max(self.g.right, x2), self.g.top)
        c.box("M2", x1, self.b.bottom, x2, self.g.top)
        c.vias("V1", db.DBox(x1, self.g.bottom, x2, self.g.top), my=0.035)


def mos(cell, inst, x, y, **kw):
    """Places a MOS with its Activ's lower left at (x, y)."""
    nets, model, p = cell.devs[inst]
    pc = cell.ly.create_cell(model[8:12], "SG13_dev", {"w": p["w"], "l": p["l"], "ng": p.get("ng", "1")})
    li = cell.ly.layer(*LAYER["Activ"])
    act = max((s.dbbox() for s in pc.shapes(li).each()), key=lambda b: b.area())
    t = db.DCplxTrans(1, 0, False, snap(x - act.left), snap(y - act.bottom))
    cell.c.insert(db.DCellInstArray(pc.cell_index(), t))
    return Mos(cell, inst, pc, t, **kw)


class Group:
    """A matched device drawn as its schematic units (XM1a, XM1b, ...: one PCell each, so that each keeps its
    own device and mismatch draw), side by side in one orientation, Activ edges UNIT_GAP apart. Their gate
    bars are joined on Metal1, their a bars (even strips) on Metal1 and their b bars (odd strips) on Metal2;
    the joined boxes stand in for a single device's a, b and g."""

    def __init__(self, cell, base, x, y, names=None, **kw):
        names = list(names) if names else units(cell, base)
        self.base, self.names, self.u = base, names, []
        for n in names:
            m = mos(cell, n, x, y, **kw)
            self.u.append(m)
            x = m.act.right + UNIT_GAP
        f, l = self.u[0], self.u[-1]
        self.a = cell.box("M1", f.a.left, f.a.bottom, l.a.right, f.a.top)
        self.b = cell.box("M2", f.b.left, f.b.bottom, l.b.right, f.b.top)
        self.g = cell.box("M1", f.g.left, f.g.bottom, l.g.right, f.g.top)
        self.act = db.DBox(f.act.left, f.act.bottom, l.act.right, l.act.top)
        self.strips = [s for m in self.u for s in m.strips]
        self.odd = [s for m in self.u for s in m.strips[1::2]]
        self.even = [s for m in self.u for s in m.strips[0::2]]
        self.bb = db.DBox(f.bb.left, f.bb.bottom, l.bb.right, l.bb.top)
        self.right = max(m.right for m in self.u)

    def diode(self):
        for m in self.u:
            m.diode()


def units(cell, base):
    """The schematic's unit instances of a matched device: base followed by one lower-case letter."""
    try:
        return plan.units(cell.devs, base)
    except ValueError as e:
        raise SystemExit("%s: %s" % (cell.name, e))


def ptap(cell, x1, y1, x2, y2):
    """Substrate tie strip: p+ Activ under pSD, a row of contacts, Metal1 over it (VSS)."""
    cell.box("Activ", x1, y1, x2, y2)
    cell.box("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    n = int((x2 - x1 - 0.14 + 0.18) // 0.34)
    ox = x1 + (x2 - x1 - (n * 0.16 + (n - 1) * 0.18)) / 2
    yc = (y1 + y2) / 2
    for i in range(n):
        cell.box("Cont", ox + i * 0.34, yc - 0.08, ox + i * 0.34 + 0.16, yc + 0.08)
    return cell.box("M1", x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02)


def ntap(cell, x1, y1, x2, y2):
    """N-well tie strip: n+ Activ (no pSD) with contacts and Metal1, inside NWell drawn by the caller."""
    cell.box("Activ", x1, y1, x2, y2)
    n = int((x2 - x1 - 0.14 + 0.18) // 0.34)
    ox = x1 + (x2 - x1 - (n * 0.16 + (n - 1) * 0.18)) / 2
    yc = (y1 + y2) / 2
    for i in range(n):
        cell.box("Cont", ox + i * 0.34, yc - 0.08, ox + i * 0.34 + 0.16, yc + 0.08)
    return cell.box("M1", x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02)


def term(dev):
    """The two Metal1 terminal pads of an rppd, lower (or left) first."""
    pads = [b for b in dev.shapes("M1")]
    return sorted(pads, key=lambda b: (b.bottom, b.left))


def pads(dev):
    """The two Metal1 terminal pads of an rppd or rhigh, lower (or, laid flat, left) first."""
    p = dev.shapes("M1")
    flat = dev.bb.width() > dev.bb.height()
    return sorted(p, key=lambda b: b.center().x if flat else b.center().y)


def pad_ext(c, pad, side, length=0.5):
    """A Metal1 extension of an rppd pad away from the body, long enough for a via array."""
    if side == "down":
        return c.box("M1", pad.left, pad.bottom - length, pad.right, pad.top)
    if side == "up":
        return c.box("M1", pad.left, pad.bottom, pad.right, pad.top + length)
    if side == "left":
        return c.box("M1", pad.left - length, pad.bottom, pad.right, pad.top)
    return c.box("M1", pad.left, pad.bottom, pad.right + length, pad.top)


GAP = 1.5      # between devices
UNIT_GAP = 0.3  # between the units of one matched device (Activ to Activ; Act.b is 0.21)
RAIL = 0.6     # VSS rail (ptap strip) height


# --- lna_cg ---------------------------------------------------------------------------------------------
class UnitRow(Group):
    """Some of a matched device's units (names, in order), drawn as Group draws all of them: lna_cg's replica
    M1R in two halves, one each side of M1."""

    def __init__(self, cell, names, x, y, **kw):
        super().__init__(cell, names[0][:-1], x, y, names=names, **kw)


def draw_cg(ly):
    """MEN | RR1 | M1R (first half of its units) | M1 (6 units) | M1R (second half) | RD1 (laid flat: D1 at its
    left pad, VD1 at its right) in one row on the VSS rail, M1R's two halves the same distance either side of M1,
    so that their centroid is M1's; RB1 laid flat above the G1 line, CB1 on top. Under the rail, the replica's source line SR (its two halves joined on
    Metal3, fed from RR1 at the line's middle on Metal4, so that each half sees the same wire) and the EN header
    MHD (PMOS, in its own N-well), its drain bar straight under RD1's VD1 pad (Metal2, 2 um wide).
    RFIN leaves M1 at its left end and D1 at its right end (RD1's D1 pad), so the two RF nets meet only inside
    M1; along M1, RFIN is its Metal1/Metal2 source bar under the Activ, D1 its Metal2 drain bar across the middle
    (carried on over the replica's second half, whose drain bars sit at the top of its Activ, clear of it), and
    neither is stacked higher over the device."""
    c = Cell(ly, "lna_cg")
    rep = units(c, "XM1R")
    if len(rep) % 2:
        raise SystemExit("lna_cg: M1R's %d units do not split into two halves" % len(rep))
    half = len(rep) // 2
    # the replica's drain bars at the top of its Activ, 0.6 tall, clear of D1's bar over the second half; its
    # source bars 0.6 tall for two vias a riser (0.4 mA a half, Via1 0.4 mA each)
    h = act_size(c, rep[0])[1]
    rkw = {"bvia": h - 0.4, "bbar": 0.6, "abar": 0.6}
    men = mos(c, "XMEN", 0, 0)
    rr1 = c.pcell("XRR1", men.right + GAP, -0.61)
    rl = UnitRow(c, rep[:half], rr1.bb.right + GAP + 0.6, 0, **rkw)
    m1 = Group(c, "XM1", rl.right + GAP, 0, abar=1.0)      # RFIN bar 1 um tall: 2.4 mA on Metal1 and Metal2
    rr = UnitRow(c, rep[half:], m1.right + GAP, 0, **rkw)
    for g in (rl, rr):
        g.diode()
    rd1 = c.pcell("XRD1", 0, 0, rot=90)
    dl, dr = pads(rd1)
    rd1.move(rr.right + GAP + 0.6 - rd1.bb.left, m1.act.bottom - dl.bottom)
    ybot = min(m1.a.bottom, rl.a.bottom, rd1.bb.bottom, rr1.bb.bottom) - 0.5
    x0, x1 = -2.5, rd1.bb.right + 2.0
    vss = ptap(c, x0, ybot - RAIL, x1, ybot)
    c.label("M1", vss, "vss")
    # RFIN: M1's source bar doubled on Metal2, up to Metal5 at its left end only
    c.box("M2", m1.a.left, m1.a.bottom, m1.a.right, m1.a.top)
    c.vias("V1", m1.a)
    rs = db.DBox(m1.a.left, m1.a.bottom, m1.a.left + 1.6, m1.a.top)
    c.stack(rs, "M2", "M5")
    c.label("M5", rs, "rfin")
    # D1: M1's drain bar (Metal2) straight on over the replica's second half to RD1's D1 pad, up to Metal5
    # there only
    dl, dr = pads(rd1)
    dp = pad_ext(c, dl, "left", 0.6)
    c.box("M2", m1.b.left, m1.b.bottom, dp.right, m1.b.top)
    c.stack(dp, "M1", "M2")
    ds = db.DBox(dp.left, m1.b.bottom, dp.right, m1.b.top)   # the stack no taller than the drain bar
    c.stack(ds, "M2", "M5")
    c.label("M5", ds, "d1")
    # VSS: MEN's source bar and RR1's lower pad down to the rail
    c.box("M1", men.a.left, vss.top, men.a.right, men.a.bottom)
    slo, shi = pads(rr1)
    c.box("M1", slo.left, vss.top, slo.right, slo.top)
    # SR: each half's source bar out at its outer end and down on Metal2 across the rail to a Metal3 line under
    # it; the line's middle (M1's centre) up to Metal4, and Metal4 back to a riser from RR1's upper pad
    ys2 = vss.bottom - 0.3
    ys1 = ys2 - 1.6    # 1.6 um: 0.8 ohm a half (0.3 mV at 0.4 mA), 0.9 ohm back to RR1 (0.7 mV at 0.8 mA)
    xs = []
    for g, side in ((rl, -1), (rr, 1)):
        xe = g.act.left - 0.6 if side < 0 else g.act.right + 0.6
        x_lo, x_hi = xe - 0.35, xe + 0.35
        c.box("M1", min(x_lo, g.a.left), g.a.bottom, max(x_hi, g.a.right), g.a.top)
        c.box("M2", x_lo, ys1, x_hi, g.a.top)
        c.vias("V1", db.DBox(x_lo, g.a.bottom, x_hi, g.a.top))
        c.vias("V2", db.DBox(x_lo, ys1, x_hi, ys2))
        xs.append((x_lo, x_hi))
    c.box("M3", xs[0][0], ys1, xs[1][1], ys2)
    xm = snap((m1.act.left + m1.act.right) / 2)
    c.vias("V3", db.DBox(xm - 0.6, ys1, xm + 0.6, ys2))
    sp = pad_ext(c, shi, "up", 0.4)
    xr = db.DBox(rr1.bb.right - 1.0, ys1, rr1.bb.right - 0.2, ys2)    # RR1's riser, over its own body
    c.box("M2", xr.left, ys1, xr.right, sp.top)
    c.box("M1", sp.left, sp.bottom, sp.right, sp.top)
    c.vias("V1", db.DBox(xr.left, sp.bottom, xr.right, sp.top))
    c.stack(xr, "M2", "M4")
    c.box("M4", xr.left, ys1, xm + 0.6, ys2)
    # G1: M1's gate bars and MEN's drain join a Metal2 line above the row
    yg = max(m1.g.top, rl.g.top, rr.g.top) + 0.5
    c.box("M2", m1.g.left, m1.g.bottom, m1.g.right, yg + 0.4)
    c.vias("V1", m1.g, my=0.035)
    c.box("M2", men.b.left, men.b.bottom, men.b.right, yg + 0.4)
    gl = c.box("M2", x0 + 0.3, yg, m1.g.right, yg + 0.4)
    # RB1 laid flat above the G1 line: its left pad over the first half's drain bar (IB1), its right pad on G1
    rb1 = c.pcell("XRB1", 0, yg + 1.0, rot=90)
    bl, br = pads(rb1)
    rb1.move(rl.b.left - bl.left, 0)
    bl, br = pads(rb1)
    gp = pad_ext(c, br, "right", 0.3)
    c.box("M2", gp.right - 0.4, gl.bottom, gp.right, gp.top)
    c.vias("V1", db.DBox(gp.right - 0.4, gp.bottom, gp.right, gp.top))
    # IB1: RB1's left pad down to the first half's drain bar on Metal4 (over the G1 line), and a Metal3/Metal4
    # line from the pad over RB1 and M1's gate to the second half's drain bar, 1.2 um tall: the second half's
    # 0.4 mA drops about 0.4 mV along it (Metal3 and Metal4 88 mohm/sq), so G1, taken at the first half, sits
    # about 0.2 mV over the halves' mean
    ip = pad_ext(c, bl, "left", 0.3)
    c.stack(ip, "M1", "M4")
    for g in (rl, rr):
        c.stack(g.b, "M2", "M4")
    il = db.DBox(ip.left, ip.bottom, rr.b.right, ip.bottom + 1.2)
    c.box("M4", ip.left, rl.b.bottom, ip.left + 0.6, il.top)
    iv = db.DBox(rr.b.right - 1.0, rr.b.bottom, rr.b.right, il.top)
    for m in ("M3", "M4"):
        c.box(m, il.left, il.bottom, il.right, il.top)
        c.box(m, iv.left, iv.bottom, iv.right, iv.top)
    c.vias("V3", db.DBox(ip.right + 0.3, il.bottom, iv.left - 0.3, il.top))   # clear of the stacks' own vias
    c.vias("V3", db.DBox(iv.left, rr.b.top + 0.3, iv.right, il.bottom - 0.3))
    c.label("M4", rl.b, "ib1")
    # MHD under the SR line, its right end under RD1's VD1 pad; its VDD source bar below it over an N-tap
    # strip, one N-well around both
    ng_w, ng_h = act_size(c, "XMHD")
    yh = ys1 - 1.0 - 0.46 - ng_h                        # its gate bar's top 1 um under the SR line
    vw = db.DBox(dr.left, 0, dr.left + 2.0, 0)          # VD1's riser, 2 um wide (2.4 mA, Metal2 2 mA/um)
    xh = vw.right + 0.5 - ng_w
    mhd = mos(c, "XMHD", xh, yh, abar=1.2, bbar=2.0)
    nt = ntap(c, mhd.act.left + 0.5, mhd.act.bottom - 1.36, mhd.act.right - 0.5, mhd.act.bottom - 0.65)
    nw = mhd.shapes("NWell")[0]
    c.box("NWell", nw.left, nt.bottom - 0.42, nw.right, nw.top)
    c.label("M1", mhd.a, "vdd")
    # VD1: RD1's right pad, out to 2 um on Metal1 and Metal2, straight down on Metal2 across the rail and MHD's
    # gate bar onto its drain bar
    vp = c.box("M1", dr.left, dr.bottom, vw.right, dr.top)
    c.box("M2", vw.left, mhd.b.bottom, vw.right, dr.top)
    c.vias("V1", vp, space=0.29)                       # V1.b1: an array over 3 x 3
    # ENB: MEN's gate bar out to the left, Metal3 down past the rail and the SR line, Metal2 along to MHD's gate
    # bar, carried out at its left end
    eg = c.box("M1", men.g.left - 0.6, men.g.bottom, men.g.right, men.g.top)
    ev = db.DBox(eg.left, eg.bottom, eg.left + 0.4, eg.top + 0.14)
    c.box("M1", ev.left, ev.bottom, ev.right, ev.top)
    c.stack(ev, "M1", "M3")
    hg = gate_stack(c, mhd, "left", "M2")
    e = c.box("M3", ev.left, hg.bottom, ev.right, ev.top)
    c.stack(db.DBox(ev.left, hg.bottom, ev.right, hg.bottom + 0.4), "M2", "M3")
    c.box("M2", ev.left, hg.bottom, hg.right, hg.bottom + 0.4)
    c.label("M3", db.DBox(e.left, e.bottom, e.right, e.bottom + 0.7), "enb")
    # CB1 on top: TopMetal1 plate (G1) from a stack at the G1 line's left end; Metal5 plate (VSS) down a
    # Metal4 spine at the left edge to the rail
    cb1 = c.pcell("XCB1", x0 + 2.0, max(rb1.bb.top, gl.bottom + 1.64) + 1.5)
    tp = cb1.shapes("TM1")[0]
    gs = db.DBox(tp.left, gl.bottom, tp.left + 1.64, gl.bottom + 1.64)   # flush with the top plate
    c.stack(gs, "M2", "TM1")
    c.box("TM1", gs.left, gs.bottom, gs.right, tp.bottom + 1.0)
    p5 = c.box("M5", x0, cb1.bb.bottom, cb1.bb.left + 0.3, cb1.bb.bottom + 1.0)
    c.stack(db.DBox(x0, p5.bottom, x0 + 1.0, p5.top), "M4", "M5")
    c.box("M4", x0, vss.bottom, x0 + 1.0, p5.top)
    c.stack(db.DBox(x0, vss.bottom, x0 + 1.0, vss.top), "M1", "M4")
    return c


def act_size(cell, inst):
    """Width and height of a MOS instance's Activ, before it is placed."""
    nets, model, p = cell.devs[inst]
    pc = cell.ly.create_cell(model[8:12], "SG13_dev", {"w": p["w"], "l": p["l"], "ng": p.get("ng", "1")})
    li = cell.ly.layer(*LAYER["Activ"])
    act = max((s.dbbox() for s in pc.shapes(li).each()), key=lambda b: b.area())
    return act.width(), act.height()


def gate_stack(c, m, side, hi, w=0.7):
    """The gate bar of m carried out at one end (left or right) to a via stack from Metal1 up to hi."""
    if side == "left":
        b = db.DBox(m.act.left - 0.3 - w, m.g.bottom, m.act.left - 0.3, m.g.bottom + 0.7)
        c.box("M1", b.left, m.g.bottom, m.g.left, m.g.top)
    else:
        b = db.DBox(m.act.right + 0.3, m.g.bottom, m.act.right + 0.3 + w, m.g.bottom + 0.7)
        c.box("M1", m.g.right, m.g.bottom, b.right, m.g.top)
    c.stack(b, "M1", hi)
    return b


def risers(c, lo, bar, strips):
    """Metal2 risers from a drain bar lo (Metal2) up to a source bar (Metal1) above, one over each strip; the
    source bar is carried on under the outermost risers if they lie past its ends."""
    x1 = min(s.center().x for s in strips) - 0.145
    x2 = max(s.center().x for s in strips) + 0.145
    c.box("M1", min(x1, bar.left), bar.bottom, max(x2, bar.right), bar.top)
    for s in strips:
        x = s.center().x
        c.box("M2", x - 0.145, lo.bottom, x + 0.145, bar.top)
        c.vias("V1", db.DBox(x - 0.145, bar.bottom, x + 0.145, bar.top))


# --- lna_cs ---------------------------------------------------------------------------------------------
def draw_cs(ly):
    """CC on the left; MEN2 | M2 (6 units) | M2R (8 units) | MG3 | MEN3 on the VSS rail, M3 (6 units) over M2
    and M3R (8 units) over M2R (each cascode's source bar fed from the device under it by Metal2 risers: node X
    and its replica XR); RD2 over M3's right end; RB2 and RG3 laid flat under the rail; CB3 on the right.
    OUT is M3's drain bar (Metal2 and Metal3), taken up at its right end, past the device, to RD2's lower pad:
    no OUT metal lies over M3 or over the X risers."""
    c = Cell(ly, "lna_cs")
    cc = c.pcell("XCC", 0, 0)
    men2 = mos(c, "XMEN2", cc.bb.right + 2.0, 0)
    m2 = Group(c, "XM2", men2.right + GAP + 1.0, 0)
    n3 = len(units(c, "XM3"))
    w3 = n3 * act_size(c, units(c, "XM3")[0])[0] + (n3 - 1) * UNIT_GAP
    xrep = max(m2.right, m2.act.left + w3) + GAP + 1.0
    m2r = Group(c, "XM2R", xrep, 0)
    mg3 = mos(c, "XMG3", m2r.right + GAP + 1.2, 0)
    men3 = mos(c, "XMEN3", mg3.right + GAP + 1.0, 0)
    mg3.diode()
    # cascodes one row up: source bar (1 um, X carries I2) 1 um over the gate bars below (at 0.3 um, the
    # Metal1 sidewall of M2's gate bar to that bar was about 2 fF of G2 to X)
    y3 = max(m2.g.top, m2r.g.top) + 1.0 + 1.0 + 0.26
    m3 = Group(c, "XM3", m2.act.left, y3, abar=1.0)
    m3r = Group(c, "XM3R", m2r.act.left, y3)
    risers(c, m2.b, m3.a, m2.odd)                          # X
    risers(c, m2r.b, m3r.a, m2r.odd)                       # XR
    # IB2: M3R's drain bar out to the right, down on Metal2 to M2R's gate bar (carried out to a stack)
    ibs = gate_stack(c, m2r, "right", "M3")
    c.box("M2", m3r.b.left, m3r.b.bottom, ibs.right, m3r.b.top)
    c.box("M2", ibs.left, ibs.bottom, ibs.right, m3r.b.top)
    # VSS rail under row 1; M2, M2R sources onto it
    ybot = m2.a.bottom - 0.5
    x0 = cc.bb.right + 0.5
    vss = ptap(c, x0, ybot - RAIL, men3.right + 1.5, ybot)
    for m in (men2, m2, m2r, men3):
        c.box("M1", m.a.left, vss.top, m.a.right, m.a.bottom)
    # G2: M2's gate bar out to the left, up to Metal5 and over to CC's bottom plate; MEN2's drain joins
    g2 = gate_stack(c, m2, "left", "M5")
    c.box("M2", men2.b.left, men2.b.bottom, men2.b.right, g2.top)
    c.box("M2", men2.b.left, g2.bottom, g2.right, g2.top)
    c.box("M5", cc.bb.right - 1.0, g2.bottom, g2.right, g2.top + 0.6)
    # IN: CC's top plate, its pin at the plate's left edge (D1 arrives from lna_cg on the left)
    tp = cc.shapes("TM1")[0]
    c.label("TM1", db.DBox(tp.left, tp.center().y - 1.0, tp.left + 2.0, tp.center().y + 1.0), "in")
    # IBC: the cascodes' gate bars joined on Metal1, out on the right to Metal3
    c.box("M1", m3.g.left, m3.g.bottom, m3r.g.right, m3.g.top)
    ib = gate_stack(c, m3r, "right", "M3")
    # MG3 diode (gate and drain IBC), MEN3's drain: Metal2 across at MG3's gate bar
    gm = gate_stack(c, mg3, "right", "M3")
    c.box("M3", ib.left, ib.bottom, gm.right, ib.top)
    c.box("M3", gm.left, gm.bottom, gm.right, ib.top)
    c.box("M2", men3.b.left, men3.b.bottom, men3.b.right, gm.top)
    c.box("M2", gm.left, gm.bottom, men3.b.right, gm.top)
    c.label("M3", ib, "ibc")
    # CB3 right of the row: TopMetal1 plate from IBC, Metal5 plate down to the rail
    cb3 = c.pcell("XCB3", men3.right + 3.0, vss.bottom)
    tp = cb3.shapes("TM1")[0]
    ts = db.DBox(tp.left - 3.0, ib.top + 1.0, tp.left + 1.64, ib.top + 2.64)
    c.stack(db.DBox(ts.left, ts.bottom, ts.left + 1.64, ts.top), "M3", "TM1")
    c.box("TM1", ts.left, ts.bottom, ts.right, ts.top)
    c.box("M3", ib.left, ib.bottom, ib.right, ts.top)
    c.box("M3", ib.left, ts.bottom, ts.left + 1.64, ts.top)
    p5 = cb3.shapes("M5")[0]
    c.stack(db.DBox(p5.left, vss.bottom, p5.left + 1.2, vss.top), "M1", "M5")
    c.box("M1", vss.right - 0.5, vss.bottom, p5.left + 1.2, vss.top)
    # OUT: M3's drain bar (Metal2; a cascode's drain takes series resistance as part of its load), out to the
    # right past the last unit and up (Metal2 and Metal3) to RD2's lower pad; up to Metal5 there only.
    # PK: RD2's upper pad, up to Metal5 at its right end.
    xo = m3.act.right + 0.35
    ov = db.DBox(xo, m3.b.bottom, xo + 0.8, m3.b.top)
    rd2 = c.pcell("XRD2", 0, m3.g.top + 1.2)
    lo, hi = pads(rd2)
    rd2.move(ov.right - lo.right, 0)
    lo, hi = pads(rd2)
    lo = pad_ext(c, lo, "down", 0.5)
    c.box("M2", m3.b.left, m3.b.bottom, ov.right, m3.b.top)
    up = db.DBox(ov.left, lo.bottom, ov.right, lo.top)
    c.box("M2", ov.left, ov.bottom, ov.right, up.top)
    c.box("M3", ov.left, ov.bottom, ov.right, up.top)
    c.vias("V2", ov)
    c.stack(up, "M1", "M5")
    c.label("M5", up, "out")
    hi = pad_ext(c, hi, "up", 0.3)
    pk = db.DBox(hi.right - 1.2, hi.bottom, hi.right, hi.top)
    c.stack(pk, "M1", "M5")
    c.label("M5", pk, "pk")
    # RB2 (G2 to IB2) and RG3 (R3 to VSS) laid flat under the rail, wired up on Metal3; ENB on Metal2
    ye = vss.bottom - 0.6
    en = c.box("M2", men2.act.left - 1.2, ye - 0.4, men3.right + 0.5, ye)
    c.label("M2", db.DBox(en.left, en.bottom, en.left + 0.5, en.top), "enb")
    for m in (men2, men3):
        eg = c.box("M1", m.g.left - 0.6, m.g.bottom, m.g.right, m.g.top)
        ev = db.DBox(eg.left, eg.bottom, eg.left + 0.4, eg.top + 0.14)
        c.box("M1", ev.left, ev.bottom, ev.right, ev.top)
        c.stack(ev, "M1", "M3")
        c.box("M3", ev.left, en.bottom, ev.right, ev.top)
        c.stack(db.DBox(ev.left, en.bottom, ev.right, en.top), "M2", "M3")
    # RB2's G2 pad straight under G2's stack, so that the long run to M2R is on IB2 (a bias node), not on G2
    yr = en.bottom - 1.5
    rb2 = c.pcell("XRB2", 0, 0, rot=90)
    bl, br = pads(rb2)
    rb2.move(g2.left + 0.3 - bl.left, yr - rb2.bb.top)
    bl, br = pads(rb2)
    br = pad_ext(c, br, "right", 0.3)
    c.stack(br, "M1", "M3")
    c.box("M3", br.left, br.bottom, ibs.right, br.top)
    c.box("M3", ibs.right - 0.5, br.bottom, ibs.right, ibs.top)
    c.label("M3", ibs, "ib2")
    bl = pad_ext(c, bl, "left", 0.3)
    c.stack(bl, "M1", "M3")
    c.box("M3", g2.left, bl.bottom, g2.right, g2.top)
    rg3 = c.pcell("XRG3", 0, 0, rot=90)
    rg3.move(mg3.a.left - rg3.bb.left, yr - rg3.bb.top)
    gl, gr = pads(rg3)
    gl = pad_ext(c, gl, "left", 0.3)
    c.stack(gl, "M1", "M3")
    c.box("M3", gl.left, gl.bottom, gl.left + 0.5, mg3.a.top)
    c.stack(db.DBox(gl.left, mg3.a.bottom, gl.left + 0.5, mg3.a.top), "M1", "M3")
    gr = pad_ext(c, gr, "right", 0.3)
    c.stack(gr, "M1", "M3")
    c.box("M3", gr.right - 0.5, gr.bottom, gr.right, vss.top)
    c.stack(db.DBox(gr.right - 0.5, vss.bottom, gr.right, vss.top), "M1", "M3")
    c.box("M1", vss.right - 0.5, vss.bottom, gr.right, vss.top)        # the rail carried on under CB3
    # VDD: no device of this cell uses it (LD2 is off-core); a labelled strip over the top for the level above
    top = max(rd2.bb.top, hi.top) + 1.0
    v = c.box("M2", x0, top, cb3.bb.right, top + 0.6)
    c.label("M2", v, "vdd")
    c.label("M1", vss, "vss")
    return c


# --- lna_mirror -----------------------------------------------------------------------------------------
# The PMOS outputs and the input MPD in one row of shared-diffusion fingers, in pairs that share a drain:
# A = MP1 (IB1), B = MP2 (IB2), P = MPD (PD), C = MPC (IBC); mirror-symmetric about the centre (common
# centroid), a dummy finger at each end with gate, source and drain on VDD. The NMOS input pair likewise, in a row
# of its own: I = MNI (the IREF diode), O = MNO (PD), IOOI IOOI, a dummy at each end on VSS.


def sizes(c, members):
    """The members' common finger width (um) and length (string), and their finger pairs; fails unless every
    member has the same finger and an even finger count."""
    wf = {k: float(c.devs[v][2]["w"].rstrip("u")) / int(c.devs[v][2]["ng"]) for k, v in members.items()}
    ls = {c.devs[v][2]["l"] for v in members.values()}
    if len(set(wf.values())) != 1 or len(ls) != 1:
        raise SystemExit("mirror array: the members' finger widths or lengths differ: %s %s" % (wf, ls))
    for k, v in members.items():
        if int(c.devs[v][2]["ng"]) % 2:
            raise SystemExit("mirror array: %s has an odd finger count" % v)
    pairs = {k: int(c.devs[v][2]["ng"]) // 2 for k, v in members.items()}
    return list(wf.values())[0], ls.pop(), pairs


def finger_row(c, kind, w, l, npairs, x, y):
    """One PCell of 2 npairs + 2 fingers of width w (um) with its Activ's lower left at (x, y): a gate bar over the
    real fingers 1 .. ng-2 on top, the two end dummies' gates down to the source bar under the Activ, every odd
    strip and the two end strips (the sources) down to that bar. Returns the PCell as a Dev, its Activ, its S/D
    strips left to right, the gate bar (Metal1) and the source bar (Metal1)."""
    ng = 2 * npairs + 2
    pc = c.ly.create_cell(kind, "SG13_dev", {"w": "%gu" % (w * ng), "l": l, "ng": str(ng)})
    li = c.ly.layer(*LAYER["Activ"])
    act0 = max((sh.dbbox() for sh in pc.shapes(li).each()), key=lambda b: b.area())
    t = db.DCplxTrans(1, 0, False, snap(x - act0.left), snap(y - act0.bottom))
    c.c.insert(db.DCellInstArray(pc.cell_index(), t))
    d = Dev.__new__(Dev)
    d.cell, d.pc, d.t, d.bb = c, pc, t, pc.dbbox().transformed(t)
    act = max(d.shapes("Activ"), key=lambda b: b.area())
    strips = {}
    for b in d.shapes("M1"):
        if b.height() > act.height() * 0.9:
            strips[round(b.center().x, 3)] = b
    strips = [strips[k] for k in sorted(strips)]
    gx = sorted({round(b.center().x, 3) for b in d.shapes("GatPoly") if b.height() > act.height()})
    lg = [b for b in d.shapes("GatPoly") if b.height() > act.height()][0].width()
    # gate bar over the real fingers 1 .. ng-2; the two end dummies' gates go down to the source bar
    yb = act.top + 0.18
    c.box("GatPoly", gx[1] - lg / 2, yb, gx[-2] + lg / 2, yb + 0.30)
    for xg in gx[1:-1]:
        c.box("Cont", xg - 0.08, yb + 0.07, xg + 0.08, yb + 0.23)
    g = c.box("M1", gx[1] - lg / 2, yb + 0.02, gx[-2] + lg / 2, yb + 0.28)
    for xg in (gx[0], gx[-1]):
        c.box("GatPoly", xg - lg / 2, act.bottom - 0.48, xg + lg / 2, act.bottom - 0.18)
        c.box("Cont", xg - 0.08, act.bottom - 0.41, xg + 0.08, act.bottom - 0.25)
    vb = c.box("M1", strips[0].left, act.bottom - 1.4, strips[-1].right, act.bottom - 0.2)
    src = [0] + list(range(1, ng, 2)) + [ng]
    for k in src:
        c.box("M1", strips[k].left, act.bottom - 0.2, strips[k].right, act.bottom)
    return d, act, strips, g, vb


def drain_tracks(c, act, strips, order, seq):
    """Metal2 drain tracks across a finger row's Activ, one a device, lowest first in ORDER and spread evenly from
    0.6 um inside its bottom to 0.6 um inside its top; the first carried 1 um further out to the left. Each
    finger's drain (seq: the device of each finger, in order) gets a Metal1 pad and Via1 on its own track."""
    tracks = {}
    xl = act.left - 2.5
    for n, k in enumerate(order):
        yt = act.bottom + 0.6 + n * (act.height() - 1.2) / (len(order) - 1)
        tracks[k] = c.box("M2", xl if n == 0 else xl + 1.0, yt - 0.25, strips[-2].right, yt + 0.25)
    for i, k in enumerate(seq):
        sd = strips[2 * i + 2]
        tr = tracks[k]
        pad = c.box("M1", sd.center().x - 0.145, tr.bottom, sd.center().x + 0.145, tr.top)
        c.vias("V1", pad)
    return tracks


def pmos_array(c, members, x, y):
    """members: {letter: instance}. Draws the finger row; returns its boxes: vdd bar, gate bar, drain tracks."""
    w, l, pairs = sizes(c, members)
    seq = plan.cc_sequence(pairs)
    d, act, strips, g, vb = finger_row(c, "pmos", w, l, len(seq), x, y)
    # drain tracks on Metal2, lowest first: P (pd), C (ibc), B (ib2), A (ib1), each with a via on its drains
    tracks = drain_tracks(c, act, strips, "PCBA", seq)
    nw = d.shapes("NWell")[0]
    return {"vdd": vb, "g": g, "tracks": tracks, "act": act, "nwell": nw, "seq": seq, "bb": d.bb}


def nmos_pair(c, members, x, y):
    """members: {"I": diode instance, "O": its copy}. Draws the pair's finger row, common centroid (plan.cc_pair),
    with two Metal2 drain tracks across the Activ: O low, carried furthest out to the left, and I above it; the
    gate bar carried out at the left to a Metal1 pad under I's riser column. Returns its boxes: source bar,
    gate bar, drain tracks, the gate pad, the Activ and the outer box."""
    w, l, pairs = sizes(c, members)
    seq = plan.cc_pair(pairs["I"], pairs["O"])
    d, act, strips, g, sb = finger_row(c, "nmos", w, l, len(seq), x, y)
    tracks = drain_tracks(c, act, strips, "OI", seq)
    xl = act.left - 2.5
    gp = c.box("M1", xl + 1.0, g.bottom, g.left, g.top)
    return {"vss": sb, "g": g, "gpad": gp, "tracks": tracks, "act": act, "seq": seq, "strips": strips,
            "bb": d.bb}


def riser_g(c, m, ytop, side="left"):
    """An NMOS gate bar out at one end and up (or a PMOS one down) on Metal2 to the track at ytop."""
    if side == "left":
        e = c.box("M1", m.g.left - 0.6, m.g.bottom, m.g.right, m.g.top)
        v = db.DBox(e.left, e.bottom, e.left + 0.29, e.top)
    else:
        e = c.box("M1", m.g.left, m.g.bottom, m.g.right + 1.0, m.g.top)   # clear of the drain riser
        v = db.DBox(e.right - 0.29, e.bottom, e.right, e.top)
    c.vias("V1", v, my=0.035)
    return riser(c, v.left, v.right, v.bottom, v.top, ytop)


def riser(c, x1, x2, y1, y2, yt):
    """A Metal2 riser over x1..x2 from the box y1..y2 to the Metal3 track centred at yt (0.4 tall), with Via2."""
    c.box("M2", x1, min(y1, yt - 0.2), x2, max(y2, yt + 0.2))
    c.vias("V2", db.DBox(x1, yt - 0.2, x2, yt + 0.2))


def riser_b(c, m, yt, k=1):
    s = m.strips[k]
    return riser(c, s.center().x - 0.145, s.center().x + 0.145, m.b.bottom, m.b.top, yt)


def draw_mirror(ly):
    """NMOS row on the VSS rail (MTS MT MA2 MA1 MNEN MIN), the input pair MNI/MNO under the rail in a
    common-centroid row of its own (its sources and the rail's other side), a channel of Metal3 tracks over the
    NMOS row, and the PMOS row in one N-well over the channel: the common-centroid output array, then ML, MPEN,
    MIP. The pair's two nets (IREF and PD) rise to the channel on Metal2 left of the NMOS row."""
    c = Cell(ly, "lna_mirror")
    # NMOS row, right of the pair's two risers
    row, x = {}, 2.0
    for inst in ("XMTS", "XMT", "XMA2", "XMA1", "XMNEN", "XMIN"):
        row[inst] = mos(c, inst, x + 0.8, 0)
        x = row[inst].right + GAP
    n = row
    ytop_n = max(m.g.top for m in n.values())
    ybot = min(m.a.bottom for m in n.values()) - 0.5
    # TL: MA2 and MA1 sources joined on Metal1; MT's drain down on Metal2 onto them
    ma2, ma1, mt, mts = n["XMA2"], n["XMA1"], n["XMT"], n["XMTS"]
    c.box("M1", ma2.a.left, ma2.a.bottom, ma1.a.right, ma2.a.top)
    st = mt.strips[-1] if len(mt.strips) % 2 == 0 else mt.strips[-2]
    c.box("M2", st.center().x - 0.145, ma2.a.bottom, st.center().x + 0.145, mt.b.top)
    c.box("M2", st.center().x - 0.145, ma2.a.bottom, ma2.a.left + 0.6, ma2.a.top)
    c.vias("V1", db.DBox(ma2.a.left + 0.05, ma2.a.bottom, ma2.a.left + 0.6, ma2.a.top))
    # TS: MT's source bar (its even strips) to the EN footer MTS's drain (its middle strip), on Metal2 under
    # MT's Activ
    sm = mts.strips[1]
    c.box("M2", sm.center().x - 0.145, mt.a.bottom, sm.center().x + 0.145, mts.b.top)
    c.box("M2", sm.center().x - 0.145, mt.a.bottom, mt.a.left + 0.6, mt.a.top)
    c.vias("V1", db.DBox(mt.a.left + 0.05, mt.a.bottom, mt.a.left + 0.6, mt.a.top))
    # the input pair under the rail, its gate bar 0.6 um clear of it
    w, l, pairs = sizes(c, {"I": "XMNI", "O": "XMNO"})
    nin = nmos_pair(c, {"I": "XMNI", "O": "XMNO"}, 2.0, ybot - RAIL - 1.1 - w)
    # VSS rail, the substrate tie of both rows, over the pair's whole length: its far end within LU.b's 20 um of
    # the tie; every other NMOS source onto it, the pair's sources up to it at the pair's right end
    vss = ptap(c, -2.0, ybot - RAIL, max(x, nin["act"].right) + 1.0, ybot)
    c.label("M1", vss, "vss")
    for k, m in n.items():
        if k not in ("XMA2", "XMA1", "XMT"):
            c.box("M1", m.a.left, vss.top, m.a.right, m.a.bottom)
    se = nin["strips"][-1]
    c.box("M1", se.left, se.bottom, se.right + 0.3, vss.bottom + 0.1)
    # channel: Metal3 tracks
    names = ["pd", "iref", "vdd", "pg", "en", "enb"]    # PG, the loop's gate line, kept off PD and IREF (feedforward)
    y0 = ytop_n + 0.8
    yt = {nm: y0 + 0.9 * i for i, nm in enumerate(names)}
    # PMOS row over the channel (its N-well 1.5 um clear of the top track)
    yp = yt["enb"] + 0.2 + 1.5 + 1.4 + 0.4
    arr = pmos_array(c, {"A": "XMP1", "B": "XMP2", "P": "XMPD", "C": "XMPC"}, 0.8, yp)
    px = arr["act"].right + GAP + 0.6
    p = {}
    for inst in ("XML", "XMPEN", "XMIP"):
        p[inst] = mos(c, inst, px, yp)
        px = p[inst].right + GAP + 0.8
    xr = px
    xl = arr["tracks"]["P"].left
    tr = {nm: c.box("M3", xl, y - 0.2, xr, y + 0.2) for nm, y in yt.items()}
    for nm in ("iref", "en", "enb"):
        c.label("M3", db.DBox(xl, tr[nm].bottom, xl + 0.5, tr[nm].top), nm)
    # VDD bar under the whole PMOS row, an N-tap strip under the array, one N-well over it all
    vb = arr["vdd"]
    vdd = c.box("M1", vb.left, vb.bottom, xr - 0.5, vb.top)
    for m in p.values():
        c.box("M1", m.a.left, vb.top, m.a.right, m.a.bottom)
    nt = ntap(c, vb.left + 0.5, vb.bottom + 0.1, arr["act"].right - 0.5, arr["act"].bottom - 0.65)
    c.box("NWell", vb.left - 0.6, vb.bottom - 0.4, xr, max(arr["nwell"].top, max(m.bb.top for m in p.values())))
    c.label("M1", vdd, "vdd")
    # port tracks of the array, labelled at its left end
    for k, nm in (("A", "ib1"), ("B", "ib2"), ("C", "ibc")):
        t = arr["tracks"][k]
        c.label("M2", db.DBox(t.left, t.bottom, t.left + 0.5, t.top), nm)
    # PD: down from the array's lowest track at its left end to the channel
    t = arr["tracks"]["P"]
    riser(c, t.left, t.left + 0.4, t.bottom, t.top, yt["pd"])
    # the input pair's drains up past the rail and the NMOS row to the channel: O (PD) from the far left, I (IREF)
    # beside it, which also takes the gate bar (MNI's diode)
    to, ti = nin["tracks"]["O"], nin["tracks"]["I"]
    riser(c, to.left, to.left + 0.4, to.bottom, to.top, yt["pd"])
    riser(c, ti.left, ti.left + 0.4, ti.bottom, ti.top, yt["iref"])
    c.vias("V1", db.DBox(ti.left, nin["gpad"].bottom, ti.left + 0.4, nin["gpad"].top), my=0.035)
    # NMOS pins up into the channel
    riser_g(c, n["XMTS"], yt["en"])
    riser_g(c, n["XMT"], yt["iref"])
    riser_g(c, n["XMA2"], yt["iref"])
    riser_b(c, n["XMA2"], yt["pg"])
    riser_g(c, n["XMA1"], yt["pd"])
    riser_b(c, n["XMA1"], yt["vdd"])
    riser_b(c, n["XMNEN"], yt["iref"])
    riser_g(c, n["XMNEN"], yt["enb"])
    riser_b(c, n["XMIN"], yt["enb"])
    riser_g(c, n["XMIN"], yt["en"])
    # VDD track up to the VDD bar, right of the NMOS row
    xv = x + 0.5
    c.box("M2", xv, yt["vdd"] - 0.2, xv + 0.4, vdd.top)
    c.vias("V2", db.DBox(xv, yt["vdd"] - 0.2, xv + 0.4, yt["vdd"] + 0.2))
    c.vias("V1", db.DBox(xv, vdd.bottom, xv + 0.4, vdd.top))
    # PG: the array's gate bar over to ML's (a diode) and down on Metal2 to the channel with MPEN's drain
    ml, mpen, mip = p["XML"], p["XMPEN"], p["XMIP"]
    ml.diode()
    g = arr["g"]
    xg = ml.g.center().x
    c.box("M1", g.right - 0.3, g.bottom, xg + 0.13, g.top)
    c.box("M1", xg - 0.13, ml.g.bottom, xg + 0.13, g.top)
    riser_b(c, ml, yt["pg"])
    riser_b(c, mpen, yt["pg"])
    riser_g(c, mpen, yt["en"], side="right")
    riser_b(c, mip, yt["enb"])
    riser_g(c, mip, yt["en"], side="right")
    # CPG right of both rows, behind RPG: PG from ML's diode stub, carried up past the N-well and over to the
    # right on Metal2 to RPG's upper pad; RPG standing in the gap between the rows and CPG, its lower pad (PGC)
    # up a stack to TopMetal1 and over to CPG's top plate. CPG's Metal5 plate (VSS) on the rail, carried on under
    # it. Beside the rows, hanging below them, so that the cell's pins stay on its upper side near the RF stages.
    s1 = ml.strips[1]
    xs1, xs2 = s1.center().x - 0.145, s1.center().x + 0.145
    ytop = c.c.dbbox().top + 1.0
    c.box("M2", xs1, ml.g.bottom, xs2, ytop + 0.5)
    ps = db.DBox(xr + 0.5, ytop - 0.57, xr + 2.14, ytop + 1.07)   # the column of RPG and PGC's stack
    pl = c.box("M2", xs1, ytop, ps.right, ytop + 0.5)
    rpg = c.pcell("XRPG", 0, 0)
    hi = pads(rpg)[1]
    rpg.move(ps.center().x - hi.center().x, pl.bottom - hi.top)   # its upper pad's top at the PG line's bottom
    lo, hi = pads(rpg)
    hi = pad_ext(c, hi, "up", pl.height())
    c.vias("V1", db.DBox(hi.left, pl.bottom, hi.right, pl.top))
    gs = db.DBox(ps.left, lo.top - 1.64, ps.right, lo.top)          # PGC's stack, under the lower pad
    c.stack(gs, "M1", "TM1", space=0.29)                 # V1.b1: an array over 3 x 3
    cpg = c.pcell("XCPG", ps.right + 1.5, 0)
    cpg.move(0, ps.top + 1.5 - cpg.bb.top)                 # as placed before RPG: the cell's outline unchanged
    tp = cpg.shapes("TM1")[0]
    c.box("TM1", gs.left, gs.bottom, tp.left + 1.0, gs.top)
    x5 = cpg.shapes("M5")[0].left
    c.box("M1", vss.right - 0.5, vss.bottom, x5 + 1.2, vss.top)
    c.stack(db.DBox(x5, vss.bottom, x5 + 1.2, vss.top), "M1", "M5")
    return c


# --- lna_esd --------------------------------------------------------------------------------------------
# The RF input's bond pad and its two ESD devices. The pad is the kit's bondpad PCell as it comes (80 um octagon)
# on TopMetal2 alone (stack 'nil'): no shield and no ring under it, so its capacitance is TopMetal2's own to the
# substrate (25.4 fF in Magic's extraction of the pad alone). Right of the pad, a column of the two kit ESD
# PCells (model diodevss_2kv below, diodevdd_2kv above), each PAD comb facing the pad; a TopMetal2 strap leaves
# the middle of the pad's flat right side and runs down the column over the two PAD bars, and a stack from each
# bar (the PCell's own Metal2) up to the strap lands it there. Right of the column, two Metal3 rails (vss, then
# vdd), each device's Metal2 spine taken to its rail over the spine's whole height, each Metal1 guard ring to the
# other rail at its top and bottom. A strike's current from the pad runs on TopMetal2 and straight down the
# stacks into the devices. RFIN's only metal below TopMetal2 is the stacks over the PCells' own PAD bars (Metal2
# costs 18 aF/um^2 to the substrate, TopMetal2 3.2): Magic gives the whole cell 67.3 fF on RFIN, of which the
# pad alone is 25.4 fF and the two PCells' own combs and rings 27.9 fF.
ESD_GAP = 9.0       # the pad's TopMetal2 edge to the devices' edge: 11.2 um from the pad's Passiv opening
                    # (2.1 um inside its metal) to the devices' Activ (0.42 um inside them), Pad.d1R
ESD_ROW = 3.0       # between the two devices


def esd_pins(dev):
    """The ESD PCell's terminals: its pad comb's bar (Metal2, left), its spine (Metal2, right) and its Metal1
    guard ring (outer box and width), from its pin layers."""
    ly = dev.cell.ly
    m2 = sorted((s.dbbox().transformed(dev.t) for s in dev.pc.shapes(ly.layer(10, 2)).each()),
                key=lambda b: b.left)
    m1 = [s.dbbox().transformed(dev.t) for s in dev.pc.shapes(ly.layer(8, 2)).each()]
    ring = max((s.dbbox().transformed(dev.t) for s in dev.pc.shapes(ly.layer(8, 0)).each()), key=lambda b: b.area())
    if len(m2) != 2 or len(m1) != 1:
        raise SystemExit("%s: the esd PCell's pins are not the two Metal2 and one Metal1 expected" % dev.inst)
    return {"pad": m2[0], "spine": m2[1], "ring": ring, "ring_w": m1[0].height()}


def draw_esd(ly):
    """Bond pad on the left, diodevss_2kv (DN) and diodevdd_2kv (DP) stacked right of it, rails on the right."""
    c = Cell(ly, "lna_esd")
    want = {"diodevdd_2kv": "XDP", "diodevss_2kv": "XDN"}
    by_model = {m: k for k, (nets, m, p) in c.devs.items()}
    for model, inst in want.items():
        if by_model.get(model) != inst or c.devs[inst][0] != ["vdd", "rfin", "vss"]:
            raise SystemExit("lna_esd: expected %s as %s on vdd rfin vss, read %s" % (inst, model, c.devs))
    pad = ly.create_cell("bondpad", "SG13_dev", {"stack": "nil"})
    pb = pad.dbbox()
    c.c.insert(db.DCellInstArray(pad.cell_index(), db.DTrans(db.DVector(snap(-pb.left), snap(-pb.bottom)))))
    pb = pb.moved(db.DVector(snap(-pb.left), snap(-pb.bottom)))
    flat = pb.height() / 2 - (pb.height() / 2) * (1 - 1 / (2 ** 0.5 + 1))   # half the flat side of the octagon
    yc = pb.center().y
    # the two devices, centred on the pad's height; their own origin at their Metal1 ring's lower left
    dn = c.pcell("XDN", 0, 0)
    h = esd_pins(dn)["ring"].height()
    x_d = pb.right + ESD_GAP
    y_n = snap(yc - h - ESD_ROW / 2)
    dn.move(x_d - esd_pins(dn)["ring"].left, y_n - esd_pins(dn)["ring"].bottom)
    dp = c.pcell("XDP", 0, 0)
    dp.move(x_d - esd_pins(dp)["ring"].left, y_n + h + ESD_ROW - esd_pins(dp)["ring"].bottom)
    pn, pp = esd_pins(dn), esd_pins(dp)
    # RFIN: the strap on TopMetal2 over the PAD bars, joined to the pad along the middle of its flat side, and a
    # stack from each PAD bar up to it
    xs1, xs2 = pn["pad"].left, max(pn["pad"].right, pp["pad"].right)
    c.box("TM2", pb.right - 1.0, yc - flat + 1.0, xs1 + 1.0, yc + flat - 1.0)
    c.box("TM2", xs1, pn["pad"].bottom, xs2, pp["pad"].top)
    for p in (pn, pp):
        c.stack(db.DBox(xs1, p["pad"].bottom, xs2, p["pad"].top), "M2", "TM2")    # V2 to V4 at 0.29 already
    c.label("TM2", db.DBox(pb.center().x - 5.0, yc - 5.0, pb.center().x + 5.0, yc + 5.0), "rfin", True)
    # rails: VSS then VDD, Metal3, the pad's height
    x1 = max(pn["spine"].right, pp["spine"].right) + 1.0
    rw = 4.0
    vss = c.box("M3", x1, pb.bottom, x1 + rw, pb.top)
    vdd = c.box("M3", x1 + rw + 2.0, pb.bottom, x1 + 2 * rw + 2.0, pb.top)
    # spines: DN's (VSS) to the VSS rail, DP's (VDD) across it to the VDD rail, each over its whole height
    for p, rail in ((pn, vss), (pp, vdd)):
        s = p["spine"]
        c.box("M2", s.left, s.bottom, rail.right, s.top)
        c.vias("V2", db.DBox(rail.left, s.bottom, rail.right, s.top))    # V2's rule has 0.29 already
    # guard rings: DN's (VDD, in its N-well) and DP's (VSS, substrate) out at the ring's bottom and top, on
    # Metal1, clear of the spine's Metal2, and up to the other rail
    for p, rail in ((pn, vdd), (pp, vss)):
        r, s = p["ring"], p["spine"]
        for y1, y2 in ((r.bottom, s.bottom - 0.7), (s.top + 0.7, r.top)):
            c.box("M1", r.right - p["ring_w"], y1, rail.right, y2)
            c.stack(db.DBox(rail.left, y1, rail.right, y2), "M1", "M3", space=0.29)
    c.label("M3", db.DBox(vss.left, vss.bottom, vss.right, vss.bottom + 4.0), "vss", True)
    c.label("M3", db.DBox(vdd.left, vdd.bottom, vdd.right, vdd.bottom + 4.0), "vdd", True)
    return c


# --- placement of the three cells and the inter-block wire loads -------------------------------------------
# net: (metal, width um, pins as (cell, label)); the first pin is the trunk's start. Off-core ends: the core's
# edge ("edge", side) for RFIN (pad and Ls1), OUT (next stage) and PK (LD2); ("bias", "iref") for lna_bias,
# which is not drawn and is taken as abutting the mirror's left side.
ROUTES = {
    "rfin": ("M5", 2.0, [("lna_cg", "rfin"), ("edge", "left")]),
    "d1": ("M5", 2.0, [("lna_cg", "d1"), ("lna_cs", "in")]),
    "out": ("M5", 2.0, [("lna_cs", "out"), ("edge", "right")]),
    "pk": ("M5", 2.0, [("lna_cs", "pk"), ("edge", "top")]),
    "iref": ("M3", 0.4, [("lna_mirror", "iref"), ("bias", "iref")]),
    "ib1": ("M3", 0.4, [("lna_mirror", "ib1"), ("lna_cg", "ib1")]),
    "ib2": ("M3", 0.4, [("lna_mirror", "ib2"), ("lna_cs", "ib2")]),
    "ibc": ("M3", 0.4, [("lna_mirror", "ibc"), ("lna_cs", "ibc")]),
    "enb": ("M3", 0.4, [("lna_mirror", "enb"), ("lna_cg", "enb"), ("lna_cs", "enb")]),
    "vdd": ("M4", 2.0, [("lna_mirror", "vdd"), ("lna_cg", "vdd"), ("lna_cs", "vdd")]),
    "vss": ("M4", 2.0, [("lna_mirror", "vss"), ("lna_cg", "vss"), ("lna_cs", "vss")]),
}


def draw_place(ly):
    """lna_cg and lna_cs side by side (D1 between them), lna_mirror under them; each inter-block net drawn as
    an L of two straight segments from its trunk's start to each other pin. Returns the cell and the table."""
    top = ly.create_cell("lna_core_place")
    cells, pins = {}, {}
    for n in ("lna_cg", "lna_cs", "lna_mirror"):
        tmp = db.Layout()
        tmp.read(os.path.join(OUT, n + ".gds"))
        src = tmp.cell(n)
        c = ly.create_cell(n)
        c.copy_tree(src)
        cells[n] = c
        pins[n] = {}
        for m in METALS:
            li = ly.layer(LAYER[m][0], 2)
            for sh in c.shapes(li).each():
                if sh.is_text():
                    pins[n][sh.text_string] = db.DPoint(0, 0) + sh.dtext.trans.disp
    bb = {n: c.dbbox() for n, c in cells.items()}
    at = {"lna_cg": db.DVector(-bb["lna_cg"].left, -bb["lna_cg"].bottom)}
    at["lna_cs"] = db.DVector(bb["lna_cg"].width() + 4.0 - bb["lna_cs"].left, -bb["lna_cs"].bottom)
    at["lna_mirror"] = db.DVector(-bb["lna_mirror"].left, -6.0 - bb["lna_mirror"].top)
    for n, c in cells.items():
        top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(at[n])))
    core = top.dbbox()
    edge = {"left": lambda p: db.DPoint(core.left, p.y), "right": lambda p: db.DPoint(core.right, p.y),
            "top": lambda p: db.DPoint(p.x, core.top)}

    def where(cell, name, start=None):
        if cell == "edge":
            return edge[name](start)
        if cell == "bias":
            p = pins["lna_mirror"]["iref"] + at["lna_mirror"]
            return db.DPoint(core.left - 10.0, p.y)
        return pins[cell][name] + at[cell]

    table = []
    for net, (metal, w, ends) in ROUTES.items():
        p0 = where(*ends[0])
        pts = [p0] + [where(*e, start=p0) for e in ends[1:]]
        li = ly.layer(*LAYER[metal])
        for p1 in pts[1:]:
            corner = db.DPoint(p1.x, p0.y)
            for a, b in ((p0, corner), (corner, p1)):
                if a.distance(b) > 0:
                    top.shapes(li).insert(db.DPath([a, b], w))
        length = plan.trunk_length([(p.x, p.y) for p in pts])
        c_um = plan.cap_per_um(metal, w)
        table.append((net, metal, w, length, c_um, length * c_um))
    return top, table


def write_cell(name, draw_fn):
    """Draw one top cell with draw_fn(layout) into OUT/NAME.gds and print its size; returns draw_fn's result."""
    os.makedirs(OUT, exist_ok=True)
    ly = db.Layout()
    ly.dbu = 0.001
    got = draw_fn(ly)
    ly.write(os.path.join(OUT, name + ".gds"))
    b = (got[0] if isinstance(got, tuple) else got).c.dbbox()
    print("%s: %.2f x %.2f um" % (name, b.width(), b.height()), end="")
    return got


def main(argv):
    os.makedirs(OUT, exist_ok=True)
    draw = {"lna_cg": draw_cg, "lna_cs": draw_cs, "lna_mirror": draw_mirror, "lna_esd": draw_esd}
    for name in argv or list(draw):
        ly = db.Layout()
        ly.dbu = 0.001
        c = draw[name](ly)
        ly.write(os.path.join(OUT, name + ".gds"))
        b = c.c.dbbox()
        print("%s: %.2f x %.2f um" % (name, b.width(), b.height()))
    if not argv:
        ly = db.Layout()
        ly.dbu = 0.001
        top, table = draw_place(ly)
        ly.write(os.path.join(OUT, "lna_core_place.gds"))
        b = top.dbbox()
        print("lna_core_place: %.2f x %.2f um; inter-block routes (L-shaped, pin to pin):" % (b.width(), b.height()))
        print("  net    metal  w_um  length_um  fF_per_um  C_fF")
        for net, metal, w, length, c_um, cap in table:
            print("  %-6s %-5s %5.1f %10.1f %10.4f %6.1f" % (net, metal, w, length, c_um, cap))


if __name__ == "__main__":
    main(sys.argv[1:])
