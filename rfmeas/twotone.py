"""Third-order intercept of a two-tone record, and the cubic fit of a single-tone compression sweep.

Model: y = a1 x - a3 x^3, compressive for a3 > 0 (same sign as a1). For one tone of amplitude A
the fundamental is a1 A - (3/4) a3 A^3; for two tones of A each the IM3 product is (3/4) a3 A^3,
so the input intercept amplitude per tone is A_IIP3 = sqrt(4 a1 / (3 a3)), and from a record
    IIP3 (dBm) = Pin (dBm) + (P_fund - P_im3) / 2.

The twotone bench's record (figures): the source EMF and OUT. Each tone's available power is read back
from the EMF, P = |E|^2 / (8 Rs); the output powers are those into the load's 2 kohm, |V|^2 / (2 RL).
"""
import numpy as np

from .errors import FitError, MeasurementError, SweepError
from .timedomain import dft, last_window
from .wrdata import read, vector

IM3_FLOOR = 1e-6          # IM3 below this fraction of the fundamental (-120 dBc) is numeric noise
SAMPLES_PER_PERIOD = 16   # at the third harmonic of the upper tone
MAX_FIT_RESIDUAL = 0.05   # relative, worst point of a compression fit


def whole_beats(f1, f2, span):
    """Least whole number of beat periods 1/|f2 - f1| that also holds whole periods of f1 and f2."""
    df = abs(f2 - f1)
    if df == 0:
        raise SweepError("two-tone: the tones are equal")
    for m in range(1, int(span * df * (1 + 1e-9)) + 1):
        if abs(m * f1 / df - round(m * f1 / df)) < 1e-6:
            return m
    raise SweepError(f"two-tone: record of {span * 1e9:.6g} ns holds no whole number of beat periods "
                     f"that is also whole periods of {f1 / 1e9:.9g} GHz")


def intermod(t, vout, f1, f2):
    """(fund, im3): amplitudes of the weaker fundamental and of the stronger IM3 product (2f1-f2 or 2f2-f1)
    over the record's last whole beats.

    An IM3 product below the numeric floor or in expansive phase (not compressive) raises FitError.
    """
    m = whole_beats(f1, f2, t[-1] - t[0])
    span = m / abs(f2 - f1)
    n = int(np.ceil(SAMPLES_PER_PERIOD * 3 * max(f1, f2) * span))
    tk, yk = last_window(t, vout, span, n)
    y1, y2 = dft(tk, yk, f1), dft(tk, yk, f2)
    y12, y21 = dft(tk, yk, 2 * f1 - f2), dft(tk, yk, 2 * f2 - f1)
    fund = min(abs(y1), abs(y2))
    # IM3 phasor referred to the fundamentals' phases: negative real part for a compressive cubic
    im3, ref = (y12, np.conj(y1) ** 2 * y2) if abs(y12) >= abs(y21) else (y21, np.conj(y2) ** 2 * y1)
    if abs(im3) < IM3_FLOOR * fund:
        raise FitError(f"two-tone: IM3 {20 * np.log10(abs(im3) / fund + 1e-300):.1f} dBc is below the "
                       f"numeric floor ({20 * np.log10(IM3_FLOOR):.0f} dBc): no finite intercept")
    if (im3 * ref).real >= 0:
        raise FitError("two-tone: the IM3 product is expansive (a3 <= 0 in y = a1 x - a3 x^3): "
                       "no compressive intercept")
    return float(fund), float(abs(im3))


def iip3_dbm(t, vout, f1, f2, pin_dbm):
    """Input IIP3 (dBm) from the output record of two tones of pin_dbm available power each.

    Worst case: the weaker fundamental against the stronger of the IM3 products at 2f1-f2 and 2f2-f1.
    An IM3 product below the numeric floor or in expansive phase (not compressive) raises FitError.
    """
    return iip3_of(pin_dbm, *intermod(t, vout, f1, f2))


def iip3_of(pin_dbm, fund, im3):
    """IIP3 (dBm) of two tones of pin_dbm each whose fundamental and IM3 amplitudes are fund and im3."""
    return float(pin_dbm + 20 * np.log10(fund / im3) / 2)


# --- the twotone bench (benches/twotone.sp) ------------------------------------------------------------
F1, F2 = 4.0e9, 4.04e9   # Hz, the specification's tones
RS = 50.0                # ohm, the bench's source resistance
RL = 2000.0              # ohm, the resistive part of the stated load at OUT
PIN_MATCH_DB = 0.01      # the two tones' available powers must agree this closely
SAMPLES_EMF = 4096       # uniform samples of the EMF over one beat (its highest tone is 4.04 GHz)


