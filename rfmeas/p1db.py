"""Input-referred 1 dB compression point from the p1db bench's single-tone power sweep at 4 GHz.

Each record p1db_<Pin>.dat holds the source EMF, OUT and RFIN over the end of one transient. For each:
    Pin   = |E|^2 / (8 Rs), the tone's available power read back from the EMF (dBm)
    G     = 20 log10 |Vout / E|, over the last N_PERIODS whole periods (any fixed scale cancels below)
    settle = G less G over the N_PERIODS ending SETTLE_GAP earlier (the bias still moving shows here)
The small-signal gain G0 is that of the lowest power; the next power must agree with it within SMALL_SIGNAL_DB,
or the sweep did not start small. P1dB is the first power, going up, at which G falls to G0 - 1 dB, interpolated
linearly in Pin between the two points around it (at most MAX_STEP_DB apart). The figures: p1db_dbm, av_ss_db
(|V(OUT)/V(RFIN)| at the lowest power, the voltage gain of the ac bench at 4 GHz), vout_p1db_mv (the tone's
amplitude at OUT at P1dB, interpolated the same way) and settle_db (the largest settling change, signed).
"""
import numpy as np

from .errors import DataFileError, MeasurementError, SweepError
from .timedomain import dft, last_window
from .twotone import dbm
from .wrdata import read, vector

F_TONE = 4e9
RS = 50.0
N_PERIODS = 10
POINTS = 64 * N_PERIODS          # uniform samples of a window
SETTLE_GAP = 10e-9               # s, the settling window ends this much before the record's end
SETTLE_MAX_DB = 0.02
SMALL_SIGNAL_DB = 0.05           # the two lowest powers' gains must agree this closely
MAX_STEP_DB = 2.0                # the points around P1dB at most this far apart
MIN_POINTS = 4
COMPRESSION_DB = 1.0


def _tone(t, x, f, end):
    """Complex amplitude at f over N_PERIODS periods ending at `end`."""
    span = N_PERIODS / f
    keep = t <= end * (1 + 1e-12)
    if np.count_nonzero(keep) < 2 or end - span < t[0] - 1e-6 * span:
        raise SweepError(f"p1db: the record from {t[0] * 1e9:.6g} ns holds no {N_PERIODS} periods of "
                         f"{f / 1e9:.6g} GHz ending at {end * 1e9:.6g} ns")
    return dft(*last_window(t[keep], x[keep], span, POINTS), f)


def point(t, vemf, vout, vin, f=F_TONE, rs=RS):
    """(pin_dbm, gain_db, av_db, vout amplitude, settle_db) of one record."""
    t_end = t[-1]
    e = _tone(t, vemf, f, t_end)
    o = _tone(t, vout, f, t_end)
    i = _tone(t, vin, f, t_end)
    if abs(e) == 0 or abs(o) == 0 or abs(i) == 0:
        raise MeasurementError(f"p1db: no {f / 1e9:.6g} GHz tone at the "
                               f"{'source' if abs(e) == 0 else 'output' if abs(o) == 0 else 'input'}")
    gain = 20 * np.log10(abs(o) / abs(e))
    e0, o0 = _tone(t, vemf, f, t_end - SETTLE_GAP), _tone(t, vout, f, t_end - SETTLE_GAP)
    if abs(e0) == 0 or abs(o0) == 0:
        raise MeasurementError("p1db: no tone in the settling window")
    settle = gain - 20 * np.log10(abs(o0) / abs(e0))
    pin = dbm(abs(e) ** 2 / (8 * rs))
    return float(pin), float(gain), float(20 * np.log10(abs(o) / abs(i))), float(abs(o)), float(settle)


def compression_point(pin, gain, vout):
    """(P1dB in dBm, Vout amplitude there) from points sorted by rising pin; see the module's docstring."""
    pin, gain, vout = (np.asarray(x, float) for x in (pin, gain, vout))
    if pin.size < MIN_POINTS:
        raise SweepError(f"p1db: {pin.size} powers, at least {MIN_POINTS} needed")
    if np.any(np.diff(pin) <= 1e-3):
        raise SweepError(f"p1db: two records at the same power ({', '.join(f'{p:.3f}' for p in pin)} dBm)")
    if abs(gain[1] - gain[0]) > SMALL_SIGNAL_DB:
        raise SweepError(f"p1db: the gain moves {gain[1] - gain[0]:+.3f} dB from {pin[0]:.2f} to {pin[1]:.2f} dBm: "
                         "the sweep does not start in the small-signal region")
    drop = gain[0] - gain
    k = np.flatnonzero(drop >= COMPRESSION_DB)
    if k.size == 0:
        raise SweepError(f"p1db: the sweep ends at {pin[-1]:.2f} dBm with {drop[-1]:.3f} dB of compression, "
                         f"short of {COMPRESSION_DB:g} dB")
    k = int(k[0])
    if k == 0:
        raise SweepError("p1db: no point before the 1 dB compression")
    if pin[k] - pin[k - 1] > MAX_STEP_DB:
        raise SweepError(f"p1db: the points around 1 dB of compression are {pin[k] - pin[k - 1]:.2f} dB apart, "
                         f"more than {MAX_STEP_DB:g}")
    w = (COMPRESSION_DB - drop[k - 1]) / (drop[k] - drop[k - 1])
    return float(pin[k - 1] + w * (pin[k] - pin[k - 1])), float(vout[k - 1] + w * (vout[k] - vout[k - 1]))


def figures(run):
    files = sorted(run.glob("p1db_*.dat"))
    if not files:
        raise DataFileError(f"{run}: no p1db_*.dat record")
    pts = []
    for path in files:
        d = read(path)
        pts.append(point(d.scale, vector(d, "vemf"), vector(d, "vout"), vector(d, "vin")))
    pts.sort(key=lambda p: p[0])
    pin, gain, av, vo, settle = (np.array(c) for c in zip(*pts))
    worst = int(np.argmax(np.abs(settle)))
    if abs(settle[worst]) > SETTLE_MAX_DB:
        raise MeasurementError(f"p1db: not settled at {pin[worst]:.2f} dBm: the gain moved {settle[worst]:+.4f} dB "
                               f"over the last {SETTLE_GAP * 1e9:g} ns (at most {SETTLE_MAX_DB:g})")
    p1db, v1db = compression_point(pin, gain, vo)
    return {"p1db_dbm": p1db, "av_ss_db": float(av[0]), "vout_p1db_mv": v1db * 1e3,
            "settle_db": float(settle[worst])}
