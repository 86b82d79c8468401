"""The model bench's own parts: source power, the records it reads, and its refusals."""
import importlib.util
import os
import subprocess
import sys

import numpy as np
import pytest

from rfmeas import MeasurementError
from wrfiles import ROOT, write_table

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_open_source_amplitude_of_an_available_power():
    # P_av = V^2 / (8 Rs): -30 dBm from 50 ohm is 20 mV open-circuit amplitude
    assert bench.v_open(-30.0) == pytest.approx(0.02, rel=1e-12)
    assert bench.v_open(-20.0) / bench.v_open(-30.0) == pytest.approx(10 ** 0.5, rel=1e-12)


def test_compression_deck_holds_every_power_in_order():
    deck = bench.compression_deck("* includes\n")
    amps = [float(ln.split()[5]) for ln in deck.splitlines() if ln.startswith("alter @vs[sin]")]
    assert amps == pytest.approx([bench.v_open(p) for p in bench.CMP_PINS_DBM], rel=1e-8)
    assert [ln.split()[1] for ln in deck.splitlines() if ln.startswith("wrdata cmp_")] == \
        [f"cmp_{k}" for k in range(1, len(bench.CMP_PINS_DBM) + 1)]


def tone_records(d, gains_db, tstop=bench.CMP_TSTOP):
    f = bench.F1
    t = np.linspace(0, tstop, 4001)
    for k, (p, g) in enumerate(zip(bench.CMP_PINS_DBM, gains_db), 1):
        a = bench.v_open(p) / 2
        write_table(d / f"cmp_{k}", "time", t, **{"v(rfin)": a * np.sin(2 * np.pi * f * t),
                                                   "v(out)": -a * 10 ** (g / 20) * np.sin(2 * np.pi * f * t)})


def test_tone_amplitudes_of_a_known_sweep(tmp_path):
    gains = np.linspace(19, 17, len(bench.CMP_PINS_DBM))
    tone_records(tmp_path, gains)
    a_in, a_out = bench.tone_amplitudes(tmp_path)
    assert a_in == pytest.approx([bench.v_open(p) / 2 for p in bench.CMP_PINS_DBM], rel=1e-4)
    assert 20 * np.log10(a_out / a_in) == pytest.approx(gains, abs=1e-3)


def test_a_record_cut_short_fails(tmp_path):
    tone_records(tmp_path, np.full(len(bench.CMP_PINS_DBM), 19.0), tstop=bench.CMP_TSTOP / 2)
    with pytest.raises(MeasurementError, match="ends at"):
        bench.tone_amplitudes(tmp_path)


def test_a_missing_record_fails(tmp_path):
    tone_records(tmp_path, np.full(len(bench.CMP_PINS_DBM), 19.0))
    (tmp_path / "cmp_3").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        bench.tone_amplitudes(tmp_path)


def test_missing_model_build_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "OSDI", tmp_path / "lna.osdi")
    with pytest.raises(MeasurementError, match="make model"):
        bench.measure(tmp_path, "header.spice", "cells.spice", 1.2)


def test_bench_outside_signoff_exits_1_with_no_figure():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    p = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], env=env, capture_output=True,
                       text=True)
    assert p.returncode == 1 and p.stdout == "" and "not set" in p.stderr
