"""EN toggled with the supply steady: does the bias restart after each rise, and power down after each fall?

enable.dat holds the EN voltage, the supply current idd, the load resistor's current iload and the stage
currents i1, i2 over time; ref.dat holds the forced-on operating point (i1, i2). EN edges are found where
v(en) crosses half its swing. For each high window (a rise to the next fall, or to the end) the stage
currents are averaged over its last 100 ns (ending 20 ns before the next edge) and compared with the reference:
    en_ierr_pct   = max over rises and stages of 100 |i - iref| / iref
For each low window that follows a fall, the IP's own current idd - iload over its last 100 ns likewise (the VDD
pin's current less the stated load's DC current, V(OUT)/2 kohm, which flows from VDD through LD2 and RD2):
    en_idd_off_ua = max over falls of 1e6 (idd - iload)
and the time from each rise to the last instant of its high window at which I1 or I2 lies outside +-2 % of
the reference (a current still outside at the window's end gives the whole window):
    en_settle_us  = max over rises, in us
"""
import numpy as np

from .bias import check_bias
from .errors import MeasurementError, SweepError
from .timedomain import window_mean
from .wrdata import read, vector

WINDOW = 100e-9    # s, the end of each window that is averaged
GUARD = 20e-9      # s, kept clear of the next EN edge, so the averaged window holds no edge
SETTLE_TOL = 0.02  # relative band around the reference that counts as settled


def edges(t, en):
    """Instants of the rising and falling crossings of half the EN swing."""
    half = (np.max(en) + np.min(en)) / 2
    if np.max(en) - np.min(en) <= 0:
        raise SweepError("enable: EN never changes")
    high = en > half
    k = np.nonzero(np.diff(high.astype(int)))[0]
    cross = t[k] + (t[k + 1] - t[k]) * (half - en[k]) / (en[k + 1] - en[k])
    return cross[high[k + 1]], cross[~high[k + 1]]


def window_end_mean(t, y, end):
    """Mean of y over the WINDOW that ends at `end`."""
    keep = t <= end
    if np.count_nonzero(keep) < 2 or end - WINDOW < t[0]:
        raise SweepError(f"enable: no {WINDOW * 1e9:g} ns of record before {end * 1e6:.6g} us")
    tt = np.append(t[keep], end)
    return window_mean(tt, np.interp(tt, t, y), WINDOW)


def enable_figures(t, en, idd, iload, i1, i2, ref1, ref2):
    check_bias(ref1, ref2)
    rises, falls = edges(t, en)
    if len(rises) < 2 or len(falls) < 1:
        raise SweepError(f"enable: {len(rises)} rises and {len(falls)} falls of EN; at least 2 and 1 needed")
    errs, offs, settle = [], [], []
    for r in rises:
        later = falls[falls > r]
        end = later[0] - GUARD if later.size else t[-1]
        if end - r < 2 * WINDOW:
            raise SweepError(f"enable: high window from {r * 1e6:.6g} us is shorter than {2 * WINDOW * 1e9:g} ns")
        inside = (t > r) & (t <= end)
        last = r
        for i, ref in ((i1, ref1), (i2, ref2)):
            errs.append(100 * abs(window_end_mean(t, i, end) - ref) / ref)
            out = inside & (np.abs(i - ref) > SETTLE_TOL * ref)
            if out.any():
                k = np.nonzero(out)[0][-1]
                last = max(last, end if k == np.nonzero(inside)[0][-1] else t[k + 1])
        settle.append(1e6 * (last - r))
    for f in falls:
        later = rises[rises > f]
        end = later[0] - GUARD if later.size else t[-1]
        if end - f < 2 * WINDOW:
            raise SweepError(f"enable: low window from {f * 1e6:.6g} us is shorter than {2 * WINDOW * 1e9:g} ns")
        offs.append(1e6 * window_end_mean(t, idd - iload, end))
    return {"en_ierr_pct": max(errs), "en_idd_off_ua": max(offs), "en_settle_us": max(settle)}


def figures(run):
    ref = read(run / "ref.dat", min_rows=1)
    ref1, ref2 = (vector(ref, n) for n in ("i1", "i2"))
    if len(ref1) != 1:
        raise MeasurementError(f"{ref.path}: one operating point expected, found {len(ref1)} rows")
    d = read(run / "enable.dat")
    return enable_figures(d.scale, *(vector(d, n) for n in ("en", "idd", "iload", "i1", "i2")),
                          float(ref1[0]), float(ref2[0]))
