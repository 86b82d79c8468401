"""Loop gain of a drain equalizer, by double injection at the PMOS gate line that its amplifier drives.

    python3 benches/loopgain.py bias     lna_bias:   MA1/MA2 with ML drive PB, the gates of MP1, MP2, MP3
    python3 benches/loopgain.py mirror   lna_mirror: MA1/MA2 with ML drive PG, the gates of MPD, MP1, MP2, MPC

A command bench (signoff): it reads the cells from $SIGNOFF_NETLIST (schematic or extracted), and in a copy of
them, never in the product cell, splits the gate line in two: the driving side a keeps every terminal but the
gates of the MOS with neither drain nor source on the line itself (ML's diode, MA2's drain, the EN pull-up and, in
lna_bias, the start-up kick stay on a; Magic writes a finger's drain and source in either order, so a diode's
finger may come as source on the line: it stays on a too; extracted capacitance on the line stays on a too, which does not change T: a shunt
load counts the same on either side of the break), and the driven side b takes those gates. Devices are found
by their terminals (d g s b) and model, not by name, so an extracted cell with renamed devices splits the same
way; a line cut into RC pieces (NET__*) is refused. Between them a series probe source, 0 V DC, and into a a shunt one, 0 A DC, so the operating point
is the closed loop's. Two AC runs of the whole LNA as the ac bench has it (50 ohm source AC-coupled, the stated
load, EN through 1 kohm, the ideal supply): run V with 1 V in the series source, run I with 1 A in the shunt one.
rfmeas.loopgain turns them into T (Tian's formula) and its margins.

Prints lg_<loop>_pm_deg, lg_<loop>_gm_db, lg_<loop>_fu_mhz (unity-gain frequency), lg_<loop>_t0_db (loop gain
at the lowest frequency), i1_ma and i2_ma; all on stdout as `name = value`, messages on stderr. Exits 1, with
no figure, when a simulation or a measurement fails.
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np                                     # noqa: E402

from rfmeas.bias import check_bias                     # noqa: E402
from rfmeas.errors import MeasurementError             # noqa: E402
from rfmeas.loopgain import margins, tian              # noqa: E402
from rfmeas.spicerun import command_main, simulate     # noqa: E402
from rfmeas.wrdata import read, vector                 # noqa: E402

# loop name -> (cell, instance of the cell in ip/lna.spice, gate line)
LOOPS = {"bias": ("lna_bias", "xbias", "pb"), "mirror": ("lna_mirror", "xmir", "pg")}
SWEEP = "dec 40 1e3 20e9"          # 1 kHz (the DC loop gain) to 20 GHz (well below 0 dB: |T| falling)
BIAS_TOL = 1e-6                    # the two runs must stand at one operating point (relative)


class BenchError(MeasurementError):
    """The netlist or a simulation cannot give the loop."""


def logical_lines(text):
    """SPICE lines with '+' continuations joined; comments and blank lines dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def mos_terminals(line):
    """(name, [d, g, s, b], model) of a MOS instance line (X or M) of the kit's sg13 devices, else None."""
    words = line.split()
    if words[0][0].lower() not in "xm":
        return None
    pos = [w for w in words[1:] if "=" not in w]
    if len(pos) != 5:
        return None
    model = pos[-1].lower()
    if not re.search(r"(nmos|pmos)", model):
        return None
    return words[0], pos[:4], model


def split_cell(netlist_text, cell, node):
    """The netlist with CELL's line NODE split: MOS gates with neither drain nor source on NODE go to NODE_lgb
    (a MOS is symmetric: an extracted diode finger may have its source written on NODE), and the probe
    (series Vlg from NODE to NODE_lgb, shunt Ilg into NODE, both with AC magnitudes {lg_vac}, {lg_iac}) added.
    Returns the new text and the names of the moved gates' devices."""
    lines = logical_lines(netlist_text)
    start = [k for k, ln in enumerate(lines) if ln.split()[0].lower() == ".subckt" and len(ln.split()) > 1
             and ln.split()[1].lower() == cell]
    if len(start) != 1:
        raise BenchError(f"netlist: {len(start)} definitions of .subckt {cell}, one expected")
    k0 = start[0]
    ends = [k for k in range(k0 + 1, len(lines)) if lines[k].split()[0].lower() == ".ends"]
    if not ends:
        raise BenchError(f"netlist: .subckt {cell} has no .ends")
    k1 = ends[0]
    b = f"{node}_lgb"
    nets = set()
    moved, driving = [], []
    for k in range(k0 + 1, k1):
        words = lines[k].split()
        nets.update(w.lower() for w in words[1:] if "=" not in w)
        mos = mos_terminals(lines[k])
        if mos is None:
            continue
        name, (d, g, s, bulk), model = mos
        if g.lower() == node and node not in (d.lower(), s.lower()):
            if words[2] != g:                  # terminals follow the name in the order d g s b
                raise BenchError(f"netlist: {name}: terminals do not follow its name ({lines[k]})")
            words[2] = b
            lines[k] = " ".join(words)
            moved.append((name, model))
        elif node in (d.lower(), g.lower(), s.lower()):
            driving.append(name)
    if node not in nets:
        raise BenchError(f"netlist: net {node} not found in .subckt {cell}")
    if b in nets:
        raise BenchError(f"netlist: net {b} already exists in .subckt {cell}")
    pieces = sorted(n for n in nets if n.startswith(f"{node}__"))
    if pieces:                                 # an RC extraction cuts the line into pieces: no single break
        raise BenchError(f"netlist: {node} is cut into pieces {pieces[:3]} (RC extraction); the break needs "
                         "one node (extract capacitance only)")
    if not any("pmos" in m for _, m in moved):
        raise BenchError(f"netlist: no PMOS gate on {node} in .subckt {cell} to drive beyond the break")
    if not driving:
        raise BenchError(f"netlist: nothing drives {node} in .subckt {cell} (no drain on it)")
    probe = [f"* loop-gain probe (bench copy only): series source a -> b, shunt source into a",
             f"Vlg {b} {node} dc 0 ac {{lg_vac}}",
             f"Ilg 0 {node} dc 0 ac {{lg_iac}}"]
    lines[k1:k1] = probe
    return "\n".join(lines) + "\n", [n for n, _ in moved], driving


