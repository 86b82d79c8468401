"""The layout's plain-Python parts, importable without KLayout (so that pytest can test them): the schematic
reader that gives the drawing its device sizes, the units of a matched device, the common-centroid order of the
mirror's finger pairs (its PMOS row and its NMOS pair), and the inter-block wire-load arithmetic."""
import os
import re

MODELS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3, "rhigh": 3, "cap_cmim": 2,   # model: number of nets
          "diodevdd_2kv": 3, "diodevss_2kv": 3}
UNSIZED = {"diodevdd_2kv", "diodevss_2kv"}   # the kit's ESD devices: one fixed size each, no w or l


def read_devices(path, cell):
    """{instance: (nets, model, {param: value string})} of subcircuit CELL in the SPICE file at path.
    Fails on a missing file, a missing subcircuit, an unknown model, a wrong net count or a missing w or l (the
    kit's ESD devices, of one size each, take none)."""
    devs, inside, found = {}, False, False
    with open(path) as f:
        lines = f.read().splitlines()
    for raw in lines:
        line = raw.split("$")[0].strip()
        low = line.lower()
        if low.startswith(".subckt") and len(low.split()) > 1 and low.split()[1] == cell:
            inside = found = True
        elif low.startswith(".ends"):
            inside = False
        elif inside and low.startswith("x"):
            tok = line.split()
            par = dict(t.split("=", 1) for t in tok if "=" in t)
            pos = [t for t in tok[1:] if "=" not in t]
            model = pos[-1] if pos else ""
            if model not in MODELS:
                raise ValueError("%s: %s has no known model (%r)" % (path, tok[0], model))
            sized = model not in UNSIZED
            if len(pos) - 1 != MODELS[model] or (sized and ("w" not in par or "l" not in par)):
                raise ValueError("%s: %s is garbled: %s" % (path, tok[0], line))
            devs[tok[0]] = (pos[:-1], model, par)
    if not found or not devs:
        raise ValueError("%s: no devices of subcircuit %s" % (path, cell))
    return devs


def units(devs, base):
    """The unit instances of a matched device, {instance: ...} as read_devices gives: base followed by one
    lower-case letter (XM1a, XM1b, ... for XM1; XM1Ra is a unit of XM1R, not of XM1), in order. Fails when
    there is none, or when the units differ in model, w, l or ng (the drawing repeats one unit)."""
    names = sorted(n for n in devs if re.fullmatch(re.escape(base) + "[a-z]", n))
    if not names:
        raise ValueError("no units %sa, %sb, ... among %s" % (base, base, sorted(devs)))
    kinds = {(devs[n][1],) + tuple(devs[n][2].get(k) for k in ("w", "l", "ng")) for n in names}
    if len(kinds) != 1:
        raise ValueError("units of %s differ: %s" % (base, sorted(kinds)))
    return names


def interleave(na, nb, a="A", b="B"):
    """na of a and nb of b in one row, spread evenly: ABBA groups when the counts are equal (each group of four is
    its own common centroid), else the fewer spread evenly among the more, one of the fewer first."""
    if na < 0 or nb < 0:
        raise ValueError("negative counts %d, %d" % (na, nb))
    out = []
    if na == nb:
        for i in range(na):
            out += [a, b] if i % 2 == 0 else [b, a]
        return out
    few, many = (a, b) if na < nb else (b, a)
    nf, n = min(na, nb), na + nb
    at = {(i * n) // nf for i in range(nf)}
    return [few if i in at else many for i in range(n)]


def cc_sequence(pairs):
    """Common-centroid order of finger pairs, {letter: pairs} with A, B (the two big outputs), P (the input)
    and C (the small output): A and B interleaved outside (interleave: ABBA groups when equal, else the fewer
    spread evenly among the more), P next, C in the middle, and the right half mirrors the left. A, B and P
    must split into two equal halves; C stands in the middle."""
    for k in ("A", "B", "P"):
        if pairs[k] % 2:
            raise ValueError("pair count of %s (%d) does not split into two halves" % (k, pairs[k]))
    left = interleave(pairs["A"] // 2, pairs["B"] // 2) + ["P"] * (pairs["P"] // 2)
    return left + ["C"] * pairs["C"] + left[::-1]


def cc_pair(na, nb, a="I", b="O"):
    """Common-centroid order of a matched pair's finger pairs (na of a, nb of b): one half interleaved, the
    other its mirror image. Both counts must split into two equal halves."""
    for k, n in ((a, na), (b, nb)):
        if n % 2 or n <= 0:
            raise ValueError("pair count of %s (%d) does not split into two halves" % (k, n))
    left = interleave(na // 2, nb // 2, a, b)
    return left + left[::-1]


# Metal capacitance to the substrate, from the kit's Magic extraction rules ($PDK_ROOT/ihp-sg13g2/libs.tech/
# magic/ihp-sg13g2-extract.tech, its first (default) style): area cap in aF/um^2 (defaultareacap) and edge
# cap in aF/um (defaultperimeter, equal to its sideoverlap to pwell). Coupling between wires is not counted.
CAP = {"M2": (18.180, 34.798), "M3": (11.994, 31.352), "M4": (8.948, 29.083), "M5": (7.136, 27.527),
       "TM1": (5.649, 37.383)}


def cap_per_um(metal, width):
    """fF per um of a straight wire of the given width (um) on metal, to the substrate."""
    area, edge = CAP[metal]
    if width <= 0:
        raise ValueError("width must be positive")
    return (area * width + 2 * edge) * 1e-3


def l_length(p0, p1):
    """Length of the L route (horizontal, then vertical) between two points (x, y) in um."""
    return abs(p1[0] - p0[0]) + abs(p1[1] - p0[1])


def trunk_length(pins):
    """Length of the net drawn as an L from its first pin to each other pin."""
    if len(pins) < 2:
        raise ValueError("a net needs two pins")
    return sum(l_length(pins[0], p) for p in pins[1:])


def root():
    return os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
