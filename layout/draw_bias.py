"""Draws the bias core lna_bias from IHP SG13G2's PCells (library SG13_dev), with the helpers of layout/draw.py.

Run as `$PYTHON_EXE layout/draw_bias.py` from the project's root (`make layout` does); writes build/gds/lna_bias.gds.
Every device's w, l and ng (rppd and cap_cmim: w, l) is read from ip/lna_bias.spice when the script runs.

Arrangement, bottom to top:
- The NMOS row on one VSS rail (a p-tap strip on a 1.4 um Metal1 and Metal2 bar, about 2.5 ohm along the core).
  At its left the beta multiplier's core: MN1's 16 units (one PCell each, 10.46 um / 0.17 um) and MN2's 16
  instances (4 fingers each) in one row, common centroid (plan.cc_pair: ABBA groups, the right half the mirror
  image of the left), one dummy unit at each end with its gate, drain and source on VSS. MN1's drains (NB) on a
  Metal2 track across the upper half of the row, MN2's (ND) on one across the lower half; MN1's sources strapped
  to the rail, MN2's (NS) on a Metal2 and Metal3 line over the source bars to RS (about 3 ohm, 0.6 % of RS in
  series with it). Then RS between two dummies of its own size (both ends on VSS), RS's VSS end returned over the
  core to its middle and down to the rail there (Kelvin: the rail's IR drop under MN1's 0.8 to 1 mA then cancels
  in VGS1 - VGS2 = I2 RS to first order, as the units sit symmetric about that point), and the small devices:
  MTS, MT, MA2, MA1 (the equalizer pair side by side, its tail joined on Metal1), MNEN, MNED, MIN, the start-up
  devices MS3, MS1, MS4, then MCO, MC1 (MCO's gate on MC1's: the 1:1 copy of IC side by side) and MC2.
- A channel of Metal3 tracks, one for each net that joins the rows; NMOS pins rise into it on Metal2, the PMOS
  row's fall into it, each PMOS device placed where its risers clear the NMOS row's.
- Two PMOS rows in one N-well: MP1 (32 finger pairs), MP2 (8) and MP3 (4) as 2-finger PCells, 22 in each row,
  common centroid in each row (plan.cc_sequence: MP1 and MP2 interleaved outside, MP3 in the middle) and the two
  rows alike, so that each device's centroid is the array's; a dummy pair at each row end, all terminals on VDD.
  MP3's fingers are 7.3 um to MP1's and MP2's 6 um, so every pair is a PCell of its own, their Activ tops in
  line (one gate bar, PB, over the row). Drains on Metal2 tracks across each row (NB, ND, IREF), taken down to
  the channel on Metal4 at the rows' left; each row's VDD bar an N-tap on 1.4 um of Metal1 and Metal2. Beside the
  first row: ML (the equalizer's diode load, its gate up to the row's PB bar; it sets only the equalizer's split,
  not a current ratio, so it is not in the array), MPEN, MIP, MS2 and MCS. RC (the rppd RCP and the rhigh RCH
  in series) stands right of both rows, from MC2 (C2) up to MCS (RCT). RPB over the second row's left end, on
  PB's column.
- CPB: six 70 um MIM tiles in two rows of three over it all, one Metal5 plate (VDD) under all six, TopMetal1
  plates (PBC) joined and fed from RPB.
Ports: en, iref (Metal3, the channel's left end), vdd (Metal1, the first PMOS row's N-tap), vss (Metal1, the rail).

Parasitics (Magic's extraction of this cell as signoff/lna.toml simulates it, `signoff sim signoff/lna.toml ac`
at tt, capacitance only): PB 265 fF, NB 200 fF, ND 176 fF (the equalizer loop's second pole; lg_bias at ss_cold:
88.9 degrees of phase margin against 93.3 on the schematic), NS 122 fF, IREF 74 fF.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402  (puts the kit's PCell library on the path)
import plan  # noqa: E402
from draw import GAP, RAIL, UNIT_GAP, Cell, db, mos, pads, pad_ext, ptap, ntap, riser_b, riser_g, snap  # noqa: E402

RAIL_BOTTOM = -2.7   # the VSS rail: Metal1 and Metal2 from here to the p-tap's top (-1.3), about 2.5 ohm along
                     # the core (Metal1 0.11, Metal2 0.088 ohm/sq, the kit's Magic extraction rules)
TRACK_NB = 1.0      # MN1's drains and the channel's NB track: MP1's 0.8 to 1.0 mA (Metal2, Metal3 about 1 mA/um)
CH = ["vss", "nd", "nb", "en", "enbl", "su", "iref", "vdd", "pb"]   # channel tracks, bottom first: PB (the loop's
                                                                    # gate line) away from ND, its second pole
CH_H = {"nb": TRACK_NB}     # track heights other than 0.4 um
CH_GAP = 0.5                # between tracks


def fake(c, name, like, **p):
    """A drawing-only entry in c.devs: the PCell parameters of instance LIKE with P changed (a finger pair of a
    multi-finger device, or a dummy); the schematic is untouched."""
    nets, model, q = c.devs[like]
    c.devs[name] = (nets, model, dict(q, **p))
    return name


def dummy(c, like, x, y, rail, top=False):
    """A dummy of instance LIKE's PCell with its Activ's lower left at (x, y) (top: its upper left at (x, y)):
    every S/D strip, and every gate through a poly stub and contact under the Activ, joined on Metal1 down to
    the bar whose top is at y = rail (VSS or VDD). LVS drops it: all its terminals on one net."""
    nets, model, p = c.devs[like]
    pc = c.ly.create_cell(model[8:12], "SG13_dev", {"w": p["w"], "l": p["l"], "ng": p.get("ng", "1")})
    li = c.ly.layer(*draw.LAYER["Activ"])
    act0 = max((s.dbbox() for s in pc.shapes(li).each()), key=lambda b: b.area())
    y0 = y - act0.height() if top else y
    t = db.DCplxTrans(1, 0, False, snap(x - act0.left), snap(y0 - act0.bottom))
    c.c.insert(db.DCellInstArray(pc.cell_index(), t))
    d = draw.Dev.__new__(draw.Dev)
    d.cell, d.pc, d.t, d.bb = c, pc, t, pc.dbbox().transformed(t)
    act = max(d.shapes("Activ"), key=lambda b: b.area())
    strips = sorted((b for b in d.shapes("M1") if b.height() > act.height() * 0.9), key=lambda b: b.left)
    gates = [b for b in d.shapes("GatPoly") if b.height() > act.height()]
    for g in gates:
        h = max(g.width() / 2, 0.15)
        xg = g.center().x
        c.box("GatPoly", xg - h, act.bottom - 0.48, xg + h, act.bottom - 0.18)
        c.box("Cont", xg - 0.08, act.bottom - 0.41, xg + 0.08, act.bottom - 0.25)
    c.box("M1", strips[0].left, rail, strips[-1].right, act.bottom)
    d.act = act
    return d


def drop(c, x1, x2, y, track):
    """A Metal2 riser over x1..x2 from y to the channel track (a Metal3 box), Via2 over the track's height."""
    c.box("M2", x1, min(y, track.bottom), x2, max(y, track.top))
    c.vias("V2", db.DBox(x1, track.bottom, x2, track.top))


