"""Noise figure from the noise bench: F = inoise^2 / (4 k T0 Rs), inoise referred to the source EMF."""
import numpy as np

from . import band
from .errors import MeasurementError
from .wrdata import read, vector

K_BOLTZMANN = 1.380649e-23   # J/K
T0 = 290.0                   # K, the standard noise temperature of the source
RS = 50.0
F_LO, F_HI, F_MID = 1e9, 5e9, 3e9


def noise_factor(inoise, rs=RS):
    """F from the input-referred noise density (V/sqrt(Hz)) that includes the source resistor's own noise."""
    f = inoise ** 2 / (4 * K_BOLTZMANN * T0 * rs)
    if np.any(f < 1 - 1e-9):
        raise MeasurementError(f"noise: F = {np.min(f):.6g} < 1: inoise lacks the source resistor's "
                               "noise or is not referred to the source EMF")
    return f


def noise_figures(f, inoise):
    nf_db = 10 * np.log10(noise_factor(inoise))
    return {"nf_max_db": float(np.max(band.over(f, nf_db, F_LO, F_HI))),
            "nf_3g_db": band.at(f, nf_db, F_MID)}


def figures(run):
    t = read(run / "noise.dat")
    vector(t, "onoise")          # written by the bench; required so a mis-named table fails
    return noise_figures(t.scale, vector(t, "inoise"))
