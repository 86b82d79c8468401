"""The large-tone bench's deck and devices, without a simulator: the source's amplitude for its available power,
the whole IP (with Ls1) on the bench's circuit, every MOS terminal's node saved and written, and the schematic
cells' MOS enumerated as ngspice names them."""
import importlib.util
import os
import re
import subprocess
import sys

import pytest

from rfmeas.esd_tone import enumerate_mos, node_names
from wrfiles import ROOT

spec = importlib.util.spec_from_file_location("esd_tone_bench", ROOT / "benches" / "esd_tone.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CELLS = ("lna_bias", "lna_mirror", "lna_cg", "lna_cs", "lna_decap", "lna_esd")


@pytest.mark.parametrize("dbm,volts", [(10, 2.0), (0, 0.632456), (-10, 0.2)])
def test_open_circuit_amplitude_of_an_available_power(dbm, volts):
    # P = A^2 / (8 R): +10 dBm from 50 ohm is 2 V open-circuit, 1 V peak across a matched 50 ohm
    assert bench.amplitude(dbm) == pytest.approx(volts, rel=1e-5)


def schematic_devices():
    files = [ROOT / "ip" / f"{c}.spice" for c in CELLS] + [ROOT / "ip" / "lna.spice"]
    return enumerate_mos(files, "lna", bench.TOP_NODES)


def test_schematic_devices_are_every_mos_of_the_cells():
    devs = schematic_devices()
    count = sum(len(re.findall(r"^X\S+(\s+\S+){4}\s+sg13_lv_[np]mos", (ROOT / "ip" / f"{c}.spice").read_text(),
                               re.M | re.I)) for c in CELLS)
    assert len(devs) == count > 50
    m1 = [d for d in devs if d.name == "xdut.xcg.xm1a"]
    assert m1 and m1[0].nodes == ("xdut.d1", "xdut.xcg.g1", "rfin", "0")


def test_deck_saves_and_writes_every_terminal_node():
    nodes = node_names(schematic_devices())
    text = bench.deck("HEADER", "NETLIST", "on", 1.2, nodes, 10, 3e9)
    saved = re.findall(r"v\(([^)]+)\)", "\n".join(ln for ln in text.splitlines() if ln.startswith("save")))
    written = re.findall(r"v\(([^)]+)\)", "\n".join(ln for ln in text.splitlines() if ln.startswith("wrdata")))
    assert set(nodes) <= set(saved) and sorted(written) == sorted(nodes)
    assert "Xdut rfin out en vdd 0 lna" in text and f".include {ROOT / 'ip' / 'lna.spice'}" in text
    assert re.search(r"^Vs\s+src 0 dc 0 sin\(0 2 3e\+?0?9\)", text, re.M)
    assert re.search(r"^Cblk a rfin 10p", text, re.M) and re.search(r"^Rl\s+out 0 2k", text, re.M)
    assert re.search(r"^Cl\s+out 0 200f", text, re.M) and re.search(r"^Vdd\s+vdd 0 1.2", text, re.M)


def test_bench_without_signoff_environment_gives_no_figure():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    r = subprocess.run([sys.executable, str(ROOT / "benches" / "esd_tone.py")], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert r.returncode == 1 and r.stdout == "" and "SIGNOFF_DIR" in r.stderr
