"""The model's fit (model/fit.py) on records with known answers, and its refusals: records built with the fit's
own equations, and the AC run of an R-L-C network in the model bench's own deck, read as the bench reads it."""
import importlib.util
import shutil

import numpy as np
import pytest

from model import fit
from rfmeas import FitError, SweepError
from rfmeas.spicerun import simulate
from wrfiles import ROOT

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

F = np.linspace(0.5e9, 6e9, 111)             # the ac and noise benches' sweep
Y_TRUE = {"gin": 21e-3, "cin": 0.25e-12, "lin": 24e-9, "rlin": 12.0}
H_TRUE = {"a0": -9.7, "fn": 5.5e9, "qp": 0.71, "tz": -10e-12}


def test_admittance_fit_recovers_a_known_network():
    p = fit.fit_admittance(F, fit.admittance(Y_TRUE, F))
    for k, v in Y_TRUE.items():
        assert p[k] == pytest.approx(v, rel=1e-4), k
    assert p["zin_err_ohm"] < 1e-3


def test_admittance_fit_refuses_a_network_of_another_form():
    # a series resonance at 3 GHz in the pin: no shunt G, C and series R-L branch comes within 5 ohm
    s = 2j * np.pi * F
    w0 = 2 * np.pi * 3e9
    z = 50 + s * 10e-9 + 1 / (s * (1 / (w0 ** 2 * 10e-9)))
    with pytest.raises(FitError, match="worst Zin error"):
        fit.fit_admittance(F, 1 / z)


@pytest.mark.parametrize("tz", [-10e-12, 15e-12, 0.0])      # zero in either half-plane, or none
def test_gain_fit_recovers_a_known_response(tz):
    h = dict(H_TRUE, tz=tz)
    p = fit.fit_gain(F, fit.gain(h, F))
    assert p["a0"] == pytest.approx(h["a0"], rel=1e-4)      # the sign of an inverting amplifier kept
    assert p["fn"] == pytest.approx(h["fn"], rel=1e-4)
    assert p["qp"] == pytest.approx(h["qp"], rel=1e-4)
    assert p["tz"] == pytest.approx(tz, abs=1e-15)
    assert p["gain_err_db"] < 1e-3 and p["phase_err_deg"] < 1e-2


def test_gain_fit_keeps_a_non_inverting_sign():
    p = fit.fit_gain(F, fit.gain(dict(H_TRUE, a0=4.0), F))
    assert p["a0"] == pytest.approx(4.0, rel=1e-4)


def test_gain_fit_refuses_a_notch():
    s = 2j * np.pi * F
    w0 = 2 * np.pi * 3e9
    notch = -10 * (1 + (s / w0) ** 2 + s / (w0 * 20)) / (1 + s / (w0 * 0.5) + (s / w0) ** 2)
    with pytest.raises(FitError, match="gain fit: worst error"):
        fit.fit_gain(F, notch)


def test_gain_fit_refuses_a_sweep_short_of_the_band():
    f = np.linspace(0.5e9, 4.5e9, 81)
    with pytest.raises(SweepError, match="does not cover"):
        fit.fit_gain(f, fit.gain(H_TRUE, f))


def test_gain_fit_refuses_a_garbled_record():
    av = fit.gain(H_TRUE, F)
    av[50] = np.nan
    with pytest.raises(SweepError, match="non-finite"):
        fit.fit_gain(F, av)


def noise_record(en0, en2, en1):
    """Output noise (V/sqrt(Hz)) of the amplifier whose pin noise is en0^2 + en2^2 (f/3G)^2 + en1^2 (3G/f)^2."""
    av = fit.gain(H_TRUE, F)
    en_sq = en0 ** 2 + en2 ** 2 * (F / 3e9) ** 2 + en1 ** 2 * (3e9 / F) ** 2
    return np.sqrt(en_sq) * np.abs(av), av


def test_noise_fit_recovers_the_three_parts():
    onoise, av = noise_record(0.5e-9, 0.08e-9, 0.1e-9)
    p = fit.fit_noise(F, onoise, av)
    assert p["en0"] == pytest.approx(0.5e-9, rel=1e-6)
    assert p["en2"] == pytest.approx(0.08e-9, rel=1e-6)
    assert p["en1"] == pytest.approx(0.1e-9, rel=1e-6)


def test_noise_fit_refuses_a_resonant_noise_bump():
    onoise, av = noise_record(0.5e-9, 0.0, 0.0)
    onoise = onoise * (1 + 2 * np.exp(-((F - 3e9) / 0.2e9) ** 2))
    with pytest.raises(FitError, match="noise fit"):
        fit.fit_noise(F, onoise, av)


def test_noise_fit_refuses_no_noise():
    onoise, av = noise_record(0.5e-9, 0.0, 0.0)
    onoise[40] = 0.0
    with pytest.raises(FitError, match="no output noise"):
        fit.fit_noise(F, onoise, av)


A1, A3 = 8.8, 440.0


def sweep(a1=A1, a3=A3, a5=0.0, n=11):
    """Pin and output amplitudes of y = a1 x - a3 x^3 - a5 x^5 from -36 dBm to -12 dBm at a matched pin."""
    pin = -36 + 2.4 * np.arange(n)
    a_in = np.sqrt(8 * 50 * 10 ** (pin / 10) * 1e-3) / 2
    return a_in, a1 * a_in - 0.75 * a3 * a_in ** 3 - 0.625 * a5 * a_in ** 5