def open_amplitude(pin_dbm, rs=RS):
    """Open-circuit peak voltage of a source of rs with available power pin_dbm: P = V^2 / (8 rs)."""
    return float(np.sqrt(8 * rs * 1e-3 * 10 ** (pin_dbm / 10)))


def dbm(watts):
    return float(10 * np.log10(watts / 1e-3))


def available_dbm(t, vemf, f, span, rs=RS):
    """Available power (dBm) of the tone at f in an EMF record behind rs: |E|^2 / (8 rs), last `span` s."""
    e = abs(dft(*last_window(t, vemf, span, SAMPLES_EMF), f))
    if e == 0:
        raise MeasurementError(f"twotone: no {f / 1e9:.6g} GHz tone in the source EMF")
    return dbm(e ** 2 / (8 * rs))


def _until(t, x, t_end):
    keep = t <= t_end * (1 + 1e-12)
    return t[keep], x[keep]


def bench_figures(t, vemf, vout, f1=F1, f2=F2):
    """Figures of one two-tone record: the tones' available power, IIP3 over the last whole beats,
    the weaker fundamental and stronger IM3 at OUT (dBm into RL), and the IIP3's change from the beats
    before (iip3_settle_db, last minus before), which shows whether the settling time was enough."""
    span = whole_beats(f1, f2, t[-1] - t[0]) / abs(f2 - f1)
    if t[-1] - t[0] < 2 * span * (1 - 1e-9):
        raise SweepError(f"twotone: record of {(t[-1] - t[0]) * 1e9:.6g} ns holds fewer than two windows of "
                         f"{span * 1e9:.6g} ns (the last, and the one before for the settling check)")
    p1, p2 = available_dbm(t, vemf, f1, span), available_dbm(t, vemf, f2, span)
    if abs(p1 - p2) > PIN_MATCH_DB:
        raise MeasurementError(f"twotone: the tones' available powers differ, {p1:.4f} and {p2:.4f} dBm")
    pin = (p1 + p2) / 2
    fund, im3 = intermod(t, vout, f1, f2)
    iip3 = iip3_of(pin, fund, im3)
    iip3_before = iip3_dbm(*_until(t, vout, t[-1] - span), f1, f2, pin)
    return {"pin_dbm": pin, "iip3_dbm": float(iip3), "p_fund_dbm": dbm(fund ** 2 / (2 * RL)),
            "p_im3_dbm": dbm(im3 ** 2 / (2 * RL)), "iip3_settle_db": float(iip3 - iip3_before)}


def figures(run):
    d = read(run / "twotone.dat")
    return bench_figures(d.scale, vector(d, "vemf"), vector(d, "vout"))


def fit_compression(a_in, a_out):
    """a1, a3 of y = a1 x - a3 x^3 from single-tone amplitudes, the small-signal terms of a fit with a fifth
    order beside them: a_out = a1 A - (3/4) a3 A^3 + (5/8) a5 A^5. The fifth order takes the steepening towards
    compression, so a3 is the cubic's own (a cubic alone, fitted up to 1 dB of compression, reads a tanh-like
    stage's intercept high)."""
    a_in, a_out = np.asarray(a_in, float), np.asarray(a_out, float)
    if a_in.size < 4 or a_in.size != a_out.size:
        raise FitError(f"compression fit: {a_in.size} input and {a_out.size} output amplitudes, "
                       "at least 4 pairs needed")
    basis = np.column_stack((a_in, -0.75 * a_in ** 3, 0.625 * a_in ** 5))
    coef, *_ = np.linalg.lstsq(basis, a_out, rcond=None)
    a1, a3 = coef[0], coef[1]
    if a3 <= 0 or a1 <= 0:
        raise FitError(f"compression fit: a1 = {a1:.6g}, a3 = {a3:.6g}: no gain or no compression")
    resid = np.max(np.abs(basis @ coef - a_out) / np.abs(a_out))
    if resid > MAX_FIT_RESIDUAL:
        raise FitError(f"compression fit: worst residual {resid * 100:.3g} % above "
                       f"{MAX_FIT_RESIDUAL * 100:.3g} %: not a cubic with a fifth order")
    return float(a1), float(a3)


def iip3_amplitude(a1, a3):
    """Input amplitude per tone at which the extrapolated IM3 meets the fundamental."""
    return float(np.sqrt(4 * a1 / (3 * a3)))
