"""The IP's netlist as one file: a subcircuit of ip/*.spice at the top, then every subcircuit that it uses.

Each ip/ file holds one block's subcircuit (and the comments that give the reasons for its sizes); the benches
.include them one by one. An integrator takes one file: this module reads every .subckt ... .ends of the
folder, with the comment lines just above it, and writes the chosen top followed by its subcircuits, depth
first in the order of their first use, each once. .include lines inside the files are dropped (what they
included is in the file already). Instance names that are no subcircuit of the folder are the kit's devices
(sg13_lv_nmos, rppd, cap_cmim, diodevdd_2kv, ...): listed in the header, their models loaded by the user
from the kit's ngspice libraries.
"""
import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(Exception):
    """A subcircuit is missing, defined twice, or cut off."""


@dataclass
class Subckt:
    name: str
    ports: list
    text: list                    # its lines, comments above it first, .subckt to .ends
    source: str                   # the file it came from
    uses: list = field(default_factory=list)   # the names of what its X instances call, in order


def logical_lines(lines):
    """(line, [raw lines]) with '+' continuations joined."""
    out = []
    for raw in lines:
        if raw.startswith("+") and out:
            out[-1] = (out[-1][0] + " " + raw[1:].strip(), out[-1][1] + [raw])
        else:
            out.append((raw.strip(), [raw]))
    return out


def called(line):
    """The subcircuit (or device) that an X instance line calls: its last word that is no parameter."""
    words = [w for w in re.sub(r"\{[^}]*\}", "{}", line).split() if "=" not in w]
    return words[-1] if len(words) >= 2 else None


def read_folder(folder):
    """{name (lower case): Subckt} of every .spice file in folder."""
    found = {}
    for path in sorted(Path(folder).glob("*.spice")):
        above, current = [], None
        for line, raw in logical_lines(path.read_text().splitlines()):
            low = line.lower()
            if current is None:
                if low.startswith(".subckt"):
                    words = line.split()
                    if len(words) < 2:
                        raise NetlistError(f"{path}: a .subckt with no name")
                    ports = [w for w in words[2:] if "=" not in w]
                    current = Subckt(words[1], ports, above + raw, path.name)
                    above = []
                elif line.startswith("*"):
                    above += raw
                elif low.startswith(".include") or not line:
                    above = []
                else:
                    above = []
                continue
            if low.startswith(".include"):
                continue
            current.text += raw
            if low.startswith("x"):
                name = called(line)
                if name and name.lower() not in [u.lower() for u in current.uses]:
                    current.uses.append(name)
            elif low.startswith(".ends"):
                key = current.name.lower()
                if key in found:
                    raise NetlistError(f"subcircuit {current.name} is defined in {found[key].source} and in "
                                       f"{path.name}")
                found[key] = current
                current = None
        if current is not None:
            raise NetlistError(f"{path}: subcircuit {current.name} has no .ends")
    return found


def order(subckts, top):
    """[Subckt] from top down, each once; and the names called that are no subcircuit here (the kit's)."""
    if top.lower() not in subckts:
        raise NetlistError(f"no subcircuit {top} in {', '.join(sorted({s.source for s in subckts.values()})) or 'the folder'}")
    seen, kit, out = set(), [], []

    def visit(name):
        s = subckts[name.lower()]
        if s.name.lower() in seen:
            return
        seen.add(s.name.lower())
        out.append(s)
        for u in s.uses:
            if u.lower() in subckts:
                visit(u)
            elif u not in kit:
                kit.append(u)
    visit(top)
    return out, kit


def flatten(folder, tops, header):
    """The text of one netlist: header lines ('* ' added), then each top of tops with its subcircuits (a
    subcircuit already written under an earlier top is not written again), and no .end, so that the file can
    be .included. Returns (text, [Subckt], kit)."""
    subckts = read_folder(folder)
    written, kit, body = [], [], []
    for top in tops:
        chain, k = order(subckts, top)
        for s in chain:
            if s not in written:
                written.append(s)
                body += ["", f"* --- {s.name} (ports {' '.join(s.ports)}), from ip/{s.source} ---", *s.text]
        kit += [x for x in k if x not in kit]
    lines = [f"* {h}" if h else "*" for h in header(written, kit)]
    return "\n".join(lines + body + [""]), written, kit
