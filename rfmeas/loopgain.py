"""Loop gain by double injection (Tian's method) and its stability margins.

The loop is broken at one node by a probe: a series voltage source from the driving side a (the amplifier's
output) to the driven side b (the gates it drives), and a shunt current source into a. Two AC runs with the
same DC (the probe is 0 V and 0 A):
    run V: 1 V in the series source, 0 A in the shunt one; va, vb are the voltages either side (vb - va = 1);
    run I: 0 V in the series source, 1 A into a;            i is the current through the series source, a to b.
The loop gain, with the closed loop's characteristic 1 + T (negative feedback: T > 0 at low frequency), is
    T = -(va + i) / (vb + i)
which equals Middlebrook's (Tv Ti - 1) / (Tv + Ti + 2) with Tv = -va/vb and Ti = (1 - i)/i, and holds whatever
the impedances either side of the break: a VCCS gm driving Ya, loaded by Yb, gives T = gm/(Ya + Yb).

Margins, from |T| and its phase unwrapped from the lowest frequency:
    phase margin   180 + phase(T) at each crossing of |T| = 1; the least over all crossings (pm_deg), its
                   frequency (fu_hz); the loop gain at the lowest frequency in dB (t0_db).
    gain margin    -20 log10 |T| at each crossing of the phase through -180 deg (or -540, ...); the least over
                   them (gm_db). A crossing below the unity-gain frequency gives a negative margin, and so fails.
    no phase crossing in the sweep (a loop of two poles): gm_db is -20 log10 |T| at the top of the sweep, which
                   bounds the margin from below as long as |T| is still falling there (checked over the sweep's
                   last decade); the sweep must reach |T| <= TOP_DB.
No figure is given when the loop is not negative feedback at the lowest frequency (phase beyond PHASE0_MAX), when
|T| never reaches 1 there (no unity-gain crossing), or when the record is short, garbled or not finite.
"""
import numpy as np

from .errors import MeasurementError, SweepError

TOP_DB = -20.0          # |T| at the top of the sweep must be this far below 0 dB
PHASE0_MAX = 45.0       # deg: the phase at the lowest frequency, for a negative-feedback loop, is near 0
MIN_POINTS = 20


def tian(va, vb, i):
    """Loop gain T from run V (va, vb) and run I (i: series-probe current from a to b), per frequency."""
    va, vb, i = (np.asarray(x, complex) for x in (va, vb, i))
    if not (va.shape == vb.shape == i.shape):
        raise MeasurementError(f"loop gain: runs of unequal length ({len(va)}, {len(vb)}, {len(i)})")
    if not np.allclose(vb - va, 1.0, atol=1e-6):
        raise MeasurementError("loop gain: vb - va is not the 1 V injected in run V (probe polarity or run mixed up)")
    den = vb + i
    if np.any(den == 0):
        raise MeasurementError("loop gain: vb + i = 0 (no load beyond the break)")
    return -(va + i) / den


def _log_interp(f, y, k, frac):
    """y between sweep points k and k+1 at the fraction frac of the way (in log f); also that frequency."""
    fx = np.exp(np.log(f[k]) + frac * (np.log(f[k + 1]) - np.log(f[k])))
    return fx, y[k] + frac * (y[k + 1] - y[k])


def _crossings(y, level):
    """(k, frac) for each crossing of the level by y between points k and k+1 (touching from one side counts)."""
    out = []
    d = y - level
    for k in range(len(y) - 1):
        if d[k] == 0:
            out.append((k, 0.0))
        elif d[k] * d[k + 1] < 0:
            out.append((k, d[k] / (d[k] - d[k + 1])))
    return out


def margins(f, t):
    """pm_deg, gm_db, fu_hz, t0_db of the loop gain t over the sweep f (Hz); raise on any defect."""
    f, t = np.asarray(f, float), np.asarray(t, complex)
    if f.ndim != 1 or len(f) != len(t):
        raise MeasurementError("loop gain: frequency and loop gain of unequal length")
    if len(f) < MIN_POINTS:
        raise SweepError(f"loop gain: {len(f)} sweep points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(t))):
        raise MeasurementError("loop gain: a non-finite frequency or loop gain")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise SweepError("loop gain: frequencies not positive and strictly increasing")
    if np.any(t == 0):
        raise MeasurementError("loop gain: |T| = 0 at some frequency")
    mag_db = 20 * np.log10(np.abs(t))
    phase = np.degrees(np.unwrap(np.angle(t)))
    if abs(phase[0]) > PHASE0_MAX:
        raise MeasurementError(f"loop gain: phase {phase[0]:.1f} deg at {f[0]:.4g} Hz: the loop is not negative "
                               "feedback at the lowest frequency")
    if mag_db[0] <= 0:
        raise MeasurementError(f"loop gain: |T| = {mag_db[0]:.2f} dB at {f[0]:.4g} Hz, never above 1: "
                               "no unity-gain crossing, no phase margin")
    if mag_db[-1] > TOP_DB:
        raise SweepError(f"loop gain: |T| = {mag_db[-1]:.2f} dB at the top of the sweep ({f[-1]:.4g} Hz), "
                         f"above {TOP_DB:g} dB: the sweep stops short")
    pm = []
    for k, frac in _crossings(mag_db, 0.0):
        fx, ph = _log_interp(f, phase, k, frac)
        pm.append((180.0 + ph, fx))
    pm_deg, fu_hz = min(pm)
    gm = []
    lowest = np.floor((phase.min() + 180) / 360)      # every odd multiple of -180 deg that the phase reaches
    for n in range(int(lowest), 1):
        for k, frac in _crossings(phase, -180.0 + 360.0 * n):
            gm.append(-_log_interp(f, mag_db, k, frac)[1])
    if gm:
        gm_db = min(gm)
    else:
        decade = f >= f[-1] / 10
        if f[0] > f[-1] / 10 or np.any(np.diff(mag_db[decade]) >= 0):
            raise SweepError("loop gain: no phase crossing, and |T| is not falling over the sweep's last decade: "
                             "the gain margin has no bound")
        gm_db = -mag_db[-1]
    return {"pm_deg": float(pm_deg), "gm_db": float(gm_db), "fu_hz": float(fu_hz), "t0_db": float(mag_db[0])}
