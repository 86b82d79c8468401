"""model/lna.va, compiled by OpenVAF and run in ngspice, against the fit's own equations (model/fit.py):
admittance and gain in AC, the noise at the output in .noise, the clamped cubic at DC. Needs openvaf and
ngspice; without them the test fails."""
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import fit
from rfmeas.wrdata import read, vector

ROOT = Path(__file__).resolve().parents[1]
P = {"gin": 21e-3, "cin": 0.25e-12, "lin": 24e-9, "rlin": 12.0, "a0": -9.7, "fn": 5.5e9, "qp": 0.71,
     "tz": -10e-12, "a1": 8.8, "a3": 440.0, "en0": 0.5e-9, "en2": 0.08e-9, "en1": 0.1e-9, "fnoise": 3e9}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH: the model cannot be built or run"
    d = tmp_path_factory.mktemp("va")
    subprocess.run(["openvaf", str(ROOT / "model" / "lna.va"), "-o", str(d / "lna.osdi")], check=True,
                   capture_output=True)
    xt = np.sqrt(P["a1"] / (3 * P["a3"]))
    (d / "va.sp").write_text(f"""* model/lna.va driven by an ideal source at the pin
{fit.card(P, 'lnam')}.options reltol=1e-7 abstol=1e-15 vntol=1e-12
Vin rfin 0 dc 0 ac 1
N1 rfin out 0 lnam
Rl out 0 2k noisy=0
.control
pre_osdi {d / 'lna.osdi'}
set wr_singlescale
set wr_vecnames
ac lin 41 1e9 5e9
let vout = v(out)
let iin = -i(Vin)
wrdata ac.dat vout iin
noise v(out) Vin lin 41 1e9 5e9
setplot noise1
let onoise = onoise_spectrum
wrdata noise.dat onoise
dc Vin {-3 * xt:.6g} {3 * xt:.6g} {xt / 50:.6g}
let vout = v(out)
wrdata dc.dat vout
.endc
.end
""")
    p = subprocess.run(["ngspice", "-b", "va.sp"], cwd=d, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout[-2000:]
    assert "unrecognized parameter" not in p.stdout + p.stderr
    return d


def test_gain_and_admittance_are_the_fits_equations(runs):
    t = read(runs / "ac.dat")
    f = t.scale
    assert np.allclose(vector(t, "vout", True), fit.gain(P, f), rtol=1e-6)
    assert np.allclose(vector(t, "iin", True), fit.admittance(P, f), rtol=1e-6)


def test_output_noise_is_the_pin_noise_through_the_gain(runs):
    t = read(runs / "noise.dat")
    f = t.scale
    en_sq = fit.noise_basis(f) @ np.array([P["en0"], P["en2"], P["en1"]]) ** 2
    assert np.allclose(vector(t, "onoise"), np.sqrt(en_sq) * np.abs(fit.gain(P, f)), rtol=1e-6)


def test_cubic_is_clamped_beyond_its_turning_point(runs):
    t = read(runs / "dc.dat")
    x, y = t.scale, vector(t, "vout")
    xt = np.sqrt(P["a1"] / (3 * P["a3"]))
    xc = np.clip(x, -xt, xt)
    assert np.allclose(y, P["a0"] * (xc - P["a3"] / P["a1"] * xc ** 3), rtol=1e-6, atol=1e-9)
    assert np.all(np.abs(y[np.abs(x) > xt]) == pytest.approx(abs(P["a0"]) * 2 / 3 * xt, rel=1e-6))