def column(c, x1, x2, boxes, track):
    """A Metal4 column over x1..x2 from Metal2 boxes (stacked up to Metal4 where they cross it) down to the
    channel track (a Metal3 box, Via3 over its height)."""
    ys = [b.bottom for b in boxes] + [b.top for b in boxes] + [track.bottom, track.top]
    c.box("M4", x1, min(ys), x2, max(ys))
    for b in boxes:
        c.stack(db.DBox(x1, b.bottom, x2, b.top), "M2", "M4")
    c.vias("V3", db.DBox(x1, track.bottom, x2, track.top))


def strap_down(c, m, y):
    """A MOS's source bar (its a bar) carried down on Metal1 to y (a rail's top)."""
    c.box("M1", m.a.left, y, m.a.right, m.a.bottom)


def a_to_b(c, b_dev, a_dev):
    """A Metal2 link from b_dev's drain (its first odd strip) down to a_dev's source bar (a_dev's source is
    b_dev's drain: TS, TL, SX, C1): the bar carried 0.7 um out towards b_dev on Metal1, Via1 there, so that the
    link covers none of a_dev's own strips."""
    s = b_dev.strips[1]
    x1, x2 = s.center().x - 0.145, s.center().x + 0.145
    a = a_dev.a
    c.box("M2", x1, a.bottom, x2, b_dev.b.top)
    if a.left > x2:                                  # a_dev right of b_dev
        e = c.box("M1", a.left - 0.7, a.bottom, a.right, a.top)
        c.box("M2", x1, a.bottom, e.left + 0.65, a.top)
        c.vias("V1", db.DBox(e.left + 0.05, a.bottom, e.left + 0.65, a.top))
    else:
        e = c.box("M1", a.left, a.bottom, a.right + 0.7, a.top)
        c.box("M2", e.right - 0.65, a.bottom, x2, a.top)
        c.vias("V1", db.DBox(e.right - 0.65, a.bottom, e.right - 0.05, a.top))


