"""Transient figures: tone gain, supply power and off current on records with known answers."""
import numpy as np
import pytest

from rfmeas import MeasurementError, SweepError
from rfmeas.timedomain import phasor, tone_gain_db, window_mean

F0 = 3e9


def nonuniform_time(t_end, n, seed=1):
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, n)
    return np.concatenate(([0], np.cumsum(steps))) * t_end / np.sum(steps)


def sine_pair(periods=20, n=2000, ratio=5.0):
    """vin, vout at 3 GHz with a start-up transient, offsets and harmonics that the gain must ignore."""
    t = nonuniform_time(periods / F0, n)
    w = 2 * np.pi * F0
    settled = t > 5 / F0
    vin = 0.01 * np.sin(w * t + 0.3) + 0.2
    vout = ratio * 0.01 * np.sin(w * t - 1.1) + 0.6 + 0.002 * np.cos(2 * w * t)
    vout = np.where(settled, vout, 3 * vout)           # 3x larger before the last 10 periods
    return t, vin, vout


def test_phasor_amplitude_and_phase():
    t = nonuniform_time(12 / F0, 1500)
    x = 0.7 * np.cos(2 * np.pi * F0 * t + 0.4) + 0.1
    assert phasor(t, x, F0) == pytest.approx(0.7 * np.exp(0.4j), abs=1e-5)


def test_gain_of_a_known_ratio_and_of_the_swapped_pair():
    t, vin, vout = sine_pair()
    assert tone_gain_db(t, vin, vout) == pytest.approx(20 * np.log10(5), abs=1e-3)
    assert tone_gain_db(t, vout, vin) == pytest.approx(-20 * np.log10(5), abs=1e-3)


def test_gain_at_another_tone():
    f = 1.5e9                        # 10 periods of either tone are whole periods of the other
    t = nonuniform_time(22 / f, 3000)
    vin = 0.01 * np.sin(2 * np.pi * f * t) + 0.01 * np.sin(2 * np.pi * F0 * t)
    vout = 0.04 * np.sin(2 * np.pi * f * t) + 0.1 * np.sin(2 * np.pi * F0 * t)
    assert tone_gain_db(t, vin, vout, f) == pytest.approx(20 * np.log10(4), abs=1e-3)
    assert tone_gain_db(t, vin, vout, F0) == pytest.approx(20.0, abs=1e-3)


def test_record_shorter_than_10_periods_fails():
    t, vin, vout = sine_pair(periods=9.5, n=1000)
    with pytest.raises(SweepError, match="shorter than 10 periods"):
        tone_gain_db(t, vin, vout)


def test_no_input_tone_fails():
    t, _, vout = sine_pair()
    with pytest.raises(MeasurementError, match="input"):
        tone_gain_db(t, np.zeros_like(t), vout)


def test_window_mean_is_time_weighted():
    # 1 mA before the last 1 us, then a ramp from 1 to 3 mA: 2 mA mean; samples crowd toward the end
    t = np.concatenate((np.linspace(0, 1e-6, 11)[:-1], 1e-6 + 1e-6 * np.sqrt(np.linspace(0, 1, 400))))
    i = np.where(t <= 1e-6, 1e-3, 1e-3 + 2e-3 * (t - 1e-6) / 1e-6)
    assert window_mean(t, i, 1e-6) == pytest.approx(2e-3, rel=1e-9)
    assert np.mean(i[t >= 1e-6]) > 2.3e-3           # a plain mean of the samples would be wrong
    # a window that starts between samples: the last 0.5 us of the ramp averages 2.5 mA
    assert window_mean(t, i, 0.5e-6) == pytest.approx(2.5e-3, rel=1e-9)


def test_window_longer_than_the_record_fails():
    t = np.linspace(0, 0.9e-6, 100)
    with pytest.raises(SweepError, match="shorter than the"):
        window_mean(t, np.ones_like(t), 1e-6)


def test_garbled_tone_record_fails_with_the_measurements_error():
    t, vin, vout = sine_pair()
    bad = vout.copy()
    bad[-100] = np.inf
    with pytest.raises(MeasurementError, match="not finite at t = "):
        tone_gain_db(t, vin, bad)
    falls = t.copy()
    falls[-100], falls[-99] = falls[-99], falls[-100]
    with pytest.raises(SweepError, match="does not rise"):
        tone_gain_db(falls, vin, vout)
    with pytest.raises(SweepError, match="samples on a time scale"):
        tone_gain_db(t, vin, vout[:-1])


def write_off(run, t, idd, iload, vout):
    from wrfiles import write_table
    write_table(run / "off.dat", "time", t, idd=idd, iload=iload, vout=vout)


def off_record(n=601, seed=2):
    """EN low, supply steady after 1 us: OUT at 1.15 V (the 2 kohm load's 0.575 mA through LD2 and RD2) and
    the IP's own 0.25 uA; up to 150 ns from the end both a tenth and ten times as large, which the 100 ns window
    must leave out."""
    t = nonuniform_time(3e-6, n, seed)
    late = t > 3e-6 - 150e-9
    vout = np.where(late, 1.15, 0.115)
    own = np.where(late, 0.25e-6, 2.5e-6)
    return t, own + vout / 2e3, vout / 2e3, vout


def test_off_figures_of_a_known_record(tmp_path):
    from rfmeas.timedomain import off_figures
    write_off(tmp_path, *off_record())
    f = off_figures(tmp_path)
    assert list(f) == ["idd_off_ua", "idd_pin_off_ua", "out_off_v"]
    assert f["idd_off_ua"] == pytest.approx(0.25, rel=1e-6)
    assert f["idd_pin_off_ua"] == pytest.approx(575.25, rel=1e-6)     # the load's 575 uA and the IP's 0.25 uA
    assert f["out_off_v"] == pytest.approx(1.15, rel=1e-9)


def test_off_pin_current_of_the_wrong_sign_fails(tmp_path):
    from rfmeas.timedomain import off_figures
    t, idd, iload, vout = off_record()
    write_off(tmp_path, t, -idd, iload, vout)
    with pytest.raises(MeasurementError, match="not positive"):
        off_figures(tmp_path)


@pytest.mark.parametrize("spoil, text", [
    ("no vout", "no vector 'vout'"),
    ("iload and vout swapped", "is not vout / 2000 ohm"),
    ("iload at twice vout / 2 kohm", "is not vout / 2000 ohm"),
])
def test_off_garbled_record_fails(tmp_path, spoil, text):
    from rfmeas.timedomain import off_figures
    from wrfiles import write_table
    t, idd, iload, vout = off_record()
    if spoil == "no vout":
        write_table(tmp_path / "off.dat", "time", t, idd=idd, iload=iload)
    elif spoil == "iload and vout swapped":
        write_off(tmp_path, t, idd, vout, iload)
    else:
        write_off(tmp_path, t, idd, 2 * iload, vout)
    with pytest.raises(MeasurementError, match=text):
        off_figures(tmp_path)
