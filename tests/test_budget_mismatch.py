"""The budget's mismatch equations against cases with known answers (no simulator), and the headroom windows."""
import math

import pytest

from budget import corner, report
from budget import mismatch as mm

KIT = {"a_vt": 3.9e-9, "a_mu": 5e-9, "eps_l": 0.02, "sigma_w": 4e-9}
BARE = {"a_vt": 3.9e-9, "a_mu": 0.0, "eps_l": 0.0, "sigma_w": 0.0}


def test_sigma_of_ln_i_by_hand():
    """4 um x 0.25 um (1 um^2), gm/Id = 10, four draws: 0.039^2 + 0.005^2 + 0.02^2/4 + (4 nm / 1 um)^2 / 4."""
    want = math.sqrt(0.039 ** 2 + 0.005 ** 2 + 0.02 ** 2 / 4 + 0.004 ** 2 / 4)
    assert mm.sigma_ln_i(10.0, 4e-6, 0.25e-6, 4, KIT) == pytest.approx(want, rel=1e-9)


def test_threshold_term_scales_with_gm_over_id_and_area():
    one = mm.sigma_ln_i(10.0, 4e-6, 0.25e-6, 1, BARE)
    assert one == pytest.approx(0.039, rel=1e-9)                           # (gm/Id) A_VT / sqrt(W L)
    assert mm.sigma_ln_i(20.0, 4e-6, 0.25e-6, 1, BARE) == pytest.approx(2 * one)
    assert mm.sigma_ln_i(10.0, 16e-6, 0.25e-6, 1, BARE) == pytest.approx(one / 2)   # four times the area
    assert mm.sigma_vt(3.9e-9, 4e-6, 0.25e-6) == pytest.approx(3.9e-3)


def test_length_term_averages_over_the_draws():
    only_l = {"a_vt": 0.0, "a_mu": 0.0, "eps_l": 0.02, "sigma_w": 0.0}
    assert mm.sigma_ln_i(10.0, 4e-6, 0.13e-6, 1, only_l) == pytest.approx(0.02)
    assert mm.sigma_ln_i(10.0, 4e-6, 0.13e-6, 16, only_l) == pytest.approx(0.005)    # 16 draws: a quarter
    with pytest.raises(ValueError):
        mm.sigma_ln_i(10.0, 4e-6, 0.13e-6, 0, only_l)


def square_law(ib=100e-6, m=4.0, vov1=0.2, vov2=0.05):
    """A square-law beta multiplier: gm = 2 I / Vov, RS = (Vov1 - Vov2) / Ib."""
    return dict(rs=(vov1 - vov2) / ib, gm1=2 * m * ib / vov1, gm2=2 * ib / vov2, gmb2=0.0, m=m), ib, vov1, vov2


def test_loop_denominator_of_a_square_law_loop():
    """Ib D = (Vov1 - Vov2) / 2, so dIb/Ib = 2 dVT / (Ib RS)."""
    p, ib, vov1, vov2 = square_law()
    assert mm.loop_d(**p) == pytest.approx((vov1 - vov2) / 2 / ib)             # 750 ohm
    assert mm.loop_d(**{**p, "gmb2": 0.1 * p["gm2"]}) == pytest.approx(750 + 0.1 * p["rs"])
    with pytest.raises(ValueError):
        mm.loop_d(**{**p, "rs": 100.0})                                         # D <= 0: no stable loop


def test_bias_transfers_signs_and_sizes():
    p, ib, *_ = square_law()
    d = mm.loop_d(**p)
    a, b = p["m"] / p["gm1"] / d, 1 / p["gm2"] / d                             # 4/3 and 1/3 here
    t = mm.bias_transfers(**p, r3=1.2)
    assert t["bmn1"] == pytest.approx(-a * 1.2)                                 # a stronger MN1 lowers IREF
    assert t["bmn2"] == pytest.approx(b * 1.2) and t["bmn2"] > 0               # a stronger MN2 raises it
    assert t["bmp1"] == pytest.approx(a * 1.2)
    assert t["bmp2"] == pytest.approx(-(a + 1) * 1.2)
    assert t["bmp3"] == pytest.approx(1.2)


