"""The whole budget at the typical corner: two ngspice runs and every table (about 1 s; marked slow).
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
                       cwd=ROOT, capture_output=True, text=True, timeout=30)
    assert p.returncode == 0, p.stderr
    for title in ("0. Bias", "1. Match", "2. Noise", "3. Gain", "4. Headroom", "5. Friis"):
        assert title in p.stdout
    r = json.loads(out.read_text())["corners"]["tt"]
    assert 10e-3 < r["gm1"] < 40e-3
    for f in ("1g", "3g", "5g"):
        assert 1.0 < r[f"nf_db_{f}"] < 10.0
        assert 5.0 < r[f"gain_db_{f}"] < 35.0
        assert r[f"s11_db_{f}"] < 0
