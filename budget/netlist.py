"""Sizes of the named devices, read from the ip/ netlists, and the locked corners and limits.

Every value the budget needs is parsed from the circuit as drawn; a missing cell, instance or
parameter raises NetlistError, so the budget never runs on a stale size.

A device of the budget (M1, M1R, M2, ...) is the parallel group of its instances: the instance name plus one
letter, a contiguous run from a (XM1a..XM1f), each its own mismatch draw as drawn; or the bare name alone, one
instance. Its members must share nodes, model, L, finger width and every other parameter; the group then stands
for one equivalent device of the total W and fingers at the same L (Group.equivalent).
"""
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .errors import NetlistError

ROOT = Path(__file__).resolve().parents[1]
IP = ROOT / "ip"
CELLS = ("lna_ind", "lna_bias", "lna_mirror", "lna_cg", "lna_cs", "lna_decap", "lna_esd", "lna")
# The input's ESD devices (lna_esd), by instance: DP to VDD, DN to VSS; their kit subcircuit is read from the cell.
ESD_DEVICES = ("XDP", "XDN")
SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


def si(text):
    """A SPICE number with its scale suffix ('96u', '1.5meg', '20f') as a float."""
    m = _NUM.match(text.strip().lower())
    if not m:
        raise NetlistError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * SI.get(m.group(2), 1.0)


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict       # raw text, e.g. {'w': '96u'}
    line: str

    def num(self, key):
        if key not in self.params:
            raise NetlistError(f"{self.name}: no {key}= on its line")
        return si(self.params[key])

    def spice(self, name, nodes):
        """The same device on new nodes: its model and every parameter as drawn."""
        return " ".join([name, *nodes, self.model, *(f"{k}={v}" for k, v in self.params.items())])


@dataclass
class Group:
    """A budget device as its parallel instances: members share nodes, model, l and finger width."""
    name: str
    members: list

    @property
    def nodes(self):
        return self.members[0].nodes

    @property
    def model(self):
        return self.members[0].model

    @property
    def params(self):
        """The equivalent device's parameters (text): total w and ng, the members' l and the rest."""
        return self.equivalent().params

    def num(self, key):
        return self.equivalent().num(key)

    def names(self):
        return [i.name for i in self.members]

    def total(self, key, default=None):
        """Sum over the members of m x key (m = 1 where not given)."""
        out = 0.0
        for i in self.members:
            mult = si(i.params["m"]) if "m" in i.params else 1.0
            if key not in i.params and default is None:
                raise NetlistError(f"{i.name}: no {key}= on its line")
            out += mult * (si(i.params[key]) if key in i.params else default)
        return out

    def equivalent(self):
        """One instance of the group's total w and ng at its l, named after the group (no m)."""
        p = {k: v for k, v in self.members[0].params.items() if k != "m"}
        p["w"] = f"{self.total('w'):.6g}"
        p["ng"] = f"{self.total('ng', 1.0):.6g}"
        return Instance(self.name, self.nodes, self.model, p, f"{self.name}: equivalent of {'/'.join(self.names())}")

    def spice(self, name, nodes):
        return self.equivalent().spice(name, nodes)


def group(body, name, where="netlist"):
    """The parallel group NAME in a subckt's instances (lowercase keys): NAME alone, or NAMEa, NAMEb, ...
    Raises NetlistError if it is missing, if both forms are there, if the letters skip, or if the members
    differ in nodes, model, l, finger width (w/ng) or any other parameter."""
    key = name.lower()
    lettered = sorted((k for k in body if len(k) == len(key) + 1 and k.startswith(key) and k[-1].isalpha()),
                      key=lambda k: k[-1])
    if key in body and lettered:
        raise NetlistError(f"{where}: both {name} and {name}{lettered[0][-1]}.. present: which is the device?")
    if key in body:
        return Group(body[key].name, [body[key]])
    if not lettered:
        raise NetlistError(f"{where}: no instance {name} (nor {name}a, {name}b, ...)")
    letters = "".join(k[-1] for k in lettered)
    if letters != "abcdefghijklmnopqrstuvwxyz"[:len(letters)]:
        raise NetlistError(f"{where}: the instances of {name} are {name}[{letters}], not a run from a")
    members = [body[k] for k in lettered]
    first = members[0]
    for i in members[1:]:
        if [n.lower() for n in i.nodes] != [n.lower() for n in first.nodes]:
            raise NetlistError(f"{where}: {i.name} is not in parallel with {first.name} "
                               f"({' '.join(i.nodes)} against {' '.join(first.nodes)})")
        if i.model.lower() != first.model.lower():
            raise NetlistError(f"{where}: {i.name} is a {i.model}, {first.name} a {first.model}")
        if not math.isclose(i.num("l"), first.num("l"), rel_tol=1e-9):
            raise NetlistError(f"{where}: {i.name} has l={i.params['l']}, {first.name} l={first.params['l']}: "
                               f"a group of unequal lengths is no one device")
        fw = lambda d: d.num("w") / (si(d.params["ng"]) if "ng" in d.params else 1.0)
        if not math.isclose(fw(i), fw(first), rel_tol=1e-9):
            raise NetlistError(f"{where}: {i.name} has a finger of {fw(i) * 1e6:g} um, {first.name} "
                               f"{fw(first) * 1e6:g} um")
        rest = lambda d: {k: v.lower() for k, v in d.params.items() if k not in ("w", "ng", "m", "l")}
        if rest(i) != rest(first):
            raise NetlistError(f"{where}: {i.name} and {first.name} differ in {rest(i)} against {rest(first)}")
    return Group(name, members)


