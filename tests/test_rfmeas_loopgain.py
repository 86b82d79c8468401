"""Loop gain by double injection, and its margins, on loops whose answer is known in closed form."""
import numpy as np
import pytest

from rfmeas import MeasurementError, SweepError
from rfmeas.loopgain import margins, tian

F = np.logspace(3, 11, 8 * 200 + 1)            # 1 kHz to 100 GHz, 200 points a decade


def probe_runs(f, gm1, gm2, ya, yb, yn):
    """Node voltages and probe current of the two runs, solved by nodal analysis of a two-stage loop.

    b (the driven side) -> gm1, inverting, into node n (yn to ground) -> gm2, non-inverting, into node a
    (ya to ground, the driving side); the probe: a series source from a to b, a shunt source into a.
    Unknowns va, vb, vn and the current i from a to b through the series source."""
    va, vb, i = (np.empty(len(f), complex) for _ in range(3))
    out = {}
    for run, (vinj, iinj) in (("V", (1, 0)), ("I", (0, 1))):
        for k in range(len(f)):
            a = np.array([[ya[k], 0, -gm2, 1],         # KCL at a: ya va - gm2 vn + i = iinj
                          [0, yb[k], 0, -1],           # KCL at b: yb vb - i = 0
                          [0, gm1, yn[k], 0],          # KCL at n: yn vn + gm1 vb = 0
                          [-1, 1, 0, 0]], complex)     # probe: vb - va = vinj
            va[k], vb[k], _, i[k] = np.linalg.solve(a, np.array([iinj, 0, 0, vinj], complex))
        out[run] = (va.copy(), vb.copy(), i.copy())
    return out


def test_tian_gives_the_true_loop_gain_whatever_the_loads_either_side():
    w = 2 * np.pi * F[::40]
    ya, yb, yn = 1e-4 + 1j * w * 2e-12, 2e-5 + 1j * w * 5e-12, 1e-4 + 1j * w * 0.3e-12
    gm1, gm2 = 1e-3, 2e-3
    runs = probe_runs(F[::40], gm1, gm2, ya, yb, yn)
    t = tian(runs["V"][0], runs["V"][1], runs["I"][2])
    exact = gm1 * gm2 / (yn * (ya + yb))
    np.testing.assert_allclose(t, exact, rtol=1e-9)
    # a shunt load moved across the break leaves T as it was
    y = 3e-5 + 1j * w * 1e-12
    for ya2, yb2 in ((ya + y, yb), (ya, yb + y)):
        moved = probe_runs(F[::40], gm1, gm2, ya2, yb2, yn)
        np.testing.assert_allclose(tian(moved["V"][0], moved["V"][1], moved["I"][2]),
                                   gm1 * gm2 / (yn * (ya + yb + y)), rtol=1e-9)
    # the voltage ratio alone (an ideal break) reads the load yb as gain: not the loop
    tv = -runs["V"][0] / runs["V"][1]
    assert np.max(np.abs(tv / exact - 1)) > 0.1


def test_tian_needs_one_volt_across_the_series_probe():
    va = np.full(30, -5.0 + 0j)
    with pytest.raises(MeasurementError, match="vb - va"):
        tian(va, va + 2.0, np.full(30, 0.1 + 0j))          # 2 V: runs mixed up or the probe's polarity
    with pytest.raises(MeasurementError, match="unequal length"):
        tian(va, va + 1.0, np.full(29, 0.1 + 0j))


def two_pole(a0, f1, f2, f=F):
    return a0 / ((1 + 1j * f / f1) * (1 + 1j * f / f2))


def test_two_pole_loop_known_phase_margin_and_no_phase_crossing():
    a0, f1, f2 = 100.0, 1e6, 100e6
    # |T| = 1: (1 + x/f1^2)(1 + x/f2^2) = a0^2 with x = f^2
    p, q = 1 / f1**2 + 1 / f2**2, 1 / (f1 * f2) ** 2
    fu = np.sqrt((-p + np.sqrt(p * p + 4 * q * (a0**2 - 1))) / (2 * q))
    pm = 180 - np.degrees(np.arctan(fu / f1) + np.arctan(fu / f2))
    m = margins(F, two_pole(a0, f1, f2))
    assert m["pm_deg"] == pytest.approx(pm, abs=0.02)         # about 52 deg
    assert 45 < m["pm_deg"] < 60
    assert m["fu_hz"] == pytest.approx(fu, rel=1e-3)
    assert m["t0_db"] == pytest.approx(40.0, abs=1e-3)
    # no phase crossing: the gain margin is the attenuation at the top of the sweep (a lower bound)
    assert m["gm_db"] == pytest.approx(-20 * np.log10(abs(two_pole(a0, f1, f2, F[-1:])[0])), abs=1e-9)


