"""Match and gain figures of the ac bench on signals with a known answer."""
import numpy as np
import pytest

from rfmeas import SweepError
from rfmeas.ac import ac_figures

F = np.linspace(0.5e9, 6e9, 56)          # 0.1 GHz steps: 1, 3 and 5 GHz are grid points
THIRD_DB = 20 * np.log10(1 / 3)          # |S11| of 100 ohm or 25 ohm against 50 ohm


def drive(zin, av, f=F):
    """vin, iin, vout of a port of impedance zin with voltage gain av (EMF 1 V behind 50 ohm)."""
    vin = zin / (zin + 50) * np.ones_like(f)
    return vin, vin / zin, av * vin


# 100 and 25 ohm: S11 = +1/3 and -1/3; 50 (1 + 0.6j)/(1 - 0.6j) ohm: S11 = 0.6j
@pytest.mark.parametrize("zin", [100.0, 25.0, 50 * (1 + 0.6j) / (1 - 0.6j)])
def test_known_mismatch(zin):
    figs = ac_figures(F, *drive(zin, 10.0))
    assert figs["s11_max_db"] == pytest.approx(THIRD_DB if np.isreal(zin) else 20 * np.log10(0.6), abs=1e-9)
    assert figs["gain_min_db"] == pytest.approx(20.0, abs=1e-9)
    assert figs["gain_3g_db"] == pytest.approx(20.0, abs=1e-9)


def test_reversed_input_current_is_not_a_match():
    vin, iin, vout = drive(100.0, 10.0)
    # a current out of the pin makes Zin = -100 ohm, |S11| = 3: +9.54 dB, not -9.54 dB
    assert ac_figures(F, vin, -iin, vout)["s11_max_db"] == pytest.approx(-THIRD_DB, abs=1e-9)


@pytest.mark.parametrize("bad_at", ["low", "high"])
def test_worst_match_and_least_gain_in_both_orders(bad_at):
    x = (F - 1e9) / 4e9 if bad_at == "high" else (5e9 - F) / 4e9     # 0 -> 1 toward the bad edge
    zin = 50 + 50 * x                       # |S11| = x/(2 + x): 1/3 at the bad edge
    gain_db = 20 - 6 * x                    # 14 dB at the bad edge
    outside = (F < 1e9) | (F > 5e9)
    zin = np.where(outside, 1e6, zin)       # far worse outside 1-5 GHz: must not count
    gain_db = np.where(outside, -40, gain_db)
    vin, iin, vout = drive(zin, 10 ** (gain_db / 20))
    figs = ac_figures(F, vin, iin, vout)
    assert figs["s11_max_db"] == pytest.approx(THIRD_DB, abs=1e-9)
    assert figs["gain_min_db"] == pytest.approx(14.0, abs=1e-9)
    assert figs["gain_3g_db"] == pytest.approx(17.0, abs=1e-9)


def test_band_edges_interpolated_off_grid():
    f = np.linspace(0.55e9, 5.95e9, 28)     # 0.2 GHz steps, neither 1, 3 nor 5 GHz on the grid
    gain_db = 10 + 2 * f / 1e9              # linear in f: exact by interpolation
    vin, iin, vout = drive(np.full(f.shape, 60.0), 10 ** (gain_db / 20), f)
    figs = ac_figures(f, vin, iin, vout)
    assert figs["gain_min_db"] == pytest.approx(12.0, abs=1e-9)
    assert figs["gain_3g_db"] == pytest.approx(16.0, abs=1e-9)


@pytest.mark.parametrize("lo, hi, message", [(0.5e9, 4.9e9, "does not cover"),
                                             (1.1e9, 6e9, "does not cover")])
def test_sweep_short_of_the_band_fails(lo, hi, message):
    f = np.linspace(lo, hi, 50)
    with pytest.raises(SweepError, match=message):
        ac_figures(f, *drive(100.0, 10.0, f))


def test_too_coarse_sweep_fails():
    f = np.linspace(0.5e9, 6e9, 6)
    with pytest.raises(SweepError, match="points within"):
        ac_figures(f, *drive(100.0, 10.0, f))
