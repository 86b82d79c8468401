"""S = d ln|Z| / d ln R against loads with known answers, the 3 GHz tally (nominal corner spread plus 3 sigma at
each extreme corner) and its flags, the match window and the headroom bar."""
import math
from types import SimpleNamespace

import numpy as np
import pytest

from budget import corner, report, tally
from budget import model as m
from budget.__main__ import main

F = 3e9
W = 2 * math.pi * F


def test_s_of_a_pure_resistor_is_one():
    assert m.sensitivity(lambda r: r, 100.0) == pytest.approx(1.0, abs=1e-9)


def test_s_of_an_rc_at_its_pole_is_a_half():
    c = 1 / (W * 150.0)                                   # pole of 150 ohm || C at 3 GHz
    assert m.sensitivity(lambda r: m.z_d1(F, r, 0.0, c), 150.0) == pytest.approx(0.5, rel=1e-5)
    # a decade below the pole the node is nearly R, a decade above nearly C
    assert m.sensitivity(lambda r: m.z_d1(F, r, 0.0, c / 10), 150.0) == pytest.approx(1 / 1.01, rel=1e-5)
    assert m.sensitivity(lambda r: m.z_d1(F, r, 0.0, c * 10), 150.0) == pytest.approx(1 / 101, rel=1e-4)


def test_s_of_the_d1_node_counts_ro():
    """RD1 || ro: only RD1 steps, so S = ro / (RD1 + ro) at low frequency (ro = 750 ohm, RD1 = 250 ohm: 0.75)."""
    assert m.sensitivity(lambda r: m.z_d1(1e3, r, 1 / 750, 1e-15), 250.0) == pytest.approx(0.75, rel=1e-5)


def test_s_of_a_series_rl_load():
    """|RD2 + R_L + jwL|: S = RD2 (RD2 + R_L) / ((RD2 + R_L)^2 + (wL)^2); here 100, 5.28 ohm and 2.8 nH."""
    rd, rl, L = 100.0, 5.28, 2.8e-9
    x = W * L
    want = rd * (rd + rl) / ((rd + rl) ** 2 + x ** 2)
    z = lambda r: m.z_series_load(F, r, rl, L, 1e-24)     # no PK capacitance to speak of
    assert m.sensitivity(z, rd) == pytest.approx(want, rel=1e-5)
    assert 0.75 < want < 0.77


def test_s_of_a_tank_at_resonance_is_negative():
    """(R + jwL) || C at w^2 LC = 1: |Z| = (R^2 + X^2)^0.5 / (wCR), so S = R^2/(R^2 + X^2) - 1 (about -1)."""
    r, L = 5.0, 2.8e-9
    c = 1 / (W ** 2 * L)
    x = W * L
    z = lambda rr: m.par(rr + 1j * W * L, 1 / (1j * W * c))
    assert m.sensitivity(z, r) == pytest.approx(r * r / (r * r + x * x) - 1, rel=1e-4)


def test_s_refuses_a_large_step():
    with pytest.raises(ValueError):
        m.sensitivity(lambda r: r, 1.0, h=0.5)


def test_the_ratio_and_spread_of_figures():
    assert m.ratio_db([231.0, 290.0, 260.0]) == pytest.approx(20 * math.log10(290 / 231))
    assert m.ratio_db([290.0, 231.0]) == m.ratio_db([231.0, 290.0])
    assert m.spread_db([18.0, 19.5, 17.25]) == pytest.approx(2.25)
    for bad in ([], [1.0, float("nan")]):
        with pytest.raises(ValueError):
            m.spread_db(bad)
    with pytest.raises(ValueError):
        m.ratio_db([0.0, 1.0])


def test_the_tally_of_known_terms():
    assert tally.tally(20.0, 18.0, 0.2, 0.1) == pytest.approx(2.0 + 0.6 + 0.3)
    assert tally.tally(20.0, 18.0, 0.2, 0.1, k=4) == pytest.approx(2.0 + 0.8 + 0.4)
    for bad in ((18.0, 20.0, 0.2, 0.1), (20.0, 18.0, -0.1, 0.1), (20.0, 18.0, 0.2, float("nan"))):
        with pytest.raises(ValueError):
            tally.tally(*bad)


def point(gain, sigma, s1=0.5, s2=0.5, rsh=290.0, beta3=-0.9):
    return {"gain_db_3g": gain, "mm_rss_db": sigma, "beta3_db_3g": beta3, "s1_3g": s1, "s2_3g": s2, "rsh": rsh}


def case(a_gain=18.0, b_gain=18.5, c_gain=18.2):
    """Three corners: a and b differ in temperature alone, a and c in the passive corner alone."""
    rows = [dict(name="a", process="ss", vdd=1.08, temp=105.0, res="wcs"),
            dict(name="b", process="ss", vdd=1.08, temp=-40.0, res="wcs"),
            dict(name="c", process="ss", vdd=1.08, temp=105.0, res="bcs")]
    res = {"a": point(a_gain, 0.20), "b": point(b_gain, 0.25), "c": point(c_gain, 0.15, rsh=232.0)}
    ends = {n: {1.08: r, 1.32: {**r, "gain_db_3g": r["gain_db_3g"] + 0.5, "beta3_db_3g": r["beta3_db_3g"] + 0.1}}
            for n, r in res.items()}
    return res, ends, rows


