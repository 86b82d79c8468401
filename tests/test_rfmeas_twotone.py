"""Third-order intercept and compression fit on a known cubic y = a1 x - a3 x^3."""
import numpy as np
import pytest

from rfmeas import FitError, MeasurementError, SweepError
from rfmeas.timedomain import phasor
from rfmeas.twotone import fit_compression, iip3_amplitude, iip3_dbm, intermod
from twotone.slope import slope, slope_failures

F1, F2 = 2.99e9, 3.01e9        # 20 MHz beat: 149.5 periods of f1 a beat, so two beats are needed
A1, A3 = 5.0, 20.0             # A_IIP3 = sqrt(4 a1 / (3 a3)) = 0.5774 V per tone


def dbm(amplitude, r=50.0):
    """Power of a sine of this amplitude in r: A^2 / (2 r); IIP3 - Pin depends only on amplitude ratios."""
    return 10 * np.log10(amplitude ** 2 / (2 * r) / 1e-3)


def two_tone(a1, a3, amp, beats=3, per_period=16):
    """Output record of two tones of amp each, on steps of +-30 % around per_period a period of 3 f2."""
    t_end = beats / (F2 - F1)
    n = int(per_period * 3 * F2 * t_end)
    dt = t_end / n
    t = np.arange(n + 1) * dt
    t[1:-1] += 0.3 * dt * np.sin(1.7 * np.arange(1, n))
    x = amp * (np.cos(2 * np.pi * F1 * t + 0.2) + np.cos(2 * np.pi * F2 * t - 0.7))
    return t, a1 * x - a3 * x ** 3


@pytest.mark.parametrize("a1, a3", [(A1, A3), (-A1, -A3)])      # an inverting stage as well
def test_iip3_of_a_cubic_matches_the_closed_form(a1, a3):
    a_iip3 = iip3_amplitude(abs(a1), abs(a3))
    amp = a_iip3 / 30                                           # 30 dB below the intercept
    t, y = two_tone(a1, a3, amp)
    # 30 dB below, the fundamental's own compression, (9/4) a3 A^2 / a1 = 1/300, shifts IIP3 by 0.015 dB
    assert iip3_dbm(t, y, F1, F2, dbm(amp)) == pytest.approx(dbm(a_iip3), abs=0.02)


def test_iip3_follows_the_stated_input_power():
    t, y = two_tone(A1, A3, iip3_amplitude(A1, A3) / 30)
    assert iip3_dbm(t, y, F1, F2, -10.0) - iip3_dbm(t, y, F1, F2, -20.0) == pytest.approx(10.0, abs=1e-9)


def test_stronger_im3_product_is_taken():
    amp = iip3_amplitude(A1, A3) / 30
    t, y = two_tone(A1, A3, amp)
    im3 = 0.75 * A3 * amp ** 3
    for f_im in (2 * F1 - F2, 2 * F2 - F1):                     # raise one product, then the other
        # a product 6 dB stronger, in compressive phase, lowers the intercept by 3 dB
        phase = (2 * 0.2 + 0.7) if f_im < F1 else (2 * -0.7 - 0.2)
        extra = im3 * np.cos(2 * np.pi * f_im * t + phase + np.pi)
        assert iip3_dbm(t, y + extra, F1, F2, dbm(amp)) == pytest.approx(dbm(iip3_amplitude(A1, A3)) - 3.0103, abs=0.02)


def test_linear_stage_has_no_intercept():
    t, y = two_tone(A1, 0.0, 0.01)
    with pytest.raises(FitError, match="numeric floor"):
        iip3_dbm(t, y, F1, F2, -30.0)


def test_expansive_cubic_fails():
    t, y = two_tone(A1, -A3, iip3_amplitude(A1, A3) / 30)
    with pytest.raises(FitError, match="expansive"):
        iip3_dbm(t, y, F1, F2, -30.0)


def test_record_without_a_whole_window_fails():
    t, y = two_tone(A1, A3, 0.01, beats=1)
    with pytest.raises(SweepError, match="no whole number of beat periods"):
        iip3_dbm(t, y, F1, F2, -30.0)


def single_tone_fundamentals(stage, amps):
    f = 3e9
    t = np.linspace(0, 12 / f, 2000)
    return np.array([abs(phasor(t, stage(a * np.cos(2 * np.pi * f * t)), f)) for a in amps])


def cubic(a1, a3):
    return lambda x: a1 * x - a3 * x ** 3


