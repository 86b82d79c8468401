"""Start-up of the bias from a supply ramp: time for both stage currents to settle within 2 %.

The reference iref(V) is the bias versus supply from a forced-on start. From the instant
t0 at which the supply first reaches 1.08 V, each current is compared with the reference
at the instantaneous supply (clamped to the reference's ends); settle_us is the last
instant at which either lies outside +-2 %, less t0.
"""
import numpy as np

from . import design
from .errors import MeasurementError, SweepError
from .wrdata import read, vector

V_START = 1.08     # V, the lowest specified supply
BAND = 0.02        # settled: within +-2 % of the reference
V_TOL = 1e-3       # V, a reference may start this much above 1.08 V


def crossing(t, v, level):
    """First instant at which v reaches level, interpolated between samples."""
    above = np.nonzero(v >= level)[0]
    if above.size == 0:
        raise SweepError(f"startup: supply never reaches {level:g} V (peak {np.max(v):.6g} V)")
    k = above[0]
    if k == 0:
        return t[0]
    return t[k - 1] + (t[k] - t[k - 1]) * (level - v[k - 1]) / (v[k] - v[k - 1])


def last_exit(t, margin):
    """Last instant at which margin (> 0 outside the band) falls back to zero; None if never positive."""
    out = np.nonzero(margin > 0)[0]
    if out.size == 0:
        return None
    k = out[-1]
    if k == len(t) - 1:
        raise MeasurementError("startup: current still outside the band at the end of the record")
    return t[k] + (t[k + 1] - t[k]) * margin[k] / (margin[k] - margin[k + 1])


def settle_time(t, vdd, currents, vref, irefs, designs):
    """Settling time (s) of the currents after the supply reaches 1.08 V; raise on a dead or wrong bias."""
    if np.any(np.diff(vref) <= 0):
        raise SweepError("startup: reference supply sweep not strictly increasing")
    if vref[0] > V_START + V_TOL:
        raise SweepError(f"startup: reference starts at {vref[0]:.6g} V, above {V_START} V")
    t0 = crossing(t, vdd, V_START)
    tt = np.concatenate(([t0], t[t > t0]))
    vv = np.interp(tt, t, vdd)
    exits = []
    for name, i, iref_v, i_design in zip(("i1", "i2"), currents, irefs, designs):
        if np.min(iref_v) < design.BIAS_LOW * i_design:
            raise MeasurementError(f"startup: reference {name} falls to {np.min(iref_v) * 1e3:.4g} mA, "
                                   f"below half the design {i_design * 1e3:.4g} mA")
        ref_end = np.interp(vdd[-1], vref, iref_v)
        if i[-1] < design.BIAS_LOW * i_design:
            raise MeasurementError(f"startup: final {name} = {i[-1] * 1e3:.4g} mA, below half the "
                                   f"design {i_design * 1e3:.4g} mA: the bias did not start")
        if abs(i[-1] - ref_end) > BAND * ref_end:
            raise MeasurementError(f"startup: final {name} = {i[-1] * 1e3:.6g} mA, more than 2 % from "
                                   f"the reference {ref_end * 1e3:.6g} mA at {vdd[-1]:.6g} V")
        ii = np.interp(tt, t, i)
        ref = np.interp(vv, vref, iref_v)
        exits.append(last_exit(tt, np.abs(ii - ref) - BAND * ref))
    exits = [x for x in exits if x is not None]
    return max(exits) - t0 if exits else 0.0


def figures(run):
    s = read(run / "startup.dat")
    r = read(run / "ref.dat")
    t_settle = settle_time(s.scale, vector(s, "vdd"), (vector(s, "i1"), vector(s, "i2")),
                           r.scale, (vector(r, "i1"), vector(r, "i2")),
                           (design.I1_DESIGN, design.I2_DESIGN))
    return {"settle_us": t_settle * 1e6}
