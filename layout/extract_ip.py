"""Builds the extracted netlist of lna_ip, build/extracted/lna_ip.spice, from build/gds/lna_ip.gds and its two cells
(run `make extract-ip`, which `make layout` also runs; plain python3, with the signoff and magic programs).

Magic does not know the kit's ESD devices, so signoff can't extract lna_ip itself; lna_esd's route (layout/
extract_esd.py) is extended to the whole cell. The netlist puts together, flat, under lna_ip's ports:
- lna_core as signoff extracts it (`signoff extract signoff/lna_core.toml lna_core`, which this script runs and
  which writes build/extracted/lna_core.spice): its devices, its wiring and the coupling between its wires, as
  signoff/lna_core.toml simulates it;
- lna_esd as layout/extract_esd.py extracts it (build/extracted/lna_esd.spice, `make extract-esd`): the pad's and
  the ESD devices' metal by Magic, the two devices by the kit's KLayout LVS deck;
- what lna_ip's own drawing adds (the pad's link to the core, the supply straps, EN's wire): Magic's extraction
  of lna_ip, of lna_core and of lna_esd, each flattened, capacitance only, with extract_esd's Magic script, and
  for each pair of nets lna_ip's capacitance less lna_core's and lna_esd's (their inner nets named as lna_ip's
  extraction names them, under their instance: lna_core_0/..., lna_esd_0/...). Between two ports it is written as
  a capacitor between them; between a port and a net inside a cell, as a capacitor from the port to VSS (the
  inner net has another name in signoff's netlist). Between two inner nets the differences must cancel: Magic may
  exchange the names of a leaf's like pieces between two extractions (two rppd's ends), which leaves each inner
  net's net change small; one over INNER_MAX_FF fails, since the new wiring would then load the core where this
  netlist can't show it. A port pair that loses more than NEG_TOL_FF fails too (a drawing that shields).
The devices of lna_ip against its schematic are signoff's LVS (the kit's KLayout deck, for the ESD devices).
It fails, and writes nothing, when a tool fails, a netlist lacks its subcircuit or its ports, instance names
collide, or Magic's lna_ip holds a net that is neither a port nor inside one of the two cells.
Nothing here is committed output: build/ is rebuilt from the GDS.
"""
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import extract_esd  # noqa: E402
from extract_esd import ExtractError, run, value  # noqa: E402

ROOT = extract_esd.ROOT
CELL = "lna_ip"
PORTS = ["rfin", "out", "pk", "en", "vdd", "vss"]
PARTS = ("lna_core", "lna_esd")
INNER_MAX_FF = 1.0      # an inner net's net change of capacitance, lna_ip less its cells
NEG_TOL_FF = 0.05       # a port pair's change below zero that is taken as Magic's rounding, and dropped
MIN_FF = 0.001          # changes under this are not written


def magic_caps(text, prefix=""):
    """{(net, net): farads} of the capacitors in a Magic ext2spice netlist (device lines skipped), each pair sorted,
    lower-case, nets other than lna_ip's ports prefixed (the instance path under which lna_ip's extraction names
    them), a capacitor from a net to itself dropped."""
    caps = {}
    for line in text.splitlines():
        tok = line.split()
        if not tok or tok[0].startswith("*") or tok[0].startswith(".") or tok[0].startswith("+"):
            continue
        if not tok[0].upper().startswith("C"):
            continue
        if len(tok) < 4:
            raise ExtractError("garbled capacitor in Magic's netlist: %s" % line.strip())
        a, b = sorted(n if n in PORTS else prefix + n for n in (t.lower() for t in tok[1:3]))
        if a != b:
            caps[(a, b)] = caps.get((a, b), 0.0) + value(tok[3])
    return caps


def added(ip, parts):
    """What lna_ip's own drawing adds: ({(port, port): farads}, {inner net: net change in farads}) from Magic's
    capacitors of lna_ip and of its cells (each a dict as magic_caps gives, inner nets under lna_ip's names).
    A port to inner net change goes to (port, vss); vss to an inner net only counts in the inner net's change."""
    keys = set(ip)
    for p in parts:
        keys |= set(p)
    ports, inner = {}, {}
    for k in keys:
        d = ip.get(k, 0.0) - sum(p.get(k, 0.0) for p in parts)
        a, b = k
        for n in k:
            if n not in PORTS:
                if "/" not in n:
                    raise ExtractError("lna_ip's extraction has a net %s that is neither a port nor inside a cell "
                                       "(a floating or unlabelled piece of its own wiring)" % n)
                inner[n] = inner.get(n, 0.0) + d
        if a in PORTS and b in PORTS:
            ports[k] = ports.get(k, 0.0) + d
        elif a in PORTS or b in PORTS:
            p = a if a in PORTS else b
            if p != "vss":
                key = tuple(sorted((p, "vss")))
                ports[key] = ports.get(key, 0.0) + d
    for n, d in inner.items():
        if abs(d) > INNER_MAX_FF * 1e-15:
            raise ExtractError("lna_ip's wiring changes the inner net %s by %.3f fF (over %g fF): it loads a cell "
                               "where the netlist can't show it" % (n, d * 1e15, INNER_MAX_FF))
    for k, d in ports.items():
        if d < -NEG_TOL_FF * 1e-15:
            raise ExtractError("lna_ip has %.3f fF less between %s and %s than its cells" % (d * 1e15, *k))
    return {k: d for k, d in ports.items() if d >= MIN_FF * 1e-15}, inner


