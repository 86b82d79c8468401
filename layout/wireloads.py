"""The inter-block wire loads of ip/lna.spice, measured on lna_core's extraction: writes ip/lna_wires.spice.

Run as `python3 layout/wireloads.py` from the project's root after `make layout` (make wireloads does both). It
runs `signoff extract` on lna_core (signoff/lna_core.toml) and on each of its five leaves (signoff/CELL.toml), so
that all six netlists are Magic's, extracted alike (capacitance only, every coupling kept), and then, for each net
of ip/lna.spice's top level that lna_core holds (iref, ib1, ib2, ibc, enb, d1 between the leaves; rfin, out, pk,
en, vdd, vss at its ports):
  - its whole capacitance in lna_core's extraction (to every other net) less its whole capacitance in each leaf's
    own extraction (the leaf's port on that net): what the wiring between the leaves adds, and what the leaves add
    to each other where they meet;
  - of that, the part between two such top-level nets (their coupling in lna_core less theirs in every leaf) is
    written as a capacitor between the two; the rest (to VSS and to nets inside the leaves, which ip/lna.spice
    can't reach) as a capacitor to VSS.
A leaf's own nets take lna_core's names for them: a port the net of the instance's pin, an inner net the name
Magic gives it in lna_core (instance, underscore, net: xcg_g1). Nets that Magic could not name (floating
fragments, net_*) enter only the whole capacitances, where they cancel.
"""
import datetime
import os
import re
import subprocess
import sys
import textwrap

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import plan  # noqa: E402

ROOT = plan.root()
CORE = "lna_core"
TOP = ("rfin", "out", "pk", "en", "vdd", "vss", "iref", "ib1", "ib2", "ibc", "enb", "d1")
MIN_FF = 0.05       # couplings under this many fF between two top-level nets go to VSS with the rest
OUT = os.path.join(ROOT, "ip", "lna_wires.spice")


def subckt(path, cell):
    """(ports, [(words, line)] of the element lines) of subcircuit CELL in a netlist, lower-case names; comments
    and blank lines left out. ValueError if the subcircuit is missing or not closed by .ends."""
    ports, body = None, []
    with open(path) as f:
        for line in f:
            w = line.split()
            if not w or w[0].startswith("*"):
                continue
            key = w[0].lower()
            if key == ".subckt" and len(w) > 1 and w[1].lower() == cell:
                ports = [x.lower() for x in w[2:] if "=" not in x]
            elif key == ".ends" and ports is not None:
                return ports, body
            elif ports is not None:
                body.append((w, line))
    raise ValueError("%s: no complete subcircuit %s" % (path, cell))


def read_caps(path, cell):
    """{(a, b): farads} of the capacitors in subcircuit CELL of an extracted netlist, a < b, lower-case names,
    parallel capacitors summed, none from a net to itself; and the subcircuit's ports."""
    ports, body = subckt(path, cell)
    caps = {}
    for w, line in body:
        if w[0].lower().startswith("c"):
            if len(w) < 4:
                raise ValueError("%s: garbled capacitor: %s" % (path, line.strip()))
            a, b = sorted((w[1].lower(), w[2].lower()))
            if a != b:
                caps[(a, b)] = caps.get((a, b), 0.0) + plan_value(w[3], path)
    return caps, ports


def plan_value(text, path):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpna]?)", text.lower())
    if not m:
        raise ValueError("%s: not a capacitance: %s" % (path, text))
    return float(m.group(1)) * {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}[m.group(2)]


def instances(path, cell):
    """[(instance, [nets], subcircuit)] of subcircuit CELL in a schematic (its X lines), lower-case."""
    out = []
    for w, _ in subckt(path, cell)[1]:
        if w[0].lower().startswith("x"):
            pos = [x.lower() for x in w if "=" not in x]
            out.append((pos[0], pos[1:-1], pos[-1]))
    return out