def test_diode_over_a_resistor():
    assert mm.diode_r(10e-3, 0.0) == pytest.approx(100.0)
    assert mm.diode_r(10e-3, 2e-3, 200.0) == pytest.approx(200 + 1.4 / 10e-3)


def test_a_matched_cg_replica_copies_ib1_one_for_one():
    """M1 = N x M1R at the same density, R(Ls1) = RR1 / N, no ro or body effect: d ln I1 / d ln IB1 = 1, a delta
    of M1R is divided by (1 + gm_r RR1), M1's own by (1 + gm1 R(Ls1)): the same degeneration."""
    n, gmr, ib1, rr1 = 6.0, 4e-3, 400e-6, 200.0
    t = mm.cg_transfers(n * gmr, 0.0, 0.0, n * ib1, rr1 / n, 250.0, gmr, 0.0, rr1, ib1)
    assert t["ib1"] == pytest.approx(1.0)
    assert t["m1r"] == pytest.approx(-1 / (1 + gmr * rr1))
    assert t["m1"] == pytest.approx(1 / (1 + n * gmr * rr1 / n))
    with_ro = mm.cg_transfers(n * gmr, 0.0, 1e-3, n * ib1, rr1 / n, 250.0, gmr, 0.0, rr1, ib1)
    assert with_ro["m1"] == pytest.approx(1 / (1 + 0.8 + 1e-3 * (250 + rr1 / n)))


def test_a_matched_cs_replica_and_its_cascode():
    gm2, i2, ib2 = 30e-3, 3e-3, 0.8e-3
    gm2r = gm2 * ib2 / i2                                                     # the same density
    ideal = mm.cs_transfers(gm2, 0.0, i2, 40e-3, gm2r, 0.0, ib2, 10e-3, 50e-6, 1e4)
    assert ideal["ib2"] == pytest.approx(1.0) and ideal["m2r"] == pytest.approx(-1.0)
    assert ideal["m2"] == pytest.approx(1.0) and ideal["m3"] == 0 and ideal["m3r"] == 0 and ideal["ibc"] == 0
    gds2, gds2r = 3e-3, 3e-3 * ib2 / i2
    t = mm.cs_transfers(gm2, gds2, i2, 40e-3, gm2r, gds2r, ib2, 40e-3 * ib2 / i2, 50e-6, 1e4)
    c = 1 + gds2 / 40e-3
    assert t["m2"] == pytest.approx(1 / c) and t["m3"] == pytest.approx(gds2 / 40e-3 / c)
    assert t["m3r"] == pytest.approx(-t["m3"])             # matched replica cascode: M3 and M3R cancel
    assert t["ibc"] == pytest.approx(0.0, abs=1e-12)       # the cascode gate moves x and xr alike


def test_stage_transfers_compose_the_chain():
    bias = {"bmn1": -0.5, "bmn2": 0.25, "bmp1": 0.5, "bmp2": -1.5, "bmp3": 1.0}
    cg = {"ib1": 0.8, "m1r": -0.6, "m1": 0.55}
    cs = {"ib2": 0.9, "m2r": -0.9, "m2": 0.95, "m3": 0.05, "m3r": -0.04, "ibc": 0.1}
    t = mm.stage_transfers(bias, cg, cs)
    assert t["bmn1"] == pytest.approx((-0.4, -0.5))        # IB1, IB2 and IBC all move as IREF
    assert t["mni"] == pytest.approx((-0.8, -1.0)) and t["mno"] == pytest.approx((0.8, 1.0))
    assert t["mpd"] == pytest.approx((-0.8, -1.0))
    assert t["mp1"] == (0.8, 0.0) and t["mp2"] == (0.0, 0.9) and t["mpc"] == (0.0, 0.1)
    assert t["m1r"] == (-0.6, 0.0) and t["m2r"] == (0.0, -0.9) and t["m3"] == (0.0, 0.05)