def body(text, cell, ports):
    """The lines inside .subckt CELL of an extracted netlist ('+' lines kept), after checking that its ports are
    the given ones, in any order (a port keeps its name in lna_ip)."""
    lines, inside, found = [], False, False
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            if inside:
                raise ExtractError("%s's netlist nests a subcircuit" % cell)
            if len(tok) > 1 and tok[1].lower() == cell:
                got = [t.lower() for t in tok[2:] if "=" not in t]
                if sorted(got) != sorted(ports):
                    raise ExtractError("%s's extracted ports are %s, not %s" % (cell, " ".join(got), " ".join(ports)))
                inside = found = True
            continue
        if tok and tok[0].lower() == ".ends":
            if inside:
                inside = False
            continue
        if inside and tok and not tok[0].startswith("*"):
            if tok[0].lower().startswith((".include", ".lib")):
                raise ExtractError("%s's netlist includes a file inside its subcircuit" % cell)
            lines.append(line.rstrip())
    if not found or not lines:
        raise ExtractError("no subcircuit %s in its extracted netlist" % cell)
    return lines


def merge(core_text, esd_text, ports_added):
    """The text of the flat subcircuit lna_ip: lna_core's body, lna_esd's (its capacitors renamed Cesd...), and
    the capacitors that lna_ip's own drawing adds (Cip...)."""
    core = body(core_text, "lna_core", PORTS)
    esd = []
    for line in body(esd_text, "lna_esd", ["rfin", "vdd", "vss"]):
        tok = line.split()
        if tok[0].upper().startswith("C"):
            tok[0] = "Cesd" + tok[0][1:]
        esd.append(" ".join(tok))
    names = [l.split()[0].lower() for l in core + esd if not l.startswith("+")]
    mine = ["Cip%d %s %s %.6gf" % (i, a, b, c * 1e15) for i, ((a, b), c) in enumerate(sorted(ports_added.items()))]
    names += [l.split()[0].lower() for l in mine]
    dup = sorted({n for n in names if names.count(n) > 1})
    if dup:
        raise ExtractError("instance names collide: %s" % ", ".join(dup))
    out = ["* lna_ip, extracted (layout/extract_ip.py; not committed): lna_core by signoff's extraction, lna_esd by",
           "* layout/extract_esd.py (KLayout's ESD devices, Magic's metal), and what lna_ip's own drawing adds (Magic:",
           "* lna_ip less lna_core and lna_esd, capacitance only)",
           ".subckt %s %s" % (CELL, " ".join(PORTS)),
           "* --- lna_core"] + core + ["* --- lna_esd"] + esd + ["* --- lna_ip's own drawing: the pad's link, the "
                                                                    "supply straps, EN's wire"] + mine
    out.append(".ends %s" % CELL)
    return "\n".join(out) + "\n"


def magic(gds, cell, work):
    """Magic's flat capacitance-only extraction of a cell (extract_esd's script) in the folder work; its text."""
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, "magic.tcl"), "w") as f:
        f.write(extract_esd.MAGIC_TCL.format(gds=gds, cell=cell))
    run(["magic", "-dnull", "-noconsole", "-rcfile", extract_esd.PDK + "/magic/ihp-sg13g2.magicrc", "magic.tcl"],
        work, "Magic on %s" % cell)
    path = os.path.join(work, "magic.spice")
    if not os.path.exists(path):
        raise ExtractError("Magic wrote no netlist of %s" % cell)
    with open(path) as f:
        return f.read()


def read(path, what):
    if not os.path.exists(path):
        raise ExtractError("missing %s (%s)" % (os.path.relpath(path, ROOT), what))
    with open(path) as f:
        return f.read()


def extract(work):
    gds = {c: os.path.join(ROOT, "build", "gds", c + ".gds") for c in (CELL,) + PARTS}
    for c, g in gds.items():
        if not os.path.exists(g):
            raise ExtractError("missing %s: run `make layout` first" % os.path.relpath(g, ROOT))
    run(["signoff", "extract", "signoff/lna_core.toml", "lna_core"], ROOT, "signoff extract of lna_core")
    core = read(os.path.join(ROOT, "build", "extracted", "lna_core.spice"), "signoff extract of lna_core")
    esd = read(os.path.join(ROOT, "build", "extracted", "lna_esd.spice"), "make extract-esd")
    ip = magic_caps(magic(gds[CELL], CELL, os.path.join(work, CELL)))
    parts = [magic_caps(magic(gds[c], c, os.path.join(work, c)), c + "_0/") for c in PARTS]
    ports_added, inner = added(ip, parts)
    return merge(core, esd, ports_added), ports_added, inner


def main():
    out = os.path.join(ROOT, "build", "extracted", CELL + ".spice")
    work = os.path.join(ROOT, "build", "extract_ip")       # the tools' files, emptied first
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    try:
        text, ports_added, inner = extract(work)
    except (ExtractError, OSError, subprocess.TimeoutExpired) as e:
        if os.path.exists(out):
            os.remove(out)
        sys.exit("extract_ip: %s" % e)
    with open(out, "w") as f:
        f.write(text)
    print("wrote %s; lna_ip's own drawing adds (fF): %s" % (
        os.path.relpath(out, ROOT), ", ".join("%s-%s %.3f" % (a, b, c * 1e15) for (a, b), c in
                                                sorted(ports_added.items()))))
    worst = max(inner.items(), key=lambda t: abs(t[1]), default=None)
    if worst:
        print("  largest change on a net inside a cell: %s %.3f fF" % (worst[0], worst[1] * 1e15))


if __name__ == "__main__":
    main()