# --- the beta multiplier's NMOS core ------------------------------------------------------------------------------
Y_ND = 3.0      # MN2's drain track over its Activ, from the Activ's bottom
Y_NB = 7.0      # MN1's
NS_BOTTOM = -1.05   # the NS line's bottom: 0.25 over the rail's Metal2


def core_row(c, x):
    """MN1's units (A) and MN2's instances (B) in one common-centroid row between two dummies, Activ bottoms at
    y = 0. Returns the units, the two drain tracks, the joined gate bar, the source (NS) line and the dummies."""
    a_names, b_names = draw.units(c, "XMN1"), draw.units(c, "XMN2")
    seq = plan.cc_pair(len(a_names), len(b_names), "A", "B")
    ia, ib = iter(a_names), iter(b_names)
    dl = dummy(c, fake(c, "XMN1:dummy", a_names[0]), x, 0, -1.4)     # into the rail (top at -1.3)
    x = dl.act.right + UNIT_GAP
    units = []
    for k in seq:
        name = next(ia) if k == "A" else next(ib)
        m = mos(c, name, x, 0, abar=0.6, bvia=Y_NB if k == "A" else Y_ND, bbar=TRACK_NB if k == "A" else 0.6)
        m.kind = k
        units.append(m)
        x = m.act.right + UNIT_GAP
    dr = dummy(c, "XMN1:dummy", x, 0, -1.4)
    first, last = units[0], units[-1]
    g = c.box("M1", first.g.left, first.g.bottom, last.g.right, first.g.top)
    nb = c.box("M2", dl.act.left - 2.0, Y_NB - TRACK_NB / 2, last.act.right, Y_NB + TRACK_NB / 2)
    nd = c.box("M2", first.act.left, Y_ND - 0.3, dr.act.right + 1.6, Y_ND + 0.3)
    bs = [m for m in units if m.kind == "B"]
    # NS: Metal2 and Metal3 over the source bars, 0.84 um tall (about 3 ohm from the array's middle to RS, 0.6 %
    # of RS in series with it)
    ns = db.DBox(bs[0].a.left, NS_BOTTOM, dr.act.right + 1.0, bs[0].a.top)
    c.box("M2", ns.left, ns.bottom, ns.right, ns.top)
    c.box("M3", ns.left, ns.bottom, ns.right, ns.top)
    c.vias("V2", db.DBox(ns.left, ns.bottom, ns.right, ns.top))
    for m in bs:
        c.vias("V1", m.a)
    return {"units": units, "nb": nb, "nd": nd, "g": g, "ns": ns, "dl": dl, "dr": dr}


