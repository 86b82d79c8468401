"""The loop-gain bench's netlist split: by terminal role, on the schematic cells and on an extracted-style copy."""
import importlib.util
import os
import subprocess
import sys

import pytest

from wrfiles import ROOT

spec = importlib.util.spec_from_file_location("loopgain_bench", ROOT / "benches" / "loopgain.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def cell_text(name):
    return (ROOT / "ip" / f"{name}.spice").read_text()


def instances(text, cell):
    lines = bench.logical_lines(text)
    k0 = next(k for k, ln in enumerate(lines) if ln.lower().startswith(f".subckt {cell}"))
    k1 = next(k for k in range(k0, len(lines)) if lines[k].lower().startswith(".ends"))
    return {ln.split()[0]: ln.split() for ln in lines[k0 + 1:k1]}


@pytest.mark.parametrize("loop, driven, driving", [
    ("mirror", {"XMPD", "XMP1", "XMP2", "XMPC"}, {"XMA2", "XML", "XMPEN"}),
    ("bias", {"XMP1", "XMP2", "XMP3"}, {"XMA2", "XML", "XMS1", "XMPEN"}),
])
def test_schematic_cells_split_by_role(loop, driven, driving):
    cell, _, node = bench.LOOPS[loop]
    text, moved, drivers = bench.split_cell(cell_text(cell), cell, node)
    assert set(moved) == driven and set(drivers) == driving
    inst = instances(text, cell)
    for name in driven:
        assert inst[name][2] == f"{node}_lgb" and inst[name][1] != node     # gate moved, drain kept
    assert inst["XML"][1:3] == [node, node]                                 # the diode stays whole, on a
    assert inst["Vlg"][1:3] == [f"{node}_lgb", node]                       # series source: a to b
    assert inst["Ilg"][1:3] == ["0", node]                                 # shunt source: into a
    # the product cell's file is untouched
    assert f"{node}_lgb" not in cell_text(cell)


EXTRACTED = """* extracted-style lna_mirror: devices renamed, order changed, continuation lines, parasitics
.SUBCKT lna_mirror en iref ib1 ib2 ibc enb vdd vss
M$3 ib1 PG vdd vdd sg13_lv_pmos L=1u W=96u
+ ng=16
X7 pg pg vdd vdd sg13_lv_pmos w=2.4u l=1u ng=1
X1 pd pg vdd vdd sg13_lv_pmos w=24u l=1u ng=4
X2 ib2 pg vdd vdd sg13_lv_pmos w=96u l=1u ng=16
X3 ibc pg vdd vdd sg13_lv_pmos w=12u l=1u ng=2
X4 pg iref tl vss sg13_lv_nmos w=16u l=0.5u ng=4
X5 pg en vdd vdd sg13_lv_pmos w=1u l=0.13u
X6 vdd pd tl vss sg13_lv_nmos w=16u l=0.5u ng=4
C1 pg vss 12.5f
C2 pg vdd 3.1f
.ENDS lna_mirror
"""


def test_extracted_style_netlist_splits_the_same_way():
    text, moved, drivers = bench.split_cell(EXTRACTED, "lna_mirror", "pg")
    assert set(moved) == {"M$3", "X1", "X2", "X3"}
    assert set(drivers) == {"X7", "X4", "X5"}
    inst = instances(text, "lna_mirror")
    assert inst["M$3"][1:5] == ["ib1", "pg_lgb", "vdd", "vdd"] and "ng=16" in inst["M$3"]
    assert inst["C1"][1] == "pg" and inst["C2"][1] == "pg"                 # wiring capacitance stays on a


def test_a_diode_finger_written_source_first_stays_on_the_driving_side():
    # Magic writes a finger's drain and source in either order: lna_bias's ML (4 fingers) came out as two
    # "pb pb vdd vdd" and two "vdd pb pb vdd"; both are the diode, not a gate to drive
    text = EXTRACTED.replace("X7 pg pg vdd vdd sg13_lv_pmos w=2.4u l=1u ng=1",
                             "X7 pg pg vdd vdd sg13_lv_pmos w=1.2u l=1u\nX8 vdd pg pg vdd sg13_lv_pmos w=1.2u l=1u")
    text, moved, drivers = bench.split_cell(text, "lna_mirror", "pg")
    assert set(moved) == {"M$3", "X1", "X2", "X3"}
    assert set(drivers) == {"X7", "X8", "X4", "X5"}
    assert instances(text, "lna_mirror")["X8"][1:4] == ["vdd", "pg", "pg"]


@pytest.mark.parametrize("text, cell, node, message", [
    (EXTRACTED, "lna_bias", "pb", "0 definitions"),
    (EXTRACTED, "lna_mirror", "pq", "net pq not found"),
    (EXTRACTED.replace("sg13_lv_pmos", "sg13_lv_nmos"), "lna_mirror", "pg", "no PMOS gate"),
    (EXTRACTED.replace("X7 pg pg", "X7 px pg").replace("X4 pg", "X4 px").replace("X5 pg", "X5 px"),
     "lna_mirror", "pg", "nothing drives"),
    (EXTRACTED.replace(".ENDS lna_mirror", ""), "lna_mirror", "pg", "no .ends"),
    (EXTRACTED.replace("C1 pg vss", "C1 pg_lgb vss"), "lna_mirror", "pg", "already exists"),
    (EXTRACTED.replace("X1 pd pg", "X1 pd pg__2"), "lna_mirror", "pg", "cut into pieces"),
])
def test_netlist_that_cannot_be_split_fails(text, cell, node, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.split_cell(text, cell, node)


def test_outside_signoff_the_bench_fails_with_no_figure(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    p = subprocess.run([sys.executable, str(ROOT / "benches" / "loopgain.py"), "bias"], cwd=tmp_path, env=env,
                       capture_output=True, text=True)
    assert (p.returncode, p.stdout) == (1, "") and "not set" in p.stderr
    p = subprocess.run([sys.executable, str(ROOT / "benches" / "loopgain.py"), "dc"], cwd=tmp_path, env=env,
                       capture_output=True, text=True)
    assert (p.returncode, p.stdout) == (1, "") and "usage" in p.stderr


def test_failed_simulation_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cell_text("lna_mirror"))            # lna_bias missing: ngspice cannot build the top
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist))
    p = subprocess.run([sys.executable, str(ROOT / "benches" / "loopgain.py"), "mirror"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert (p.returncode, p.stdout) == (1, "")
    # the failed run's own message (ngspice exits 1 and names the missing cell), not a later reader's
    assert "loopgain: error: ngspice run lg_mirror_v failed (exit 1)" in p.stderr, p.stderr
    assert "unknown subckt" in p.stderr and str(tmp_path / "lg_mirror_v.log") in p.stderr
