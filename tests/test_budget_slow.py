"""The whole budget at the typical corner: six ngspice runs (tt, and tt at both supply ends) and every table
(about 2 s; marked slow).
Deselect with -m "not slow"."""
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
    p = subprocess.run([sys.executable, "-m", "budget", "--corner", "tt", "--json", str(out)],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    for title in ("0. Bias", "1. Match", "2. Noise", "3. Gain", "4. Headroom", "5. Friis", "6. 3 GHz gain spread"):
        assert title in p.stdout
    assert "mismatch sigma 0.30 dB," in p.stdout and "the default: the last measured" in p.stdout
    j = json.loads(out.read_text())
    r = j["corners"]["tt"]
    assert set(j["supply_ends"]["tt"]) == {"1.08", "1.32"}
    t = j["tally"]["per_corner"]["tt"]
    assert 0 < t["s1"] < 1 and 0 < t["s2"] < 1
    assert t["t_total"] == pytest.approx(t["t_passive"] + t["t_cascode"] + t["t_residue"] + t["t_mismatch"])
    assert any("tally incomplete" in f for f in j["flags"])         # one corner alone is no whole tally
    assert 10e-3 < r["gm1"] < 40e-3
    for f in ("1g", "3g", "5g"):
        assert 1.0 < r[f"nf_db_{f}"] < 10.0
        assert 5.0 < r[f"gain_db_{f}"] < 35.0
        assert r[f"s11_db_{f}"] < 0