def rs_trio(c, x, ns, vss_top, xc):
    """RS between two dummies of its size, standing, lower pads on the NS line's level: RS's lower pad (NS) on the
    line, the dummies' lower pads strapped to the rail; the three upper pads joined (VSS) and returned on Metal3
    over the core to its middle (xc), down a Metal4 column to the rail there: MN1's sources, spread along the
    rail either side of xc, then see RS's return at their centroid, so that a gradient of the rail's IR drop
    (MN1's 0.8 to 1 mA) cancels in VGS1 - VGS2 = I2 RS. Returns the trio's right edge and top."""
    names = [fake(c, "XRS:dl", "XRS"), "XRS", fake(c, "XRS:dr", "XRS")]
    devs = []
    for name in names:
        r = c.pcell(name, 0, 0)
        lo, hi = pads(r)
        r.move(x - r.bb.left, ns.top - 0.3 - lo.center().y)    # its p+ implant 0.38 clear of the rail's
        devs.append(r)
        x = r.bb.right + 1.0
    ups = []
    for name, r in zip(names, devs):
        lo, hi = pads(r)
        if name == "XRS":
            pad_ext(c, lo, "down", lo.bottom - ns.bottom)
            c.box("M2", ns.left, ns.bottom, lo.right, ns.top)
            c.vias("V1", db.DBox(lo.left, ns.bottom, lo.right, min(lo.top, ns.top)))
        else:
            c.box("M1", lo.left, vss_top - 0.1, lo.right, lo.top)
        ups.append(pad_ext(c, hi, "up", 0.4))
    top = c.box("M1", ups[0].left, ups[0].bottom, ups[-1].right, ups[0].top)
    c.stack(db.DBox(ups[1].left, top.bottom, ups[1].right, top.top), "M1", "M3")
    c.box("M3", xc - 0.6, top.bottom, ups[1].right, top.top)
    col = db.DBox(xc - 0.6, RAIL_BOTTOM + 0.02, xc + 0.6, top.top)
    c.box("M4", col.left, col.bottom, col.right, col.top)
    c.vias("V3", db.DBox(col.left, top.bottom, col.right, top.top))
    c.stack(db.DBox(col.left, col.bottom, col.right, vss_top - 0.02), "M2", "M4")   # the rail's own Via1
    return ups[-1].right, max(r.bb.top for r in devs)


# --- the PMOS array -----------------------------------------------------------------------------------------------
PAIRS = {"A": "XMP1", "B": "XMP2", "P": "XMP3"}
NETS = {"A": "nb", "B": "nd", "P": "iref"}
P_Y = {"A": -1.3, "B": -2.9, "P": -4.4}      # each drain track's centre, from the row's Activ top
P_H = {"A": 0.8, "B": 0.6, "P": 0.5}


def pmos_rows(c, x, y0, rows=2):
    """The PMOS array: ROWS rows of 2-finger PCells, Activ tops in line, each row the common-centroid sequence of
    plan.cc_sequence over that row's share of pairs, a dummy pair at each end; y0: the first row's N-tap bottom.
    Returns, for each row, its pairs, drain tracks, gate bar, N-tap's span (y), Activ top and dummies."""
    pairs = {}
    for k, inst in PAIRS.items():
        nets, model, p = c.devs[inst]
        ng = int(p["ng"])
        if ng % (2 * rows):
            raise SystemExit("lna_bias: %s's %d fingers do not split into %d rows of pairs" % (inst, ng, rows))
        fake(c, inst + ":pair", inst, w="%gu" % round(2 * float(p["w"].rstrip("u")) / ng, 4), ng="2")
        pairs[k] = ng // 2 // rows
    if len({c.devs[v][2]["l"] for v in PAIRS.values()}) != 1:
        raise SystemExit("lna_bias: MP1, MP2 and MP3 differ in length")
    seq = plan.cc_sequence(dict(pairs, C=0))
    hmax = max(draw.act_size(c, v + ":pair")[1] for v in PAIRS.values())
    out = []
    for r in range(rows):
        vb = (y0 + 0.1, y0 + 0.8)                      # N-tap strip, 0.65 under the tallest pair's Activ
        ytop = vb[1] + 0.65 + hmax
        dl = dummy(c, PAIRS["A"] + ":pair", x, ytop, vb[1] - 0.1, top=True)
        xx = dl.act.right + UNIT_GAP
        ms = []
        for k in seq:
            h = draw.act_size(c, PAIRS[k] + ":pair")[1]
            m = mos(c, PAIRS[k] + ":pair", xx, ytop - h, abar=0.4, bvia=ytop + P_Y[k], bbar=P_H[k])
            m.kind = k
            strap_down(c, m, vb[1] - 0.1)
            ms.append(m)
            xx = m.act.right + UNIT_GAP
        dr = dummy(c, PAIRS["A"] + ":pair", xx, ytop, vb[1] - 0.1, top=True)
        g = c.box("M1", ms[0].g.left, ms[0].g.bottom, ms[-1].g.right, ms[0].g.top)
        tr = {}
        for k in PAIRS:
            yc = ytop + P_Y[k]
            tr[k] = c.box("M2", x - 4.0, yc - P_H[k] / 2, ms[-1].act.right, yc + P_H[k] / 2)
        out.append({"seq": seq, "units": ms, "g": g, "tracks": tr, "vb": vb, "top": ytop, "dl": dl, "dr": dr,
                    "x0": x - 1.5, "right": dr.act.right})
        y0 = g.top + 1.2 + 0.7                        # the next row's VDD bar 0.6 clear of this gate bar
    return out


