"""Slopes of the output powers against the input power between two two-tone runs, and what they must show.

Below compression a fundamental grows 1 dB and an IM3 product 3 dB for each dB of input; the IIP3 of either
run is only an intercept of the small-signal asymptotes where both slopes hold.
"""
import math

IM3_SLOPE, IM3_SLOPE_TOL = 3.0, 0.3      # dB/dB: a slope off 3 by more than 0.3 is a failure
FUND_SLOPE, FUND_SLOPE_TOL = 1.0, 0.1    # dB/dB: 0.1 over 10 dB is 1 dB of compression (or of expansion)
MIN_STEP_DB = 1.0                        # least input step that gives a slope


class SlopeError(ValueError):
    """Two runs that give no slope: a missing or non-numeric figure, or input powers too close together."""


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SlopeError(f"{what}: {value!r} is not a number")
    if not math.isfinite(value):
        raise SlopeError(f"{what}: {value!r} is not finite")
    return float(value)


def slope(pin_a, pout_a, pin_b, pout_b):
    """d Pout / d Pin (dB per dB) between two runs (pin, pout in dBm); the order of the runs does not matter."""
    pin_a, pout_a = _number(pin_a, "input power a"), _number(pout_a, "output power a")
    pin_b, pout_b = _number(pin_b, "input power b"), _number(pout_b, "output power b")
    if abs(pin_b - pin_a) < MIN_STEP_DB:
        raise SlopeError(f"input powers {pin_a:g} and {pin_b:g} dBm are less than {MIN_STEP_DB:g} dB apart")
    return (pout_b - pout_a) / (pin_b - pin_a)


def slopes(run_a, run_b):
    """(fundamental slope, IM3 slope) between two runs' figures (dicts with pin_dbm, p_fund_dbm, p_im3_dbm)."""
    for name, run in (("a", run_a), ("b", run_b)):
        if not isinstance(run, dict):
            raise SlopeError(f"run {name}: no figures ({run!r})")
        missing = [k for k in ("pin_dbm", "p_fund_dbm", "p_im3_dbm") if k not in run]
        if missing:
            raise SlopeError(f"run {name}: no {', '.join(missing)}")
    return (slope(run_a["pin_dbm"], run_a["p_fund_dbm"], run_b["pin_dbm"], run_b["p_fund_dbm"]),
            slope(run_a["pin_dbm"], run_a["p_im3_dbm"], run_b["pin_dbm"], run_b["p_im3_dbm"]))


def slope_failures(fund_slope, im3_slope):
    """The slope failures in words (an empty list when both hold)."""
    out = []
    if abs(im3_slope - IM3_SLOPE) > IM3_SLOPE_TOL:
        out.append(f"IM3 slope {im3_slope:.3f} dB/dB, off {IM3_SLOPE:g} by more than {IM3_SLOPE_TOL:g}")
    if abs(fund_slope - FUND_SLOPE) > FUND_SLOPE_TOL:
        out.append(f"fundamental slope {fund_slope:.3f} dB/dB, off {FUND_SLOPE:g} by more than {FUND_SLOPE_TOL:g}")
    return out