def test_every_group_device_has_a_transfer():
    bias = dict.fromkeys(("bmn1", "bmn2", "bmp1", "bmp2", "bmp3"), 1.0)
    cg = dict.fromkeys(("ib1", "m1r", "m1"), 1.0)
    cs = dict.fromkeys(("ib2", "m2r", "m2", "m3", "m3r", "ibc"), 1.0)
    assert set(mm.DEVICES) <= set(mm.stage_transfers(bias, cg, cs))


def test_gain_slope_of_a_power_law():
    """gain = 20 log10(I^0.6): d gain / d ln I = 0.6 x 8.686 dB per neper, at any step."""
    k = 0.6 * mm.DB_PER_NEPER
    for h in (0.01, 0.03, 0.1):
        assert mm.gain_slope(lambda s: k * math.log1p(s * h), h) == pytest.approx(k, rel=1e-12)
    with pytest.raises(ValueError):
        mm.gain_slope(lambda s: s, 0.5)


def test_group_sigma_adds_devices_in_squares_and_keeps_signs_within_one():
    """One device moving I1 and I2 together adds G1 t1 + G2 t2; two devices add in squares."""
    tr = {"a": (1.0, 1.0), "b": (-1.0, 1.0)}
    sig = {"a": 0.01, "b": 0.02}
    db, s1, s2 = mm.group_sigma(["a"], sig, tr, 4.0, 5.0)
    assert db == pytest.approx(0.09) and s1 == pytest.approx(0.01) and s2 == pytest.approx(0.01)
    db, *_ = mm.group_sigma(["b"], sig, tr, 4.0, 5.0)
    assert db == pytest.approx(0.02)                        # (-4 + 5) x 0.02: opposite slopes cancel
    db, s1, _ = mm.group_sigma(["a", "b"], sig, tr, 4.0, 5.0)
    assert db == pytest.approx(math.hypot(0.09, 0.02)) and s1 == pytest.approx(math.hypot(0.01, 0.02))
    with pytest.raises(ValueError):
        mm.group_sigma([], sig, tr, 4.0, 5.0)


def test_rss():
    assert mm.rss([0.3, 0.4]) == pytest.approx(0.5)
    for bad in ([], [0.1, float("nan")], [-0.1]):
        with pytest.raises(ValueError):
            mm.rss(bad)


def test_headroom_windows_are_3_sigma_of_the_named_thresholds():
    kit = {"nmos": {"a_vt": 3.9e-9}, "pmos": {"a_vt": 2.2e-9}}
    sizes = {k: {"w": 4e-6, "l": 0.25e-6, "kind": "nmos"} for k in
             {d for keys, _ in corner.HEADROOM_VT.values() for d in keys}}
    sizes["mpd"] = {"w": 4e-6, "l": 0.25e-6, "kind": "pmos"}
    vt3 = corner.headroom_vt({"kit_mm": kit, "mm": sizes})
    assert vt3["hr_m2r"] == pytest.approx(3 * 3.9e-3)                      # one NMOS of 1 um^2
    assert vt3["hr_m1"] == pytest.approx(3 * 3.9e-3 * math.sqrt(2))         # the M1, M1R pair
    assert vt3["hr_mpd"] == pytest.approx(3 * 2.2e-3)
    assert vt3["hr_ib1"] == pytest.approx(3 * math.hypot(3.9e-3, 2.2e-3))


def test_headroom_window_is_printed_and_the_flags_stay_on_the_value():
    keys = [k for _, k in report.HEADROOM]
    res = {"x": {"vdd": 1.08, **{k: 0.3 for k in keys}}, "y": {"vdd": 1.08, **{k: 0.3 for k in keys}}}
    res["y"]["hr_m2"] = 0.095
    vt3 = dict.fromkeys(keys, 0.012)
    text = report.headroom(res, vt3)
    assert "95+-12" in text and "300+-12" in text
    assert report.flags(text) == report.flags(report.headroom(res))
    res["y"]["hr_m2"] = 0.105                               # 3 sigma would reach under the bar: no flag
    assert report.flags(report.headroom(res, vt3)) == []