def test_cubic_fit_recovers_a_cubic():
    a_in, a_out = sweep()
    p = fit.fit_cubic(a_in, a_out, A1)
    assert p["a1"] == pytest.approx(A1, rel=1e-6) and p["a3"] == pytest.approx(A3, rel=1e-6)


def test_cubic_fit_stops_at_1_db_of_compression():
    a_in, a_out = sweep(a5=2e5)                 # fifth order bites at the strong end only
    p = fit.fit_cubic(a_in, a_out, A1)
    g = 20 * np.log10(a_out / a_in)
    assert p["cubic_points"] == int(np.sum(g >= g[0] - 1.0))
    assert p["cubic_points"] < a_in.size


def test_cubic_fit_refuses_expansion():
    a_in, a_out = sweep(a3=-A3)
    with pytest.raises(FitError, match="no compression"):
        fit.fit_cubic(a_in, a_out, A1)


def test_cubic_fit_refuses_a_sweep_of_another_circuit():
    a_in, a_out = sweep()
    with pytest.raises(FitError, match="not the same circuit"):
        fit.fit_cubic(a_in, a_out, 2 * A1)     # the AC run says 6 dB more gain at 4 GHz


def test_cubic_fit_refuses_a_sweep_that_starts_compressed():
    a_in, a_out = sweep(a3=30 * A3, n=6)       # 1 dB of compression by the third point
    with pytest.raises(FitError, match="points within"):
        fit.fit_cubic(a_in, a_out, a_out[0] / a_in[0])


@pytest.mark.parametrize("bad", ["nan", "order", "short"])
def test_cubic_fit_refuses_a_garbled_sweep(bad):
    a_in, a_out = sweep()
    if bad == "nan":
        a_out[3] = np.nan
    elif bad == "order":
        a_in, a_out = a_in[::-1], a_out[::-1]
    else:
        a_in, a_out = a_in[:3], a_out[:3]
    with pytest.raises(FitError):
        fit.fit_cubic(a_in, a_out, A1)


def test_card_names_every_parameter_and_refuses_a_missing_one():
    p = dict(Y_TRUE, **H_TRUE, a1=A1, a3=A3, en0=0.5e-9, en2=0.0, en1=0.0, fnoise=3e9)
    line = fit.card(p, "lnam")
    assert line.startswith(".model lnam lna_model ") and "a3=440 " in line and "tz=-1e-11 " in line
    del p["a3"]
    with pytest.raises(FitError, match="a3"):
        fit.card(p, "lnam")


# An R-L-C network in the model bench's place (the DUT's ports rfin out en vdd vss): at the pin, G, C and a
# series R-L to ground; behind an ideal buffer of the pin, a series R-L into a shunt C with Rz in series (the
# zero), and an ideal gain of A0 to OUT, so the stated load does not touch the divider. Closed forms:
#   Yin = 1/RG + s CIN + 1/(RL + s LL)
#   Av  = A0 (1 + s RZ CD) / (1 + s (RD + RZ) CD + s^2 LD CD): fn = 1/(2 pi sqrt(LD CD)), qp = sqrt(LD/CD)/(RD + RZ)
RG, CIN, RL, LL = 50.0, 0.3e-12, 10.0, 20e-9
RD, LD, CD, RZ, A0 = 20.0, 1e-9, 1e-12, 10.0, -8.0
RLC = f""".param vdd=1.2
.subckt rlc rfin out en vdd vss
Rg  rfin vss {RG:g}
Cin rfin vss {CIN:g}
Rl  rfin n1 {RL:g}
Ll  n1 vss {LL:g}
E1  x vss rfin vss 1
Rd  x y {RD:g}
Ld  y z {LD:g}
Cd  z w {CD:g}
Rz  w vss {RZ:g}
E2  out vss z vss {A0:g}
.ends rlc
"""


def test_fit_of_an_rlc_network_run_in_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH: the network cannot be run"
    simulate(tmp_path, "ss", bench.small_signal_deck("R-L-C network", RLC, "Xdut rfin out en vdd 0 rlc", False))
    ss = bench.read_small_signal(tmp_path)
    assert ss["f"] == pytest.approx(F, rel=1e-9)                 # the benches' sweep
    # the bench's own fit of a corner. The network is linear: a cubic on its closed-form |Av(4 GHz)| stands in for
    # the compression sweep. The cubic and the noise (the resistors' own) are fitted too; only Yin and Av are
    # the network's, and only they are asserted.
    s = 2j * np.pi * 4e9
    a1 = abs(A0 * (1 + s * RZ * CD) / (1 + s * (RD + RZ) * CD + s ** 2 * LD * CD))
    a_in, a_out = sweep(a1=a1)
    p = bench.fit_corner(ss, a_in, a_out)
    assert p["gin"] == pytest.approx(1 / RG, rel=1e-5)
    assert p["cin"] == pytest.approx(CIN, rel=1e-5)
    assert p["lin"] == pytest.approx(LL, rel=1e-5)
    assert p["rlin"] == pytest.approx(RL, rel=1e-5)
    assert p["a0"] == pytest.approx(A0, rel=1e-5)
    assert p["fn"] == pytest.approx(1 / (2 * np.pi * np.sqrt(LD * CD)), rel=1e-5)
    assert p["qp"] == pytest.approx(np.sqrt(LD / CD) / (RD + RZ), rel=1e-5)
    assert p["tz"] == pytest.approx(RZ * CD, rel=1e-5)