def logical_lines(text):
    """Netlist lines with '+' continuations joined, comments ('*' lines, ';' tails) removed."""
    out = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise NetlistError(f"continuation with no line before it: {raw!r}")
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def subckt(text, cell):
    """Instances of .subckt CELL as {lowercase name: Instance}."""
    lines, body, inside = logical_lines(text), {}, False
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = True
        elif key == ".ends" and inside:
            return body
        elif inside and not key.startswith("."):
            pos = [w for w in words if "=" not in w]
            params = dict(w.split("=", 1) for w in words if "=" in w)
            body[key] = Instance(words[0], pos[1:-1], pos[-1], {k.lower(): v for k, v in params.items()}, line)
    raise NetlistError(f"no complete .subckt {cell}")


def with_includes(path, seen=()):
    """A netlist's text with each of its .include lines replaced by the named file's text (a relative name is
    taken from the including file's folder, as ngspice does); a missing file raises NetlistError."""
    out = []
    for raw in path.read_text().splitlines():
        m = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", raw, re.I)
        if not m:
            out.append(raw)
            continue
        other = (path.parent / m.group(1)).resolve()
        if not other.is_file():
            raise NetlistError(f"{path}: .include of a missing file {other}")
        if other not in seen:
            out.append(with_includes(other, (*seen, path.resolve())))
    return "\n".join(out) + "\n"


class Design:
    """The netlists of ip/: cell(name) gives one subckt's instances, dev(cell, name) one instance."""

    def __init__(self, ip=IP):
        self.ip = Path(ip).resolve()          # the decks run in a folder of their own
        self.text = {}
        for c in CELLS:
            p = self.ip / f"{c}.spice"
            if not p.is_file():
                raise NetlistError(f"missing netlist {p}")
            self.text[c] = with_includes(p)
        self.cells = {c: subckt(self.text[c], c) for c in CELLS}

    def dev(self, cell, name):
        inst = self.cells[cell].get(name.lower())
        if inst is None:
            raise NetlistError(f"{cell}: no instance {name} in {self.ip / (cell + '.spice')}")
        return inst

    def group(self, cell, name):
        """The budget device NAME of CELL as its parallel group of instances (see group())."""
        if cell not in self.cells:
            raise NetlistError(f"no cell {cell} read")
        return group(self.cells[cell], name, str(self.ip / (cell + ".spice")))

    def files(self):
        return [self.ip / f"{c}.spice" for c in CELLS]

    def ind_r_per_h(self):
        """R/L of the inductor model (ohm per henry), from its Rser line: R = k * l."""
        m = re.search(r"^\s*rser\s+\S+\s+\S+\s+\{\s*([0-9.eE+-]+)\s*\*\s*l\s*\}", self.text["lna_ind"], re.I | re.M)
        if not m:
            raise NetlistError("lna_ind: no 'Rser a b {k*l}' line")
        return float(m.group(1))


def ratio(a, b):
    """Current ratio of two like devices (instances or groups) from their drawn size: (m W / L)_a / (m W / L)_b."""
    size = lambda d: (d.total("w") if isinstance(d, Group) else
                      (si(d.params["m"]) if "m" in d.params else 1.0) * d.num("w")) / d.num("l")
    return size(a) / size(b)