def deck(header, cells, top, inst, node, vac, iac, out):
    a, b, v = f"xdut.{inst}.{node}", f"xdut.{inst}.{node}_lgb", f"v.xdut.{inst}.vlg"
    return f"""* loop gain of {inst}.{node}, run {'V' if vac else 'I'}
.include {header}
.include {cells}
.include {top}
.param lg_vac={vac} lg_iac={iac}
Vdd  vdd 0 {{vdd}}
Ren  vdd en 1k
Vs   src 0 dc 0 ac 0
Rs   src sa 50
Cblk sa rfin 10p
Xdut rfin out en vdd 0 lna
Rl   out 0 2k
Cl   out 0 200f
.control
set wr_singlescale
set wr_vecnames
op
let i1 = i(l.xdut.xls1.lser)
let i2 = i(l.xdut.xld2.lser)
let vline = v({a})
wrdata {out}_bias.dat i1 i2 vline
ac {SWEEP}
let va = v({a})
let vb = v({b})
let iab = -i({v})
wrdata {out}.dat va vb iab
.endc
.end
"""


def measure(loop, run, header, netlist):
    cell, inst, node = LOOPS[loop]
    text, moved, driving = split_cell(Path(netlist).read_text(errors="replace"), cell, node)
    print(f"loopgain {loop}: {cell}.{node} split; driven side: {' '.join(moved)}; driving side: "
          f"{' '.join(driving)}", file=sys.stderr)
    cells = run / f"lg_{loop}_cells.spice"
    cells.write_text(text)
    top = ROOT / "ip" / "lna.spice"
    for tag, vac, iac in (("v", 1, 0), ("i", 0, 1)):
        simulate(run, f"lg_{loop}_{tag}", deck(header, cells.name, top, inst, node, vac, iac, f"lg_{loop}_{tag}"))
    bias = [read_op(run / f"lg_{loop}_{tag}_bias.dat") for tag in ("v", "i")]
    for name in bias[0]:
        if abs(bias[0][name] - bias[1][name]) > BIAS_TOL * max(abs(bias[0][name]), 1e-9):
            raise BenchError(f"operating point: {name} differs between run V ({bias[0][name]:.9g}) and run I "
                             f"({bias[1][name]:.9g})")
    check_bias(bias[0]["i1"], bias[0]["i2"])
    tv, ti = read(run / f"lg_{loop}_v.dat"), read(run / f"lg_{loop}_i.dat")
    if len(tv.scale) != len(ti.scale) or np.any(tv.scale != ti.scale):
        raise BenchError("the two AC runs have different sweeps")
    t = tian(vector(tv, "va", True), vector(tv, "vb", True), vector(ti, "iab", True))
    m = margins(tv.scale, t)
    p = f"lg_{loop}_"
    return {p + "pm_deg": m["pm_deg"], p + "gm_db": m["gm_db"], p + "fu_mhz": m["fu_hz"] / 1e6,
            p + "t0_db": m["t0_db"], "i1_ma": bias[0]["i1"] * 1e3, "i2_ma": bias[0]["i2"] * 1e3}


def read_op(path):
    """The one operating point that a run wrote (i1, i2, and the gate line's voltage), as floats."""
    t = read(path, min_rows=1)
    out = {}
    for name in ("i1", "i2", "vline"):
        v = vector(t, name)
        if len(v) != 1:
            raise BenchError(f"{path}: {len(v)} rows, one operating point expected")
        out[name] = float(v[0])
    return out


def main(argv):
    if len(argv) != 1 or argv[0] not in LOOPS:
        print(f"usage: loopgain.py {{{'|'.join(LOOPS)}}}", file=sys.stderr)
        return 1
    loop = argv[0]
    return command_main("loopgain", ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"),
                        lambda env: measure(loop, Path(env["SIGNOFF_DIR"]), env["SIGNOFF_HEADER"],
                                            env["SIGNOFF_NETLIST"]))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