def renamed(caps, ports, inst, nets):
    """A leaf's capacitors on lna_core's names: its ports as the instance's nets, its inner nets as Magic names them
    in the core (instance_net); floating fragments (net_*) keep a name of their own."""
    if len(ports) != len(nets):
        raise ValueError("%s: %d ports in its extraction, %d nets on its instance" % (inst, len(ports), len(nets)))
    name = dict(zip(ports, nets))

    def core(n):
        if n in name:
            return name[n]
        return "%s:%s" % (inst, n) if n.startswith("net_") else "%s_%s" % (inst, n)
    out = {}
    for (a, b), v in caps.items():
        a, b = sorted((core(a), core(b)))
        if a != b:
            out[(a, b)] = out.get((a, b), 0.0) + v
    return out


def totals(caps):
    t = {}
    for (a, b), v in caps.items():
        t[a] = t.get(a, 0.0) + v
        t[b] = t.get(b, 0.0) + v
    return t


def wire_loads(core, leaves, top=TOP, min_f=MIN_FF * 1e-15):
    """core: lna_core's capacitors; leaves: each leaf's, renamed. Returns ({net: to VSS}, {(a, b): coupling}) in
    farads, for the top-level nets that the core holds (vss excluded from the first). A coupling under min_f, or
    negative (the leaves' own coupling shielded by the wiring), stays in the two nets' parts to VSS, so that each
    net's whole added capacitance is kept."""
    tc = totals(core)
    tl = {}
    for caps in leaves:
        for n, v in totals(caps).items():
            tl[n] = tl.get(n, 0.0) + v
    pair = {}
    for (a, b), v in core.items():
        if a in top and b in top and "vss" not in (a, b):
            pair[(a, b)] = pair.get((a, b), 0.0) + v
    for caps in leaves:
        for (a, b), v in caps.items():
            if a in top and b in top and "vss" not in (a, b):
                pair[(a, b)] = pair.get((a, b), 0.0) - v
    coupling = {k: v for k, v in pair.items() if v >= min_f}     # a negative one (shielding) goes to VSS too
    to_vss = {}
    for n in top:
        if n == "vss" or n not in tc:
            continue
        d = tc[n] - tl.get(n, 0.0)
        d -= sum(v for (a, b), v in coupling.items() if n in (a, b))
        to_vss[n] = d
    return to_vss, coupling


def inner(core, leaves, top=TOP, min_f=MIN_FF * 1e-15):
    """{net: farads} added on the leaves' inner nets (named, not top-level), over min_f: what ip/lna.spice can't
    hold, for the record."""
    tc, tl = totals(core), {}
    for caps in leaves:
        for n, v in totals(caps).items():
            tl[n] = tl.get(n, 0.0) + v
    out = {}
    for n in set(tc) | set(tl):
        if n not in top and ":" not in n and not n.startswith("net_"):
            d = tc.get(n, 0.0) - tl.get(n, 0.0)
            if abs(d) >= min_f:
                out[n] = d
    return out


def write(path, to_vss, coupling, estimates, source, inner_nets=None):
    """The generated include: one capacitor a line, with the estimate it replaces as a comment."""
    lines = ["* Inter-block wire loads of ip/lna.spice (included inside subcircuit lna). GENERATED by",
             "* `python3 layout/wireloads.py` (make wireloads); do not edit."]
    lines += ["* " + ln for ln in textwrap.wrap(source, 110)]
    lines += ["* Each net's capacitance in lna_core's Magic extraction less what the leaves' own extractions hold on",
              "* it: between two top-level nets as their coupling, the rest (to VSS and to nets inside the leaves) to",
              "* VSS. Comments: the hand estimate that stood in ip/lna.spice before (wire to substrate, L-shaped "
              "route)."]
    for n in [n for n in TOP if n in to_vss] + sorted(n for n in to_vss if n not in TOP):
        est = estimates.get(n)
        lines.append("Cw_%-5s %-5s vss %.4gf%s" % (n, n, to_vss[n] * 1e15,
                                                     "" if est is None else "   ; estimate %gf" % est))
    for (a, b), v in sorted(coupling.items()):
        lines.append("Cw_%s_%s %s %s %.4gf" % (a, b, a, b, v * 1e15))
    if inner_nets:
        text = "Not held here (nets inside the leaves, which lna_core's own row simulates): " + ", ".join(
            "%s %+.2f fF" % (n, v * 1e15) for n, v in sorted(inner_nets.items()))
        lines += ["* " + ln for ln in textwrap.wrap(text, 110)]
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def estimates(path, generated):
    """The hand estimates, fF, for the comparison: ip/lna.spice's own Cw_NET NET vss VALUE lines (generated False),
    or the '; estimate' comments that carry them on in the generated file (generated True)."""
    out = {}
    with open(path) as f:
        for line in f:
            m = re.match(r"\s*Cw_(\w+)\s+(\w+)\s+vss\s+([-\d.e]+)f(?:\s*;\s*estimate\s+([\d.]+)f)?", line)
            if m and m.group(1) == m.group(2) and (m.group(4) or not generated):
                out[m.group(1)] = float(m.group(4) if generated else m.group(3))
    return out


