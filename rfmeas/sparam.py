"""Two-port stability from the sp bench: Rollett K and Edwards-Sinsky mu over the whole sweep.

    Delta = S11 S22 - S12 S21
    K  = (1 - |S11|^2 - |S22|^2 + |Delta|^2) / (2 |S12 S21|)
    mu = (1 - |S11|^2) / (|S22 - Delta conj(S11)| + |S12 S21|)
"""
import numpy as np

from .errors import MeasurementError, SweepError
from .wrdata import read, vector

Z0 = 50.0
F_START, F_STOP = 0.1e9, 20e9


def s_matrix(s11, s21, s12, s22):
    """(n, 2, 2) S array in skrf's order: s[:, i, j] = S(i+1)(j+1)."""
    return np.stack([np.stack([s11, s12], -1), np.stack([s21, s22], -1)], -2)


def rollett_k(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))


def mu(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def network(f, s, z0=Z0):
    import skrf   # imported here: only this bench needs it
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=s, z0=z0)


def stability_figures(f, s):
    """k_min (skrf's Rollett K) and mu_min, least over a sweep that covers 0.1 to 20 GHz."""
    if f[0] > F_START * (1 + 1e-9) or f[-1] < F_STOP * (1 - 1e-9):
        raise SweepError(f"sp: sweep {f[0] / 1e9:.6g} to {f[-1] / 1e9:.6g} GHz does not cover "
                         f"{F_START / 1e9:.6g} to {F_STOP / 1e9:.6g} GHz")
    k = network(f, s).stability
    m = mu(s)
    if not (np.all(np.isfinite(k)) and np.all(np.isfinite(m))):
        raise MeasurementError("sp: K or mu not finite (S12 S21 = 0 somewhere: no transmission)")
    return {"k_min": float(np.min(k)), "mu_min": float(np.min(m))}


def figures(run):
    t = read(run / "sp.dat")
    s = s_matrix(*(vector(t, n, True) for n in ("s11", "s21", "s12", "s22")))
    return stability_figures(t.scale, s)
