"""S = d ln|Z| / d ln R against loads with known answers, the 3 GHz tally's arithmetic, and its flags."""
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
    t = m.tally(0.5, 0.25, 2.0, 0.3, 0.4, 0.2)
    assert t["passive"] == pytest.approx(1.25 * 2.0)
    assert t["mismatch"] == pytest.approx(0.8)
    assert t["total"] == pytest.approx(2.5 + 0.3 + 0.4 + 0.8)
    assert m.tally(1.5, 1.0, 2.0, 0, 0, 0.1)["passive"] == pytest.approx(1.0)   # |2 - S1 - S2|
    with pytest.raises(ValueError):
        m.tally(0.5, 0.5, 2.0, -0.1, 0.0, 0.2)


def point(gain, beta3, s1, s2, rsh):
    return {"gain_db_3g": gain, "beta3_db_3g": beta3, "s1_3g": s1, "s2_3g": s2, "rsh": rsh}


def case(hot_gain=18.0, cold_gain=18.5):
    """Three corners: a and b differ in temperature alone, a and c in the passive corner alone."""
    rows = [dict(name="a", process="ss", vdd=1.08, temp=105.0, res="wcs"),
            dict(name="b", process="ss", vdd=1.08, temp=-40.0, res="wcs"),
            dict(name="c", process="ss", vdd=1.08, temp=105.0, res="bcs")]
    res = {"a": point(hot_gain, -0.9, 0.5, 0.5, 290.0), "b": point(cold_gain, -0.6, 0.5, 0.5, 290.0),
           "c": point(18.2, -1.0, 0.5, 0.5, 232.0)}
    ends = {n: {1.08: r, 1.32: {**r, "gain_db_3g": r["gain_db_3g"] + 0.5, "beta3_db_3g": r["beta3_db_3g"] + 0.1}}
            for n, r in res.items()}
    return res, ends, rows


def test_tally_figures_by_hand():
    res, ends, rows = case()
    tl = tally.figures(res, ends, rows, 0.25)
    p = 20 * math.log10(290 / 232)
    assert tl["passive_db"] == pytest.approx(p)
    assert tl["cascode_db"] == pytest.approx(-0.5 - -1.0)             # beta3 from -1.0 (c) to -0.5 (b at 1.32 V)
    assert tl["temperature_db"] == pytest.approx(abs((18.0 + 0.9) - (18.5 + 0.6)))   # same sheet: no sheet part
    a = tl["per_corner"]["a"]
    assert a["t_supply"] == pytest.approx(0.4)                        # 0.5 dB of gain less 0.1 dB of beta3
    assert a["g_supply"] == pytest.approx(0.5) and a["g_lo"] == pytest.approx(18.0)
    assert a["t_total"] == pytest.approx(1.0 * p + 0.5 + 0.4 + 0.2 + 1.0)
    assert tl["missing"] == [] and a["over"]
    # the passive pair: c against a predicts (S1 + S2 - 2) 20 log(232/290) = +p for a 0.2 dB gain step
    (x, y, dg, dp), = tl["passive_pairs"]
    assert (x, y) == ("a", "c") and dg == pytest.approx(-0.2) and dp == pytest.approx(-p)


@pytest.mark.parametrize("hot, cold", [(18.0, 18.9), (18.9, 18.0)])
def test_temperature_term_is_a_magnitude_in_either_order(hot, cold):
    res, ends, rows = case(hot, cold)
    tl = tally.figures(res, ends, rows, 0.25)
    assert tl["temperature_db"] == pytest.approx(abs((hot + 0.9) - (cold + 0.6)))


def test_tally_under_and_over_its_bar():
    res, ends, rows = case()
    for n in res:                                                      # a ratiometric load: no passive term
        for r in [res[n], *ends[n].values()]:
            r["s1_3g"] = r["s2_3g"] = 1.0
    low = tally.figures(res, ends, rows, 0.01)
    assert not any(p["over"] for p in low["per_corner"].values())
    assert not [f for f in report.flags(report.spread_tally(res, low, "test")) if "tally at" in f]
    high = tally.figures(res, ends, rows, 0.30)                        # 1.2 dB of mismatch tips it over
    assert all(p["over"] for p in high["per_corner"].values())
    text = report.spread_tally(res, high, "test")
    assert sum("OVER BUDGET: 3 GHz tally at" in f for f in report.flags(text)) == 3


def test_an_incomplete_tally_is_flagged():
    res, ends, rows = case()
    del res["b"], ends["b"]
    tl = tally.figures(res, ends, rows, 0.2)
    assert any("temperature" in w for w in tl["missing"]) and any("2 of the 3" in w for w in tl["missing"])
    assert any("incomplete" in f for f in report.flags(report.spread_tally(res, tl, "test")))


def test_tally_refuses_missing_or_garbled_inputs():
    res, ends, rows = case()
    for sigma in (0.0, -0.2, float("nan"), "0.3"):
        with pytest.raises(ValueError):
            tally.figures(res, ends, rows, sigma)
    del ends["a"][1.32]
    with pytest.raises(ValueError, match="supply ends"):
        tally.figures(res, ends, rows, 0.2)


@pytest.mark.parametrize("bad", ["abc", "-0.3", "0", "nan"])
def test_cli_refuses_a_garbled_sigma(bad):
    with pytest.raises(SystemExit) as e:
        main(["--corner", "tt", "--mismatch-sigma-db", bad])
    assert e.value.code != 0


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


@pytest.mark.parametrize("s_a, s_c", [(0.2, 0.8), (0.8, 0.2)])
def test_worst_corner_is_the_highest_tally_in_either_order(s_a, s_c):
    res, ends, rows = case()
    for n, s1 in (("a", s_a), ("c", s_c)):
        for r in [res[n], *ends[n].values()]:
            r["s1_3g"] = s1
    tl = tally.figures(res, ends, rows, 0.2)
    totals = {n: p["t_total"] for n, p in tl["per_corner"].items()}
    assert totals["a"] != pytest.approx(totals["c"])
    assert tl["worst_db"] == max(totals.values())
    assert max(totals, key=totals.get) == ("a" if s_a < s_c else "c")     # the lower S carries more sheet