def sizes(d):
    """Everything the budget reads from the drawn circuit, as numbers (SI units). Transistors are read as
    groups (Design.group), so a device drawn as several instances counts its total width."""
    k = d.ind_r_per_h()
    g = d.group
    m1, m1r, m2, m2r = g("lna_cg", "XM1"), g("lna_cg", "XM1R"), g("lna_cs", "XM2"), g("lna_cs", "XM2R")
    m3, m3r = g("lna_cs", "XM3"), g("lna_cs", "XM3R")
    mni, mno, mpd = g("lna_mirror", "XMNI"), g("lna_mirror", "XMNO"), g("lna_mirror", "XMPD")
    bp2, bp3 = g("lna_bias", "XMP2"), g("lna_bias", "XMP3")
    front = ratio(mno, mni)
    s = {
        "N1": ratio(m1, m1r), "N2": ratio(m2, m2r), "N3": ratio(m3, m3r),
        "K": ratio(g("lna_bias", "XMN2"), g("lna_bias", "XMN1")),       # the beta multiplier's width ratio
        "M": ratio(g("lna_bias", "XMP1"), bp2),                         # its PMOS pair: I(MN1) / I(MN2)
        "iref_ratio": ratio(bp3, bp2),                                  # I(MP3) / I(MP2): IREF plus IC, over MP2
        "ib1_ratio": front * ratio(g("lna_mirror", "XMP1"), mpd),       # IB1 / IREF
        "ib2_ratio": front * ratio(g("lna_mirror", "XMP2"), mpd),
        "ibc_ratio": front * ratio(g("lna_mirror", "XMPC"), mpd),
        "Ls1": d.dev("lna", "XLs1").num("l"), "LD2": d.dev("lna", "XLD2").num("l"), "r_per_h": k,
        "Cw_rfin": si(d.dev("lna", "Cw_rfin").model), "Cw_d1": si(d.dev("lna", "Cw_d1").model),
        "Cw_out": si(d.dev("lna", "Cw_out").model), "Cw_pk": si(d.dev("lna", "Cw_pk").model),
        "instances": {n: len(x.members) for n, x in (("M1", m1), ("M1R", m1r), ("M2", m2), ("M2R", m2r), ("M3", m3),
                                                 ("M3R", m3r))},
    }
    s["R_Ls1"], s["R_LD2"] = k * s["Ls1"], k * s["LD2"]
    for name in ("XRD2", "XCC"):
        d.dev("lna_cs", name)
    for name in ("XRD1", "XRR1"):
        d.dev("lna_cg", name)
    s["esd"] = {n: d.dev("lna_esd", n).model for n in ESD_DEVICES}
    return s


def drawn_cells(path=ROOT / "signoff" / "lna.toml"):
    """The cells that the sign-off simulates from their layout's extraction: each [[cell]] of the configuration.
    Magic writes every finger of a drawn MOS as an instance of its own, so each finger draws its own mismatch."""
    with open(path, "rb") as f:
        rows = tomllib.load(f).get("cell", [])
    names = [r.get("name") for r in rows]
    if not names or not all(isinstance(n, str) for n in names):
        raise NetlistError(f"{path}: no [[cell]] rows with a name")
    return names


def draws(grp, cell, drawn):
    """The independent draws of a device's length and width error: one per finger where its cell is drawn
    (extracted), one per instance where it stays schematic (m copies of an instance share its draw)."""
    if cell in drawn:
        return int(round(grp.total("ng", 1.0)))
    return len(grp.members)


def off_condition(corner_rows, path=ROOT / "signoff" / "lna.toml", row="idd_off_hot"):
    """The power-down row's condition and bar: its corner's row with its 'at' settings (temperature, supply) over
    it, and its max in uA, from the [[spec]] named ROW of the configuration."""
    with open(path, "rb") as f:
        specs = {r.get("name"): r for r in tomllib.load(f).get("spec", [])}
    if row not in specs:
        raise NetlistError(f"{path}: no [[spec]] {row}")
    r = specs[row]
    try:
        name, bar, unit = r["corners"][0], float(r["max"]), r["unit"]
    except (KeyError, IndexError, TypeError, ValueError) as e:
        raise NetlistError(f"{path}: {row} has no corner, max or unit ({e})") from None
    if unit != "uA":
        raise NetlistError(f"{path}: {row} in {unit!r}, not uA")
    base = next((c for c in corner_rows if c["name"] == name), None)
    if base is None:
        raise NetlistError(f"{path}: {row}'s corner {name} is not a locked corner")
    at = r.get("at", {})
    unknown = set(at) - {"temp", "vdd"}
    if unknown:
        raise NetlistError(f"{path}: {row} sets {sorted(unknown)}, which the budget's off run does not take")
    c = {**base, **{k: float(v) for k, v in at.items()}}
    c["name"] = f"{name}@{c['vdd']:g}V,{c['temp']:g}C"
    return c, bar * 1e-6


def corners(path=ROOT / "signoff" / "corners.toml"):
    """The locked corners: name, process, vdd, temp, res, cap (passives typical where not given)."""
    with open(path, "rb") as f:
        rows = tomllib.load(f).get("corner")
    if not rows:
        raise NetlistError(f"{path}: no [[corner]] rows")
    try:
        return [{"name": r["name"], "process": r["process"], "vdd": float(r["vdd"]), "temp": float(r["temp"]),
                 "res": r.get("res", "typ"), "cap": r.get("cap", "typ")} for r in rows]
    except KeyError as e:
        raise NetlistError(f"{path}: a corner has no {e}") from None


def limits(path=ROOT / "signoff" / "lna.limits.toml"):
    """The spec bars the budget flags against: S11 max, gain min, NF max (dB), 3 GHz gain spread max (dB)."""
    with open(path, "rb") as f:
        t = tomllib.load(f)
    spec = {r.get("name"): r for r in t.get("spec", [])}
    goal = {r.get("figure"): r for r in t.get("goal", [])}
    try:
        return {"s11_max": spec["s11"]["max"], "gain_min": spec["gain"]["min"], "nf_max": spec["nf"]["max"],
                "spread_max": goal["gain3_spread_db"]["max"]}
    except KeyError as e:
        raise NetlistError(f"{path}: no limit {e}") from None
