"""Figures over a frequency band: the sweep must cover it, its edges count (inclusive)."""
import numpy as np

from .errors import MeasurementError, SweepError

MIN_POINTS = 9     # grid points inside a band: coarser than this cannot locate a worst
REL_TOL = 1e-9     # a sweep edge written as 4.99999999e9 still counts as 5 GHz


def over(f, y, lo, hi):
    """Values of the real figure y over lo..hi: its grid points inside, and y interpolated at both edges."""
    if f[0] > lo * (1 + REL_TOL) or f[-1] < hi * (1 - REL_TOL):
        raise SweepError(f"sweep {f[0] / 1e9:.6g} to {f[-1] / 1e9:.6g} GHz does not cover "
                         f"{lo / 1e9:.6g} to {hi / 1e9:.6g} GHz")
    inside = (f > lo) & (f < hi)
    if inside.sum() < MIN_POINTS:
        raise SweepError(f"only {inside.sum()} sweep points within {lo / 1e9:.6g} to "
                         f"{hi / 1e9:.6g} GHz, at least {MIN_POINTS} needed")
    return np.concatenate(([np.interp(lo, f, y)], y[inside], [np.interp(hi, f, y)]))


def at(f, y, f0):
    """The real figure y at f0, linearly interpolated; f0 must lie within the sweep."""
    if not f[0] * (1 - REL_TOL) <= f0 <= f[-1] * (1 + REL_TOL):
        raise SweepError(f"{f0 / 1e9:.6g} GHz lies outside the sweep {f[0] / 1e9:.6g} to {f[-1] / 1e9:.6g} GHz")
    return float(np.interp(f0, f, y))


def db20(x, floor=1e-15):
    """20 log10 |x|, a magnitude below floor (an exact match, a dead output) reading as floor (-300 dB)."""
    mag = np.abs(x)
    if not np.all(np.isfinite(mag)):
        raise MeasurementError("a non-finite magnitude where a dB value is needed")
    return 20 * np.log10(np.maximum(mag, floor))