# The channel's pins: (instance, its gate's track, its drain's track), and for the PMOS row the side of its gate riser
N_PINS = (("XMTS", "en", None), ("XMT", "nb", None), ("XMA2", "nb", "pb"), ("XMA1", "nd", "vdd"),
          ("XMNEN", "enbl", "nb"), ("XMNED", "enbl", "nd"), ("XMIN", "en", "enbl"),
          ("XMS3", "nd", "su"), ("XMS1", "su", "pb"), ("XMS4", "en", None), ("XMCO", None, "iref"))
P_PINS = (("XML", None, None, None), ("XMPEN", "en", "pb", "right"), ("XMIP", "en", "enbl", "right"),
          ("XMS2", "vss", "su", "right"), ("XMCS", "enbl", None, "left"))


def riser_spans(m, gnet, dnet, side="left"):
    """The x spans of the Metal2 risers that riser_g and riser_b draw for MOS m."""
    out = []
    if gnet:
        out.append((m.g.left - 0.6, m.g.left - 0.31) if side == "left" else (m.g.right + 0.71, m.g.right + 1.0))
    if dnet:
        x = m.strips[1].center().x
        out.append((x - 0.145, x + 0.145))
    return out


def draw_alone(inst):
    """Instance INST drawn alone at the origin in a scratch layout (for its risers' offsets)."""
    ly = db.Layout()
    ly.dbu = 0.001
    return mos(Cell(ly, "lna_bias"), inst, 0, 0)


