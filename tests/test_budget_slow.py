"""The whole budget at the typical corner: ngspice runs of tt and tt at both supply ends, the power-down .op and its
ten mismatch samples, and every table (a few seconds; marked slow). Deselect with -m "not slow"."""
import json
import subprocess
import sys
import warnings

import pytest

from budget.netlist import ROOT

with warnings.catch_warnings():                 # the mark is not registered in a pytest ini
    warnings.simplefilter("ignore", pytest.PytestUnknownMarkWarning)
    slow = pytest.mark.slow


@slow
def test_whole_budget_at_tt(tmp_path):
    out = tmp_path / "budget.json"
    case = ROOT / "tests" / "cases" / "budget_sigma.csv"
    p = subprocess.run([sys.executable, "-m", "budget", "--corner", "tt", "--json", str(out), "--sigma-csv", str(case)],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    for title in ("0. Bias", "1. Match", "2. Noise", "3. Gain", "4. Headroom", "5. Friis", "6. 3 GHz gain's mismatch",
                  "7. 3 GHz gain spread", "8. Power-down current"):
        assert title in p.stdout
    assert "Test case of budget/measured.py" in p.stdout and "not measured" in p.stdout
    j = json.loads(out.read_text())
    r = j["corners"]["tt"]
    assert set(j["supply_ends"]["tt"]) == {"1.08", "1.32"}
    tl = j["tally"]
    assert tl["total_db"] == pytest.approx(0 + 6 * r["mm_rss_db"])          # one corner: no spread, 3 + 3 sigma
    assert any("tally incomplete" in f for f in j["flags"])                  # one corner alone is no whole tally
    assert 0.05 < r["mm_rss_db"] < 0.5 and 2 < r["mm_g1"] < 8 and 2 < r["mm_g2"] < 8
    assert r["mm_m"] == pytest.approx(4, rel=0.02)
    o = j["off"]
    assert 0.1e-6 < o["ip"] < 10e-6 and o["counted"] <= o["ip"] * 1.05
    assert o["spread"]["least"] <= o["ip"] * 1.2 and len(o["samples"]) == 10
    assert 10e-3 < r["gm1"] < 40e-3
    for f in ("1g", "3g", "5g"):
        assert 1.0 < r[f"nf_db_{f}"] < 10.0
        assert 5.0 < r[f"gain_db_{f}"] < 35.0
        assert r[f"s11_db_{f}"] < 0
