"""The model's fit (model/fit.py) on records with known answers, and its refusals."""
import numpy as np
import pytest

from model import fit
from rfmeas import FitError, SweepError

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