def extract(config, cell):
    """`signoff extract CONFIG CELL`: build/extracted/CELL.spice, Magic's netlist of the drawn cell."""
    r = subprocess.run(["signoff", "extract", config, cell], cwd=ROOT, capture_output=True, text=True)
    path = os.path.join(ROOT, "build", "extracted", cell + ".spice")
    if r.returncode != 0 or not os.path.exists(path):
        raise SystemExit("signoff extract %s %s failed:\n%s%s" % (config, cell, r.stdout, r.stderr))
    return path


def body(path):
    """The element lines of a wire-load file (its comment header left out), each split into its words."""
    with open(path) as f:
        return [ln.split(";")[0].split() for ln in f if ln.strip() and not ln.startswith("*")]


def check(fresh, committed):
    """Exit 1 unless the fresh file holds the committed one's elements, with values within 1 % or 0.02 fF."""
    a, b = body(fresh), body(committed)
    bad = [] if len(a) == len(b) else ["%d elements fresh, %d committed" % (len(a), len(b))]
    for x, y in zip(a, b):
        same = x[:3] == y[:3]
        if same:
            vx, vy = (float(w.rstrip("f")) for w in (x[3], y[3]))
            same = abs(vx - vy) <= max(0.01 * abs(vy), 0.02)
        if not same:
            bad.append("fresh %s, committed %s" % (" ".join(x), " ".join(y)))
    if bad:
        raise SystemExit("wireloads: %s is not what lna_core's extraction gives now (make wireloads, then commit):\n  %s"
                         % (os.path.relpath(committed, ROOT), "\n  ".join(bad)))
    print("wireloads: %s matches lna_core's extraction (%d elements)" % (os.path.relpath(committed, ROOT), len(a)))


def main():
    out = OUT
    if sys.argv[1:] == ["--check"]:
        out = os.path.join(ROOT, "build", "lna_wires.fresh.spice")
    elif sys.argv[1:]:
        raise SystemExit("usage: python3 layout/wireloads.py [--check]")
    rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    core_path = extract("signoff/lna_core.toml", CORE)
    core, ports = read_caps(core_path, CORE)
    leaves = []
    for inst, nets, cell in instances(os.path.join(ROOT, "ip", "lna_core.spice"), CORE):
        caps, lports = read_caps(extract("signoff/%s.toml" % cell, cell), cell)
        leaves.append(renamed(caps, lports, inst, nets))
    to_vss, coupling = wire_loads(core, leaves)
    old = os.path.join(ROOT, "ip", "lna.spice")
    est = estimates(OUT, True) if os.path.exists(OUT) else {}
    est = est or estimates(old, False)
    src = "From `signoff extract` of lna_core and its five leaves, %s, at git revision %s." % (
        datetime.date.today().isoformat(), rev.stdout.strip() or "unknown")
    write(out, to_vss, coupling, est, src, inner(core, leaves))
    if out != OUT:
        return check(out, OUT)
    print("wrote %s" % os.path.relpath(OUT, ROOT))
    print("  net    measured_fF  estimate_fF")
    for n in TOP:
        if n in to_vss:
            print("  %-6s %10.2f %12s" % (n, to_vss[n] * 1e15, "%.1f" % est[n] if n in est else "-"))
    for (a, b), v in sorted(coupling.items()):
        print("  %s-%s coupling %.2f fF" % (a, b, v * 1e15))


if __name__ == "__main__":
    main()