@pytest.mark.parametrize("gains, hi, lo", [((18.0, 18.5, 18.2), "b", "a"), ((18.5, 18.0, 18.2), "a", "b"),
                                           ((18.2, 18.0, 18.5), "c", "b")])
def test_tally_takes_the_sigma_of_the_highest_and_lowest_corner_in_any_order(gains, hi, lo):
    res, ends, rows = case(*gains)
    tl = tally.figures(res, ends, rows, 2.5)
    assert (tl["hi"], tl["lo"]) == (hi, lo)
    want = (max(gains) - min(gains)) + 3 * res[hi]["mm_rss_db"] + 3 * res[lo]["mm_rss_db"]
    assert tl["total_db"] == pytest.approx(want)
    assert tl["spread_db"] == pytest.approx(0.5) and not tl["missing"]


def test_tally_information_lines():
    res, ends, rows = case()
    tl = tally.figures(res, ends, rows, 2.5)
    (x, y, d), = tl["temp_pairs"]
    assert (x, y) == ("a", "b") and d == pytest.approx(-0.5)
    (x, y, dg, dp), = tl["passive_pairs"]
    p = 20 * math.log10(290 / 232)
    assert (x, y) == ("a", "c") and dg == pytest.approx(-0.2) and dp == pytest.approx(-p)   # (S1 + S2 - 2) = -1
    a = tl["per_corner"]["a"]
    assert a["g_supply"] == pytest.approx(0.5) and a["beta3_supply"] == pytest.approx(0.1)


def test_tally_under_and_over_its_bar():
    res, ends, rows = case()                                   # 0.5 + 0.75 + 0.6 = 1.85 dB
    low = tally.figures(res, ends, rows, 2.5)
    assert not low["over"] and not report.flags(report.spread_tally(low, {}))
    high = tally.figures(res, ends, rows, 1.8)
    assert high["over"]
    assert report.flags(report.spread_tally(high, {})) == ["OVER BUDGET: 3 GHz tally = 1.85 dB, over 1.8 dB"]


def test_an_incomplete_tally_is_flagged():
    res, ends, rows = case()
    del res["b"], ends["b"]
    tl = tally.figures(res, ends, rows, 2.5)
    assert tl["over"] and any("2 of the 3" in w for w in tl["missing"])
    assert any("incomplete" in f for f in report.flags(report.spread_tally(tl, {})))


def test_tally_refuses_missing_inputs():
    res, ends, rows = case()
    del ends["a"][1.32]
    with pytest.raises(ValueError, match="supply ends"):
        tally.figures(res, ends, rows, 2.5)
    res, ends, rows = case()
    res["a"]["mm_rss_db"] = float("nan")
    with pytest.raises(ValueError):
        tally.figures(res, ends, rows, 2.5)


def test_cli_takes_no_mismatch_sigma_input_any_more():
    with pytest.raises(SystemExit) as e:
        main(["--corner", "tt", "--mismatch-sigma-db", "0.3"])
    assert e.value.code != 0


def test_mismatch_table_flags_a_sum_over_the_target():
    from budget import mismatch as mm
    s = {"mm": {k: {"n": 4} for k in mm.DEVICES}}
    fig = {"mm_g1": 4.3, "mm_g2": 5.5, "mm_rs": 385.0, "mm_m": 4.0, "mm_loop_d": 295.0, "mm_k_ib1": 0.83,
           "mm_k_ib2": 0.94, **{f"mm_{g}_db": 0.05 for g, _, _ in mm.GROUPS}}
    res = {"x": {**fig, "mm_rss_db": 0.219}, "y": {**fig, "mm_rss_db": 0.221}}
    flags = report.flags(report.mismatch(res, s, {("x", "m2r"): {"sigma_db": 0.1, "samples": 40, "of": 40}}, "t"))
    assert flags == ["OVER BUDGET: 3 GHz gain's mismatch sigma at y = 0.221 dB (budget), over 0.22 dB"]


def n_for(rin_target):
    """A small-signal namespace whose (ro + RD1)/(1 + gm' ro) is rin_target (ro = 800, RD1 = 250 ohm)."""
    ro, rd = 800.0, 250.0
    gm_ = ((ro + rd) / rin_target - 1) / ro
    return SimpleNamespace(gm1=gm_ * 0.9, gm1_=gm_, gds1=1 / ro, rd1=rd, rr1=200.0, i1=2e-3)


@pytest.mark.parametrize("rin, flagged", [(44.8, True), (45.2, False), (50.0, False), (55.8, False), (56.2, True)])
def test_the_match_window_on_re_zin(rin, flagged):
    n = n_for(rin)
    f = corner.match_figures({"R_Ls1": 34.0}, {"mp1_ids": 3.4e-4, "m1_vgs": 0.6, "m1r_vgs": 0.6}, n)
    assert f["re_zin_dc"] == pytest.approx(rin)
    assert f["rin_flag"] is flagged


@pytest.mark.parametrize("margin, flagged", [(0.099, True), (0.101, False), (-0.05, True)])
def test_each_headroom_row_is_held_to_its_bar(margin, flagged):
    keys = [k for _, k in report.HEADROOM]
    res = {"x": {"vdd": 1.08, **{k: 0.3 for k in keys}}, "y": {"vdd": 1.08, **{k: 0.3 for k in keys}}}
    res["y"]["hr_m2"] = margin
    lines = report.flags(report.headroom(res))
    if flagged:
        assert len(lines) == 1 and "M2 at y" in lines[0]
    else:
        assert lines == []
