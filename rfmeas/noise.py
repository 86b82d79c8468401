"""Noise figure from the noise bench: F = 1 + inoise^2 / (4 k T0 Rs).

inoise is the amplifier's own noise referred to the source EMF: the bench's source resistor is noiseless
(noisy=0), and its 290 K noise, 4 k T0 Rs, enters here. (ngspice 45 gives a resistor with an instance `temp`
the noise of temp + 300.15 K at any circuit temperature, so a source resistor written at 16.85 C is at 317 K.)
"""
import numpy as np

from . import band
from .errors import MeasurementError
from .wrdata import read, vector

K_BOLTZMANN = 1.380649e-23   # J/K
T0 = 290.0                   # K, the standard noise temperature of the source
RS = 50.0
F_LO, F_HI, F_MID = 1e9, 5e9, 3e9


def noise_factor(inoise, rs=RS):
    """F from the amplifier's own input-referred noise density (V/sqrt(Hz), to the source EMF)."""
    inoise = np.asarray(inoise, float)
    if not np.all(np.isfinite(inoise)) or np.any(inoise < 0):
        raise MeasurementError("noise: an input-referred noise density that is negative or not finite")
    return 1 + inoise ** 2 / (4 * K_BOLTZMANN * T0 * rs)


def noise_figures(f, inoise):
    nf_db = 10 * np.log10(noise_factor(inoise))
    return {"nf_max_db": float(np.max(band.over(f, nf_db, F_LO, F_HI))),
            "nf_3g_db": band.at(f, nf_db, F_MID)}


def figures(run):
    t = read(run / "noise.dat")
    vector(t, "onoise")          # written by the bench; required so a mis-named table fails
    return noise_figures(t.scale, vector(t, "inoise"))
