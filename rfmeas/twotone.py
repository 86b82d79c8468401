"""Third-order intercept of a two-tone record, and the cubic fit of a single-tone compression sweep.

Model: y = a1 x - a3 x^3, compressive for a3 > 0 (same sign as a1). For one tone of amplitude A
the fundamental is a1 A - (3/4) a3 A^3; for two tones of A each the IM3 product is (3/4) a3 A^3,
so the input intercept amplitude per tone is A_IIP3 = sqrt(4 a1 / (3 a3)), and from a record
    IIP3 (dBm) = Pin (dBm) + (P_fund - P_im3) / 2.
"""
import numpy as np

from .errors import FitError, SweepError
from .timedomain import dft, last_window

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


def _tones(t, vout, f1, f2):
    """Phasors at f1, f2, 2f1-f2 and 2f2-f1 over the record's last whole beat periods."""
    m = whole_beats(f1, f2, t[-1] - t[0])
    span = m / abs(f2 - f1)
    n = int(np.ceil(SAMPLES_PER_PERIOD * 3 * max(f1, f2) * span))
    tk, yk = last_window(t, vout, span, n)
    return dft(tk, yk, f1), dft(tk, yk, f2), dft(tk, yk, 2 * f1 - f2), dft(tk, yk, 2 * f2 - f1)


def products(t, vout, f1, f2):
    """(fund, im3) amplitudes of a two-tone record: the weaker fundamental and the stronger IM3 product.

    An IM3 product below the numeric floor or in expansive phase (not compressive) raises FitError.
    """
    y1, y2, y12, y21 = _tones(t, vout, f1, f2)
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
    """
    fund, im3 = products(t, vout, f1, f2)
    return float(pin_dbm + 20 * np.log10(fund / im3) / 2)


def slopes(a, b):
    """dB per dB of input of the fundamental and of IM3 between two two-tone points (pin_dbm, fund, im3),
    given in either order: 1 and 3 for a cubic below compression."""
    (p1, f1, i1), (p2, f2, i2) = sorted((a, b))
    if not p2 - p1 > 0:
        raise FitError(f"two-tone slopes: input powers {p1:g} and {p2:g} dBm are not apart")
    if min(f1, i1, f2, i2) <= 0:
        raise FitError("two-tone slopes: an amplitude that is not positive")
    return {"fund": float(20 * np.log10(f2 / f1) / (p2 - p1)), "im3": float(20 * np.log10(i2 / i1) / (p2 - p1))}


def fit_compression(a_in, a_out):
    """a1, a3 of y = a1 x - a3 x^3 from single-tone amplitudes: a_out = a1 A - (3/4) a3 A^3."""
    a_in, a_out = np.asarray(a_in, float), np.asarray(a_out, float)
    if a_in.size < 3 or a_in.size != a_out.size:
        raise FitError(f"compression fit: {a_in.size} input and {a_out.size} output amplitudes, "
                       "at least 3 pairs needed")
    basis = np.column_stack((a_in, -0.75 * a_in ** 3))
    (a1, a3), *_ = np.linalg.lstsq(basis, a_out, rcond=None)
    if a3 <= 0 or a1 <= 0:
        raise FitError(f"compression fit: a1 = {a1:.6g}, a3 = {a3:.6g}: no gain or no compression")
    resid = np.max(np.abs(basis @ (a1, a3) - a_out) / np.abs(a_out))
    if resid > MAX_FIT_RESIDUAL:
        raise FitError(f"compression fit: worst residual {resid * 100:.3g} % above "
                       f"{MAX_FIT_RESIDUAL * 100:.3g} %: not a cubic")
    return float(a1), float(a3)


def iip3_amplitude(a1, a3):
    """Input amplitude per tone at which the extrapolated IM3 meets the fundamental."""
    return float(np.sqrt(4 * a1 / (3 * a3)))
