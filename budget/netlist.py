"""Sizes of the named devices, read from the ip/ netlists, and the locked corners and limits.

Every value the budget needs is parsed from the circuit as drawn; a missing cell, instance or
parameter raises NetlistError, so the budget never runs on a stale size.
"""
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .errors import NetlistError

ROOT = Path(__file__).resolve().parents[1]
IP = ROOT / "ip"
CELLS = ("lna_ind", "lna_bias", "lna_mirror", "lna_cg", "lna_cs", "lna")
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


class Design:
    """The netlists of ip/: cell(name) gives one subckt's instances, dev(cell, name) one instance."""

    def __init__(self, ip=IP):
        self.ip = Path(ip)
        self.text = {}
        for c in CELLS:
            p = self.ip / f"{c}.spice"
            if not p.is_file():
                raise NetlistError(f"missing netlist {p}")
            self.text[c] = p.read_text()
        self.cells = {c: subckt(self.text[c], c) for c in CELLS}

    def dev(self, cell, name):
        inst = self.cells[cell].get(name.lower())
        if inst is None:
            raise NetlistError(f"{cell}: no instance {name} in {self.ip / (cell + '.spice')}")
        return inst

    def files(self):
        return [self.ip / f"{c}.spice" for c in CELLS]

    def ind_r_per_h(self):
        """R/L of the inductor model (ohm per henry), from its Rser line: R = k * l."""
        m = re.search(r"^\s*rser\s+\S+\s+\S+\s+\{\s*([0-9.eE+-]+)\s*\*\s*l\s*\}", self.text["lna_ind"], re.I | re.M)
        if not m:
            raise NetlistError("lna_ind: no 'Rser a b {k*l}' line")
        return float(m.group(1))


def ratio(a, b):
    """Current ratio of two like devices from their drawn size: (m W / L)_a / (m W / L)_b."""
    size = lambda d: (si(d.params["m"]) if "m" in d.params else 1.0) * d.num("w") / d.num("l")
    return size(a) / size(b)


def sizes(d):
    """Everything the budget reads from the drawn circuit, as numbers (SI units)."""
    k = d.ind_r_per_h()
    m1, m1r, m2, m2r = d.dev("lna_cg", "XM1"), d.dev("lna_cg", "XM1R"), d.dev("lna_cs", "XM2"), d.dev("lna_cs", "XM2R")
    mni, mno, mpd = d.dev("lna_mirror", "XMNI"), d.dev("lna_mirror", "XMNO"), d.dev("lna_mirror", "XMPD")
    bp2, bp3 = d.dev("lna_bias", "XMP2"), d.dev("lna_bias", "XMP3")
    front = ratio(mno, mni)
    s = {
        "N1": ratio(m1, m1r), "N2": ratio(m2, m2r),
        "iref_ratio": ratio(bp3, bp2),                                  # IREF / I(MP2 branch)
        "ib1_ratio": front * ratio(d.dev("lna_mirror", "XMP1"), mpd),   # IB1 / IREF
        "ib2_ratio": front * ratio(d.dev("lna_mirror", "XMP2"), mpd),
        "ibc_ratio": front * ratio(d.dev("lna_mirror", "XMPC"), mpd),
        "Ls1": d.dev("lna", "XLs1").num("l"), "LD2": d.dev("lna", "XLD2").num("l"), "r_per_h": k,
        "Cw_rfin": si(d.dev("lna", "Cw_rfin").model), "Cw_d1": si(d.dev("lna", "Cw_d1").model),
        "Cw_out": si(d.dev("lna", "Cw_out").model), "Cw_pk": si(d.dev("lna", "Cw_pk").model),
    }
    s["R_Ls1"], s["R_LD2"] = k * s["Ls1"], k * s["LD2"]
    for name in ("XM3", "XRD2", "XCC"):
        d.dev("lna_cs", name)
    for name in ("XRD1", "XRR1"):
        d.dev("lna_cg", name)
    return s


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