def test_compression_fit_recovers_the_cubic():
    amps = np.linspace(0.02, 0.3, 8)
    a1, a3 = fit_compression(amps, single_tone_fundamentals(cubic(A1, A3), amps))
    assert a1 == pytest.approx(A1, rel=1e-6)
    assert a3 == pytest.approx(A3, rel=1e-5)


def test_compression_fit_refuses_expansion_and_no_compression():
    amps = np.linspace(0.02, 0.3, 8)
    with pytest.raises(FitError, match="no gain or no compression"):
        fit_compression(amps, single_tone_fundamentals(cubic(A1, -A3), amps))
    with pytest.raises(FitError, match="no gain or no compression"):
        fit_compression(amps, A1 * amps)


def test_compression_fit_refuses_a_non_cubic():
    # a hard limiter, tanh(x / 0.1) driven to 3x its knee: the best cubic misses by over 20 %
    amps = np.linspace(0.02, 0.3, 8)
    with pytest.raises(FitError, match="not a cubic"):
        fit_compression(amps, single_tone_fundamentals(lambda x: np.tanh(x / 0.1), amps))


def test_compression_fit_needs_four_pairs():
    with pytest.raises(FitError, match="at least 4 pairs"):
        fit_compression([0.1, 0.2, 0.3], [0.5, 0.9, 1.2])


def test_compression_fit_of_a_tanh_stage_keeps_its_small_signal_cubic():
    # y = a1 xs tanh(x / xs): a3 = a1 / (3 xs^2); swept from 30 dB under its intercept to 1 dB of compression
    a1, xs = 5.0, 0.1
    a3 = a1 / (3 * xs ** 2)
    a_iip3 = iip3_amplitude(a1, a3)
    amps = a_iip3 * 10 ** (np.linspace(-30, -8, 12) / 20)
    out = single_tone_fundamentals(lambda x: a1 * xs * np.tanh(x / xs), amps)
    keep = 20 * np.log10(out / amps) >= 20 * np.log10(a1) - 1.0
    g1, g3 = fit_compression(amps[keep], out[keep])
    assert g1 == pytest.approx(a1, rel=1e-3)
    assert iip3_amplitude(g1, g3) == pytest.approx(a_iip3, rel=0.02)      # 0.17 dB


# --- the tone order, the 3:1 slope, and garbled records ---------------------------------------------------

def test_iip3_is_the_same_in_both_tone_orders():
    amp = iip3_amplitude(A1, A3) / 30
    t, y = two_tone(A1, A3, amp)
    assert iip3_dbm(t, y, F1, F2, dbm(amp)) == pytest.approx(iip3_dbm(t, y, F2, F1, dbm(amp)), abs=1e-9)
    assert iip3_dbm(t, y, F2, F1, dbm(amp)) == pytest.approx(dbm(iip3_amplitude(A1, A3)), abs=0.02)


def points(stage, amps):
    """(pin_dbm, fund_db, im3_db) of two-tone records of STAGE at each tone amplitude."""
    out = []
    for amp in amps:
        t, x = two_tone(1.0, 0.0, amp)
        fund, im3 = intermod(t, stage(x), F1, F2)
        out.append((dbm(amp), 20 * np.log10(fund), 20 * np.log10(im3)))
    return out


def test_slopes_of_a_cubic_at_two_powers_are_1_and_3_in_either_order():
    a = iip3_amplitude(A1, A3) / 100
    pa, pb = points(cubic(A1, A3), (a, a * 10 ** 0.5))           # 10 dB apart
    for (p1, f1, i1), (p2, f2, i2) in ((pa, pb), (pb, pa)):
        assert slope(p1, f1, p2, f2) == pytest.approx(1.0, abs=0.01)
        assert slope(p1, i1, p2, i2) == pytest.approx(3.0, abs=0.01)
        assert slope_failures(slope(p1, f1, p2, f2), slope(p1, i1, p2, i2)) == []


def test_slope_of_a_fifth_order_stage_is_not_3():
    # y = a1 x - a5 x^5 alone, well below compression: IM3 (from the fifth order) rises 5 dB per dB
    (p1, f1, i1), (p2, f2, i2) = points(lambda x: A1 * x - 2000 * x ** 5, (0.01, 0.01 * 10 ** 0.5))
    assert slope(p1, i1, p2, i2) == pytest.approx(5.0, abs=0.05)
    assert slope_failures(slope(p1, f1, p2, f2), slope(p1, i1, p2, i2))


def test_garbled_record_fails():
    t, y = two_tone(A1, A3, 0.01)
    y[len(y) // 2] = np.nan
    with pytest.raises(MeasurementError, match="a sample that is not finite at t = "):
        iip3_dbm(t, y, F1, F2, -30.0)
