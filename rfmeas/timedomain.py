"""Transient figures: time-weighted window means, and the tone phasor of a record.

The phasor of x at f over a window of whole periods, sampled uniformly at t_k:
    X(f) = (2/N) sum_k x(t_k) exp(-j 2 pi f t_k)
"""
import numpy as np

from .errors import MeasurementError, SweepError
from .wrdata import read, vector

POINTS_PER_PERIOD = 64
N_PERIODS = 10
F_TONE = 3e9
POWER_WINDOW = 1e-6      # s, the mean supply power is taken over the last 1 us
OFF_WINDOW = 100e-9      # s, the off current over the last 100 ns
R_LOAD = 2e3             # ohm, the stated load's resistor at OUT, whose DC current the off bench takes out
LOAD_TOL = 1e-6          # relative: iload must be vout / R_LOAD, sample by sample


def window_mean(t, y, width):
    """Time-weighted (trapezoidal) mean of y over the last `width` seconds of a non-uniform record."""
    t_start = t[-1] - width
    if t_start < t[0] - 1e-9 * width:
        raise SweepError(f"record of {(t[-1] - t[0]) * 1e9:.6g} ns is shorter than the "
                         f"{width * 1e9:.6g} ns averaging window")
    tt = np.concatenate(([t_start], t[t > t_start]))
    yy = np.interp(tt, t, y)
    return float(np.sum(np.diff(tt) * (yy[1:] + yy[:-1]) / 2) / width)


def last_window(t, x, span, n):
    """n uniform samples (spline-interpolated) of the record's last `span` seconds, end excluded. A record with a
    sample that is not finite, or whose time does not rise, is refused rather than handed to the spline."""
    from scipy.interpolate import CubicSpline   # imported here: only the tone figures need it
    t, x = np.asarray(t, float), np.asarray(x, float)
    if t.ndim != 1 or t.shape != x.shape or t.size < 2:
        raise SweepError(f"record: {x.shape} samples on a time scale of {t.shape}")
    if not np.all(np.isfinite(t)):
        raise MeasurementError("record: a time that is not finite")
    bad = ~np.isfinite(x)
    if bad.any():
        raise MeasurementError(f"record: a sample that is not finite at t = {t[bad][0]:.6g} s")
    if np.any(np.diff(t) <= 0):
        raise SweepError("record: the time scale does not rise")
    tk = t[-1] - span + np.arange(n) * span / n
    return tk, CubicSpline(t, x)(tk)


def dft(tk, xk, f):
    """Complex amplitude at f of uniform samples spanning whole periods of f."""
    return 2 / len(tk) * np.sum(xk * np.exp(-2j * np.pi * f * tk))


def phasor(t, x, f, n_periods=N_PERIODS, points=POINTS_PER_PERIOD):
    """Complex amplitude of x at f over the record's last n_periods periods."""
    span = n_periods / f
    if t[-1] - t[0] < span * (1 - 1e-9):
        raise SweepError(f"record of {(t[-1] - t[0]) * 1e9:.6g} ns is shorter than {n_periods} "
                         f"periods of {f / 1e9:.6g} GHz ({span * 1e9:.6g} ns)")
    return dft(*last_window(t, x, span, n_periods * points), f)


def tone_gain_db(t, vin, vout, f=F_TONE):
    """20 log10 |Vout(f) / Vin(f)| over the last 10 periods of the tone."""
    xin, xout = phasor(t, vin, f), phasor(t, vout, f)
    if abs(xin) == 0 or abs(xout) == 0:
        raise MeasurementError(f"tran: no {f / 1e9:.6g} GHz tone at the "
                               f"{'input' if abs(xin) == 0 else 'output'}")
    return float(20 * np.log10(abs(xout) / abs(xin)))


def tran_figures(run, f=F_TONE):
    d = read(run / "tran.dat")
    return {"gain_db": tone_gain_db(d.scale, vector(d, "vin"), vector(d, "vout"), f)}


def power_figures(run):
    d = read(run / "power.dat")
    p = window_mean(d.scale, vector(d, "vdd") * vector(d, "idd"), POWER_WINDOW)
    if p <= 0:
        raise MeasurementError(f"power: mean vdd*idd = {p:.6g} W is not positive: idd must be "
                               "the current drawn from the supply")
    return {"pdc_mw": p * 1e3}


def off_figures(run):
    """Power-down figures over the last OFF_WINDOW of off.dat (EN low, supply steady), from its vectors idd, the
    VDD pin's current, iload, the stated load's DC current (V(OUT)/2 kohm, from VDD through LD2 and RD2), and
    vout, V(OUT):
        idd_off_ua     = mean(idd - iload)   the IP's own current (rows idd_off, idd_off_hot)
        idd_pin_off_ua = mean(idd)           the VDD pin's whole current, the load's DC path in place
        out_off_v      = mean(vout)          OUT's DC level
    iload must be vout / R_LOAD at every sample, and the pin's current positive: it carries at least the load's."""
    d = read(run / "off.dat")
    idd, iload, vout = (vector(d, n) for n in ("idd", "iload", "vout"))
    bad = np.abs(iload * R_LOAD - vout) > LOAD_TOL * np.maximum(np.abs(vout), 1e-3)
    if bad.any():
        k = int(np.argmax(bad))
        raise MeasurementError(f"off: at {d.scale[k] * 1e9:.6g} ns iload = {iload[k]:.9g} A is not "
                               f"vout / {R_LOAD:g} ohm (vout = {vout[k]:.9g} V)")
    figs = {"idd_off_ua": window_mean(d.scale, idd - iload, OFF_WINDOW) * 1e6,
            "idd_pin_off_ua": window_mean(d.scale, idd, OFF_WINDOW) * 1e6,
            "out_off_v": window_mean(d.scale, vout, OFF_WINDOW)}
    if figs["idd_pin_off_ua"] <= 0:
        raise MeasurementError(f"off: mean VDD pin current {figs['idd_pin_off_ua']:.6g} uA is not positive: idd "
                               "must be the current drawn from the supply")
    return figs
