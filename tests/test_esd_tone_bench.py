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


def tran_stop(text):
    """The end time of the deck's tran line."""
    (line,) = [ln for ln in text.splitlines() if ln.startswith("tran ")]
    return float(line.split()[2])


def test_run_ends_after_the_settling_periods_and_two_windows():
    # 165 periods at 3 GHz and two windows of 30: 75 ns; at 1 GHz, 90 periods and two windows of 10: 110 ns
    assert bench.t_stop(3e9, 165) == pytest.approx(75e-9, rel=1e-12)
    assert bench.t_stop(1e9, 90) == pytest.approx(110e-9, rel=1e-12)
    for state in ("on", "off"):
        text = bench.deck("HEADER", "NETLIST", state, 1.2, ["rfin"], bench.PIN_DBM, bench.F_TONE)
        assert tran_stop(text) == pytest.approx(bench.t_stop(bench.F_TONE, bench.SETTLE_PERIODS[state]), rel=1e-8)


class FakeRuns:
    """simulate, read_record, settled_figures and read of the bench, faked: the first `unsettled` runs are found
    not settled; the end time of every deck run is kept."""

    def __init__(self, monkeypatch, unsettled):
        from rfmeas.esd_tone import NotSettledError
        self.stops, self.unsettled, self.error = [], unsettled, NotSettledError
        monkeypatch.setattr(bench, "simulate", lambda run, name, text: self.stops.append(tran_stop(text)))
        monkeypatch.setattr(bench, "read_record", lambda *a: (None, {}, {}))
        monkeypatch.setattr(bench, "settled_figures", self.settled)
        monkeypatch.setattr(bench, "read", lambda path: type("T", (), {"vecs": {k: [1e-3] for k in
                                                                            ("ils1", "ild2", "idd")}})())

    def settled(self, *args):
        if len(self.stops) <= self.unsettled:
            raise self.error("not settled: faked")
        pairs = {"vgs": 1.2, "vgd": 1.1, "vds": 1.0, "vgb": 0.5}
        return {"xdut.m1": pairs}, {k: 1e-3 for k in bench.CURRENTS}


def test_a_state_not_settled_runs_once_more_with_twice_its_periods(tmp_path, monkeypatch):
    runs = FakeRuns(monkeypatch, unsettled=1)
    figs, _ = bench.run_state(tmp_path, "H", "N", "on", 1.2, [], [], bench.PIN_DBM, bench.F_TONE)
    settle = bench.SETTLE_PERIODS["on"]
    assert runs.stops == pytest.approx([bench.t_stop(bench.F_TONE, settle),
                                        bench.t_stop(bench.F_TONE, bench.RETRY_FACTOR * settle)], rel=1e-8)
    assert figs["tone_on_vmax_v"] == 1.2


def test_a_state_still_not_settled_fails(tmp_path, monkeypatch):
    runs = FakeRuns(monkeypatch, unsettled=2)
    with pytest.raises(runs.error, match="not settled"):
        bench.run_state(tmp_path, "H", "N", "off", 0.0, [], [], bench.PIN_DBM, bench.F_TONE)
    assert len(runs.stops) == 2


def test_a_settled_state_runs_once(tmp_path, monkeypatch):
    runs = FakeRuns(monkeypatch, unsettled=0)
    bench.run_state(tmp_path, "H", "N", "off", 0.0, [], [], bench.PIN_DBM, bench.F_TONE)
    assert runs.stops == pytest.approx([bench.t_stop(bench.F_TONE, bench.SETTLE_PERIODS["off"])], rel=1e-8)
