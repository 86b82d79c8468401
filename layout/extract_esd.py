"""Builds the extracted netlist of lna_esd, build/extracted/lna_esd.spice, from build/gds/lna_esd.gds (run
`make extract-esd`, which `make layout` also runs; plain python3, with the klayout and magic programs).

Magic, which signoff uses to extract the other drawn cells, does not know the kit's ESD devices, so the netlist
is put together from two extractions of the same GDS:
- the devices, from the kit's own KLayout LVS deck ($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/sg13g2.lvs,
  netlist only, flat), which extracts diodevdd_2kv and diodevss_2kv from the PCells' ESD marker;
- the wiring's capacitance, from Magic's extraction of the flattened cell with the kit's rules (capacitance only,
  no threshold): it sees no device in the ESD PCells, only their metal and wells, so each C it writes between
  the ports (the pad, the strap, the stacks and the PCells' own combs and rings) is metal; the junctions stay
  in the kit's models of the two devices, as in the schematic.
The netlist has the schematic's port order (rfin vdd vss) and device names (XDP, XDN: each model is used once).
It fails, and writes nothing, when either tool fails, a device is missing or doubled or off its nets, a net is
not a port, or Magic gives no capacitance on rfin. Nothing here is committed output: build/ is rebuilt from the GDS.
"""
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech"
CELL = "lna_esd"
PORTS = ["rfin", "vdd", "vss"]
# The kit's ESD device classes are three-terminal (C, B, E in KLayout's netlist); the kit's SPICE subcircuits
# take VDD PAD VSS. diodevdd: E the p+ PAD strip in the N-well, B the well's n+ (VDD), C the p+ ring (VSS);
# diodevss: E the n+ PAD strip, B the p+ ring (VSS), C the N-well's n+ ring (VDD).
ESD = {"diodevdd_2kv": ("XDP", {"VDD": 1, "PAD": 2, "VSS": 0}),
       "diodevss_2kv": ("XDN", {"VDD": 0, "PAD": 2, "VSS": 1})}
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "": 1.0}


class ExtractError(Exception):
    pass


def parse_klayout(text):
    """[(model, [net C, net B, net E])] of the ESD devices in the KLayout deck's netlist (lines 'D$n C B E
    model m=1'); any other device fails, as does a multiplier other than 1."""
    devs = []
    for line in text.splitlines():
        tok = line.split()
        if not tok or tok[0].startswith("*") or tok[0].startswith("."):
            continue
        model = next((t for t in tok[1:] if t in ESD), None)
        if model is None:
            raise ExtractError("unexpected device in the KLayout netlist: %s" % line.strip())
        i = tok.index(model)
        nets, par = tok[1:i], dict(t.split("=", 1) for t in tok[i + 1:] if "=" in t)
        if len(nets) != 3 or float(par.get("m", "1")) != 1:
            raise ExtractError("garbled ESD device line: %s" % line.strip())
        devs.append((model, nets))
    return devs


def value(s):
    """A SPICE value such as 14.49165f, in SI units."""
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)[fF]?", s)
    try:
        return float(m.group(1)) * UNITS[m.group(2).lower()]
    except (AttributeError, KeyError, ValueError):
        raise ExtractError("not a capacitance: %r" % s) from None


def parse_magic(text):
    """{(net, net): farads} of the capacitors in Magic's ext2spice output, each pair sorted; a device or a
    resistor in it fails (Magic should see none in this cell)."""
    caps = {}
    for line in text.splitlines():
        tok = line.split()
        if not tok or tok[0].startswith("*") or tok[0].startswith("."):
            continue
        if not tok[0].upper().startswith("C") or len(tok) != 4:
            raise ExtractError("unexpected line in Magic's netlist: %s" % line.strip())
        a, b = sorted(tok[1:3])
        caps[(a, b)] = caps.get((a, b), 0.0) + value(tok[3])
    return caps


