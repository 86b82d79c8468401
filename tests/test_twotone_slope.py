"""Slopes of the two-tone runner (twotone.slope): known answers, either order, and inputs that must fail."""
import math

import pytest

from twotone.slope import SlopeError, slope, slope_failures, slopes

LOW = {"pin_dbm": -35.0, "p_fund_dbm": -18.0, "p_im3_dbm": -79.0}
HIGH = {"pin_dbm": -25.0, "p_fund_dbm": -8.2, "p_im3_dbm": -49.6}     # slopes 0.98 and 2.94


def test_known_slopes():
    assert slopes(LOW, HIGH) == pytest.approx((0.98, 2.94), abs=1e-12)
    assert slope(-30, -10, -20, 20) == pytest.approx(3.0)
    assert slope(-30, -10, -20, -40) == pytest.approx(-3.0)           # a falling output keeps its sign


def test_order_of_the_runs_does_not_matter():
    assert slopes(HIGH, LOW) == pytest.approx(slopes(LOW, HIGH), abs=1e-12)
    assert slope(-20, 20, -30, -10) == pytest.approx(slope(-30, -10, -20, 20))


@pytest.mark.parametrize("fund, im3, words", [(1.0, 3.29, []), (1.0, 2.71, []), (1.0, 3.31, ["IM3 slope"]),
                                              (1.0, 2.69, ["IM3 slope"]), (0.89, 3.0, ["fundamental slope"]),
                                              (1.11, 2.0, ["IM3 slope", "fundamental slope"])])
def test_failures_on_either_side(fund, im3, words):
    got = slope_failures(fund, im3)
    assert len(got) == len(words) and all(g.startswith(w) for g, w in zip(got, words))


@pytest.mark.parametrize("bad", [None, "-25", math.nan, math.inf, True])
def test_garbled_figure_fails(bad):
    with pytest.raises(SlopeError):
        slopes(LOW, dict(HIGH, p_im3_dbm=bad))
    with pytest.raises(SlopeError):
        slopes(dict(LOW, pin_dbm=bad), HIGH)


def test_missing_run_or_figure_fails():
    with pytest.raises(SlopeError, match="no p_im3_dbm"):
        slopes(LOW, {k: v for k, v in HIGH.items() if k != "p_im3_dbm"})
    with pytest.raises(SlopeError, match="no figures"):
        slopes(None, HIGH)


def test_equal_input_powers_give_no_slope():
    with pytest.raises(SlopeError, match="less than 1 dB apart"):
        slopes(LOW, dict(HIGH, pin_dbm=-34.5))