def draw_bias(ly):
    """The cell; see the module's docstring for the arrangement."""
    c = Cell(ly, "lna_bias")
    vss_top = -1.3                                      # the rail's top; every Activ bottom of the row at 0
    vss_m1 = vss_top - 0.1                              # where straps end: inside the rail's Metal1
    # --- NMOS row ---------------------------------------------------------------------------------------------
    core = core_row(c, 4.0)
    u = core["units"]
    xc = snap((u[0].act.left + u[-1].act.right) / 2)
    xr, rs_top = rs_trio(c, core["dr"].act.right + 3.0, core["ns"], vss_top, xc)
    x = xr + GAP
    n = {}
    for inst in ("XMTS", "XMT", "XMA2", "XMA1", "XMNEN", "XMNED", "XMIN", "XMS3", "XMS1", "XMS4",
                 "XMCO", "XMC1", "XMC2"):
        kw = {"bvia": -0.05, "bbar": 0.5} if inst == "XMIN" else {}    # 0.3 um wide: drain pad clear of the gate bar
        n[inst] = mos(c, inst, x + 0.8, 0, **kw)
        x = n[inst].right + GAP
    x_nend = x
    ptap(c, -1.0, vss_top - RAIL, x_nend, vss_top)
    vss = c.box("M1", -1.0 + 0.02, RAIL_BOTTOM + 0.02, x_nend - 0.02, vss_top - 0.02)
    c.box("M2", vss.left, vss.bottom, vss.right, vss.top)
    c.vias("V1", vss, space=0.29)
    c.label("M1", vss, "vss")
    for m in core["units"]:
        if m.kind == "A":
            strap_down(c, m, vss_m1)                    # MN1's sources
    for k in ("XMTS", "XMNEN", "XMNED", "XMIN", "XMS3", "XMS4", "XMCO", "XMC1"):
        strap_down(c, n[k], vss_m1)
    # TL: MA2 and MA1 sources joined, MT's drain onto them; TS: MTS's drain onto MT's source bar
    ma2, ma1, mt, mts = n["XMA2"], n["XMA1"], n["XMT"], n["XMTS"]
    c.box("M1", ma2.a.left, ma2.a.bottom, ma1.a.right, ma2.a.top)
    a_to_b(c, mt, ma2)
    a_to_b(c, mts, mt)
    # SX: MS4's drain onto MS1's source bar
    a_to_b(c, n["XMS4"], n["XMS1"])
    # C1: MC1 (a diode) onto MC2's source bar; MCO's gate on MC1's; MC2 a diode (C2)
    mco, mc1, mc2 = n["XMCO"], n["XMC1"], n["XMC2"]
    mc1.diode()
    mc2.diode()
    a_to_b(c, mc1, mc2)
    c.box("M1", mco.g.left, mco.g.bottom, mc1.g.right, mco.g.top)

    # --- channel (heights now, lengths once both rows are placed) --------------------------------------------------
    ytop_n = max(max(m.g.top for m in n.values()), core["g"].top, rs_top)
    y = ytop_n + 1.0
    ty = {}
    for nm in CH:
        h = CH_H.get(nm, 0.4)
        ty[nm] = (y, y + h)
        y += h + CH_GAP
    ch_top = y

    # --- PMOS rows and the devices beside the first ---------------------------------------------------------------
    rows = pmos_rows(c, 5.0, ch_top + 2.2)
    r1, r2 = rows
    ybot = r1["top"] - max(u.act.height() for u in r1["units"])
    # each of them placed where its risers down into the channel clear the NMOS row's risers up into it
    taken = [iv for k, gnet, dnet in N_PINS for iv in riser_spans(n[k], gnet, dnet)]
    px = r1["right"] + GAP + 0.8
    p = {}
    for inst, gnet, dnet, side in P_PINS:
        spans = riser_spans(draw_alone(inst), gnet, dnet, side)
        while any(x1 + px < t2 + 0.4 and t1 < x2 + px + 0.4 for x1, x2 in spans for t1, t2 in taken):
            px = snap(px + 0.1)
        p[inst] = mos(c, inst, px, ybot)
        px = p[inst].right + GAP + 0.8
    xend1 = px
    vbars = []
    for r, xe in ((r1, xend1 - 0.5), (r2, r2["right"] + 0.6)):
        ntap(c, r["x0"], r["vb"][0], xe, r["vb"][1])
        vb = c.box("M1", r["x0"] + 0.02, r["vb"][1] - 1.4, xe - 0.02, r["vb"][1] - 0.02)
        vbars.append(vb)
        s2 = db.DBox(vb.left, vb.bottom, r["right"] + 0.6, vb.top)    # Metal2 under the array only: the
        c.box("M2", s2.left, s2.bottom, s2.right, s2.top)            # extras' risers cross the rest
        c.vias("V1", s2, space=0.29)
    for m in p.values():
        strap_down(c, m, vbars[0].top - 0.08)
    c.label("M1", vbars[0], "vdd")
    c.box("NWell", r1["x0"] - 0.6, vbars[0].bottom - 0.4, xend1, r2["top"] + 0.9)
    # the two rows' N-taps joined on Metal2 right of the second row
    xj = r2["right"] + 0.3
    c.box("M2", xj - 0.5, vbars[0].bottom, xj, vbars[1].top)

    # RC, the rppd RCP and the rhigh RCH in series, standing right of both rows: RCP's lower pad (C2) level with
    # MC2's drain pad, its upper one (RCM) joined on Metal1 to RCH's upper pad beside it; RCH's lower pad (RCT) up
    # a Metal2 column right of RCH and over the top of both to MCS's drain
    rc = c.pcell("XRCP", 0, 0)
    lo, hi = pads(rc)
    rc.move(max(x_nend, xend1) + 2.0 - rc.bb.left, mc2.b.center().y - lo.center().y)
    lo, hi = pads(rc)
    e = pad_ext(c, lo, "left", 0.6)
    c.box("M2", mc2.b.left, mc2.b.bottom, e.left + 0.5, mc2.b.top)
    c.box("M2", e.left, min(mc2.b.bottom, e.bottom), e.left + 0.5, max(mc2.b.top, e.top))
    c.vias("V1", db.DBox(e.left, e.bottom, e.left + 0.5, e.top))
    rh = c.pcell("XRCH", 0, 0)
    hlo, hhi = pads(rh)
    rh.move(rc.bb.right + 1.0 - rh.bb.left, hi.top - hhi.top)
    hlo, hhi = pads(rh)
    c.box("M1", hi.left, min(hi.bottom, hhi.bottom), hhi.right, max(hi.top, hhi.top))
    mcs = p["XMCS"]
    e = pad_ext(c, hlo, "down", 0.6)
    v = db.DBox(e.left, e.bottom, e.right, e.bottom + 0.5)
    c.vias("V1", v)
    xcol = snap(rh.bb.right + 0.6)
    ytop = max(hhi.top, hi.top, mcs.b.top) + 0.8        # over RCP's and RCH's upper pads, clear of their Metal1
    c.box("M2", v.left, v.bottom, xcol + 0.5, v.top)
    c.box("M2", xcol, v.bottom, xcol + 0.5, ytop)
    s = mcs.strips[1]
    c.box("M2", s.center().x - 0.145, ytop - 0.5, xcol + 0.5, ytop)
    c.box("M2", s.center().x - 0.145, mcs.b.bottom, s.center().x + 0.145, ytop)

    # --- channel tracks -----------------------------------------------------------------------------------------
    xl, xr_ch = -1.0, rc.bb.left - 1.0
    tr = {nm: c.box("M3", xl, y1, xr_ch, y2) for nm, (y1, y2) in ty.items()}
    for nm in ("iref", "en"):
        c.label("M3", db.DBox(xl, tr[nm].bottom, xl + 0.5, tr[nm].top), nm)
    # VSS: the rail up to its track at the far left
    drop(c, -0.8, -0.4, vss.bottom, tr["vss"])
    # core: NB (its gate bar and MN1's drain track) up at the left end, ND at the right end
    nb = core["nb"]
    c.box("M1", nb.left, core["g"].bottom, core["g"].right, core["g"].top)
    c.vias("V1", db.DBox(nb.left, core["g"].bottom, nb.left + TRACK_NB, core["g"].top), my=0.035)
    drop(c, nb.left, nb.left + TRACK_NB, nb.bottom, tr["nb"])
    drop(c, core["nd"].right - 0.6, core["nd"].right, core["nd"].bottom, tr["nd"])
    # NMOS pins up into the channel
    for k, gnet, dnet in N_PINS:
        if gnet:
            riser_g(c, n[k], tr[gnet].center().y)
        if dnet:
            riser_b(c, n[k], tr[dnet].center().y)
    # VDD: the channel's track up to the first row's N-tap, left of the array
    vx = r1["dl"].act.left - 0.9
    drop(c, vx, vx + 0.4, vbars[0].top, tr["vdd"])
    # the rows' drains: out at the left, down on Metal4 columns to the channel
    for k, (x1, x2) in {"A": (1.1, 1.9), "B": (2.3, 2.9), "P": (3.3, 3.9)}.items():
        column(c, x1, x2, [r["tracks"][k] for r in rows], tr[NETS[k]])
    # PB: both rows' gate bars out at the left to a Metal2 column, down to the channel's PB track
    px1, px2 = -0.6, 0.0
    for r in rows:
        c.box("M1", px1, r["g"].bottom, r["g"].right, r["g"].top)
        c.vias("V1", db.DBox(px1, r["g"].bottom, px2, r["g"].top), my=0.035)
    drop(c, px1, px2, r2["g"].top, tr["pb"])
    # ML, a diode, its gate bar up to the first row's
    ml, mpen, mip, ms2 = p["XML"], p["XMPEN"], p["XMIP"], p["XMS2"]
    ml.diode()
    g = r1["g"]
    xg = ml.g.center().x
    c.box("M1", g.right - 0.3, g.bottom, xg + 0.13, g.top)
    c.box("M1", xg - 0.13, ml.g.bottom, xg + 0.13, g.top)
    # the rest of the row down into the channel
    for inst, gnet, dnet, side in P_PINS:
        if gnet:
            riser_g(c, p[inst], tr[gnet].center().y, side=side)
        if dnet:
            riser_b(c, p[inst], tr[dnet].center().y)

    # --- RPB and CPB ------------------------------------------------------------------------------------------------
    # RPB standing over the PB column: its lower pad on it, its upper pad (PBC) up a stack to TopMetal1 and over
    # into the first tile's top plate
    rpb = c.pcell("XRPB", 0, 0)
    lo, hi = pads(rpb)
    rpb.move(px1 - lo.left, r2["g"].top + 1.5 - lo.bottom)
    lo, hi = pads(rpb)
    lo = pad_ext(c, lo, "down", 0.5)
    c.box("M2", px1, r2["g"].bottom, px2, lo.top)
    c.vias("V1", db.DBox(px1, lo.bottom, px2, lo.top))
    hi = pad_ext(c, hi, "up", 1.64)
    gs = db.DBox(hi.left, hi.top - 1.64, hi.left + 1.64, hi.top)
    c.stack(gs, "M1", "TM1", space=0.29)               # V1.b1: an array over 3 x 3
    # the tiles: two rows of three, 2 um apart, the first tile's top plate level with the stack
    placed = []
    for i in range(6):
        cp = c.pcell("XCPB%d" % (i + 1), 0, 0)
        w5 = cp.shapes("M5")[0]
        cp.move(gs.right + 3.0 + (i % 3) * (w5.width() + 2.0) - w5.left,
                gs.bottom - 2.0 + (i // 3) * (w5.height() + 2.0) - w5.bottom)
        placed.append(cp)
    m5 = [cp.shapes("M5")[0] for cp in placed]
    tm = [cp.shapes("TM1")[0] for cp in placed]
    # Metal5 (VDD) one plate under all six; TopMetal1 (PBC) joined by 4 um bridges across the gaps
    c.box("M5", m5[0].left, m5[0].bottom, m5[-1].right, m5[-1].top)
    for i in range(3):
        for j in range(2):
            if i < 2:
                a, b = tm[3 * j + i], tm[3 * j + i + 1]
                c.box("TM1", a.right - 1.0, a.center().y - 2.0, b.left + 1.0, a.center().y + 2.0)
        c.box("TM1", tm[i].center().x - 2.0, tm[i].top - 1.0, tm[i].center().x + 2.0, tm[i + 3].bottom + 1.0)
    c.box("TM1", gs.left, gs.bottom, tm[0].left + 1.0, gs.top)
    # VDD to the plates: a stack on the first row's N-tap right of the second row, a Metal4 strap up to Metal5
    vs = db.DBox(xend1 - 3.0, vbars[0].bottom, xend1 - 1.0, vbars[0].top)
    c.stack(vs, "M1", "M4", space=0.29)
    c.box("M4", vs.left, vs.bottom, vs.right, m5[0].bottom + 2.0)
    c.stack(db.DBox(vs.left, m5[0].bottom, vs.right, m5[0].bottom + 2.0), "M4", "M5")
    return c


def main():
    draw.write_cell("lna_bias", draw_bias)
    print()


if __name__ == "__main__":
    main()