def test_three_pole_loop_known_gain_and_phase_margin():
    a0, fp = 2.0, 1e6
    t = a0 / (1 + 1j * F / fp) ** 3
    m = margins(F, t)
    # phase -180 deg at fp*sqrt(3), where |T| = a0/8: 12.04 dB; |T| = 1 at fp*sqrt(a0^(2/3) - 1)
    assert m["gm_db"] == pytest.approx(20 * np.log10(8 / a0), abs=0.01)
    x = np.sqrt(a0 ** (2 / 3) - 1)
    assert m["pm_deg"] == pytest.approx(180 - 3 * np.degrees(np.arctan(x)), abs=0.02)
    assert m["fu_hz"] == pytest.approx(fp * x, rel=1e-3)
    # twice the gain: 6 dB less margin
    assert margins(F, 2 * t)["gm_db"] == pytest.approx(20 * np.log10(4 / a0), abs=0.01)


def synthetic(f, mag_db_pts, phase_pts):
    """T of the given |T| (dB) and phase (deg) at the decades 1e3 .. 1e11, linear in log f between."""
    lf = np.log10(f)
    x = np.arange(3, 12)
    return 10 ** (np.interp(lf, x, mag_db_pts) / 20) * np.exp(1j * np.radians(np.interp(lf, x, phase_pts)))


def test_least_phase_margin_over_several_unity_crossings_in_both_orders():
    # |T| crosses 1 three times: down at 10^4.5 Hz, up at 10^5.5, down at 10^6.5; the phase there is
    # A, (A - 100)/2 and B, so that one of the outer crossings holds the least margin, 30 deg, in either order
    mag = [20, 10, -10, 10, -10, -30, -40, -50, -60]
    for a, b, fu in ((-150, -110, 10 ** 4.5), (-110, -150, 10 ** 6.5)):
        p4 = 2 * b + 100
        ph = [0, a, a, -100, p4, p4, p4, p4, p4]
        m = margins(F, synthetic(F, mag, ph))
        assert m["pm_deg"] == pytest.approx(30.0, abs=1e-6)
        assert m["fu_hz"] == pytest.approx(fu, rel=1e-6)


def test_least_gain_margin_over_several_phase_crossings_in_both_orders():
    # the phase passes -180 deg at 10^5.5 Hz (down), 10^6.5 (up) and 10^8.5 (down), where |T| is m1, m1, m2
    ph = [0, -90, -170, -190, -170, -170, -190, -200, -200]
    for m1, m2 in ((-8, -20), (-20, -8)):
        mag = [20, 5, m1, m1, m1, m2, m2, -40, -60]
        m = margins(F, synthetic(F, mag, ph))
        assert m["gm_db"] == pytest.approx(8.0, abs=1e-6)


def test_phase_crossing_below_unity_gain_gives_a_negative_margin():
    mag = [30, 20, 10, -10, -30, -40, -50, -60, -70]
    ph = [0, -200, -100, -120, -150, -170, -175, -178, -179]     # dips through -180 at |T| near +24 dB
    assert margins(F, synthetic(F, mag, ph))["gm_db"] < 0


def test_no_unity_crossing_fails():
    with pytest.raises(MeasurementError, match="no unity-gain crossing"):
        margins(F, two_pole(0.5, 1e6, 1e8))


def test_positive_feedback_fails():
    with pytest.raises(MeasurementError, match="not negative feedback"):
        margins(F, -two_pole(100, 1e6, 1e8))


def test_sweep_short_of_the_loops_roll_off_fails():
    f = np.logspace(3, 8, 501)
    with pytest.raises(SweepError, match="stops short"):
        margins(f, two_pole(100, 1e6, 1e8, f))


def test_no_phase_crossing_with_a_flat_top_fails():
    # |T| flat at -30 dB over the last two decades and the phase never at -180: no bound on the gain margin
    mag = [20, 10, 0, -10, -20, -30, -30, -30, -30]
    ph = [0, -30, -60, -90, -120, -130, -130, -130, -130]
    with pytest.raises(SweepError, match="not falling"):
        margins(F, synthetic(F, mag, ph))


@pytest.mark.parametrize("spoil", ["nan", "zero", "short", "falling f", "lengths"])
def test_garbled_record_fails(spoil):
    f, t = F.copy(), two_pole(100, 1e6, 1e8)
    if spoil == "nan":
        t[300] = np.nan
    elif spoil == "zero":
        t[300] = 0
    elif spoil == "short":
        f, t = f[::100], t[::100]
    elif spoil == "falling f":
        f[300], f[301] = f[301], f[300]
    elif spoil == "lengths":
        t = t[:-1]
    with pytest.raises(MeasurementError):
        margins(f, t)