def merge(devs, caps):
    """The extracted subcircuit's text: the two ESD devices on the ports, and Magic's capacitors between them."""
    seen = {}
    for model, nets in devs:
        if model in seen:
            raise ExtractError("%s extracted twice" % model)
        seen[model] = nets
    missing = sorted(set(ESD) - set(seen))
    if missing:
        raise ExtractError("not extracted: %s" % ", ".join(missing))
    lines = ["* %s, extracted: devices by the kit's KLayout LVS deck, wiring capacitance by Magic" % CELL,
             "* (layout/extract_esd.py from build/gds/%s.gds; not committed)" % CELL,
             ".subckt %s %s" % (CELL, " ".join(PORTS))]
    for model in sorted(ESD):
        name, order = ESD[model]
        nets = [seen[model][order[p]] for p in ("VDD", "PAD", "VSS")]
        if nets != ["vdd", "rfin", "vss"]:
            raise ExtractError("%s lies on %s, not on vdd rfin vss" % (model, " ".join(nets)))
        lines.append("%s %s %s" % (name, " ".join(nets), model))
    total = 0.0
    for i, ((a, b), c) in enumerate(sorted(caps.items())):
        for n in (a, b):
            if n not in PORTS:
                raise ExtractError("Magic's capacitor on %s, which is not a port (a floating or unlabelled piece)" % n)
        if a == b or c <= 0:
            raise ExtractError("garbled capacitor %s %s %g" % (a, b, c))
        lines.append("Cw%d %s %s %.7gf" % (i, a, b, c * 1e15))
        total += c
    if total <= 0 or not any("rfin" in k for k in caps):
        raise ExtractError("Magic gave no capacitance on rfin")
    lines.append(".ends %s" % CELL)
    return "\n".join(lines) + "\n"


MAGIC_TCL = """crashbackups stop
drc off
gds flatten true
gds read "{gds}"
load {cell}
select top cell
expand
extract no resistance
extract do aliases
extract all
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o magic.spice
quit -noprompt
"""


def run(cmd, cwd, what):
    p = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=600)
    if p.returncode != 0:
        raise ExtractError("%s failed (exit %d):\n%s" % (what, p.returncode, p.stdout[-2000:]))
    return p.stdout


def extract(gds, work):
    """Runs both tools on gds in the folder work; returns the netlist's text."""
    cir = os.path.join(work, "klayout.cir")
    run(["klayout", "-b", "-r", PDK + "/klayout/tech/lvs/sg13g2.lvs", "-rd", "input=" + gds, "-rd", "topcell=" + CELL,
         "-rd", "target_netlist=" + cir, "-rd", "report=" + os.path.join(work, "klayout.lvsdb"),
         "-rd", "log=" + os.path.join(work, "klayout.log"), "-rd", "run_mode=flat", "-rd", "thr=1",
         "-rd", "net_only=true", "-rd", "top_lvl_pins=true", "-rd", "no_simplify=true"], work, "the KLayout LVS deck")
    if not os.path.exists(cir):
        raise ExtractError("the KLayout LVS deck wrote no netlist")
    with open(os.path.join(work, "magic.tcl"), "w") as f:
        f.write(MAGIC_TCL.format(gds=gds, cell=CELL))
    run(["magic", "-dnull", "-noconsole", "-rcfile", PDK + "/magic/ihp-sg13g2.magicrc", "magic.tcl"], work, "Magic")
    mag = os.path.join(work, "magic.spice")
    if not os.path.exists(mag):
        raise ExtractError("Magic wrote no netlist")
    with open(cir) as f:
        devs = parse_klayout(f.read())
    with open(mag) as f:
        caps = parse_magic(f.read())
    return merge(devs, caps)


def main():
    gds = os.path.join(ROOT, "build", "gds", CELL + ".gds")
    out = os.path.join(ROOT, "build", "extracted", CELL + ".spice")
    if not os.path.exists(gds):
        sys.exit("missing %s: run `make layout` first" % gds)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    work = os.path.join(ROOT, "build", "extract_esd")     # the tools' files, emptied first
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    try:
        text = extract(gds, work)
    except (ExtractError, OSError, subprocess.TimeoutExpired) as e:
        if os.path.exists(out):
            os.remove(out)
        sys.exit("extract_esd: %s" % e)
    with open(out, "w") as f:
        f.write(text)
    caps = [l for l in text.splitlines() if l.startswith("Cw")]
    print("wrote %s: XDP, XDN and %d capacitors (%s)" % (os.path.relpath(out, ROOT), len(caps),
                                                         ", ".join(" ".join(l.split()[1:]) for l in caps)))


if __name__ == "__main__":
    main()
