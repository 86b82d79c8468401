"""Input match and voltage gain from the ac bench: Zin = vin/iin, S11 = (Zin - Z0)/(Zin + Z0), Av = vout/vin."""
import numpy as np

from . import band
from .errors import MeasurementError
from .wrdata import read, vector

Z0 = 50.0
F_LO, F_HI, F_MID = 1e9, 5e9, 3e9


def s11_from_zin(zin, z0=Z0):
    return (zin - z0) / (zin + z0)


def ac_figures(f, vin, iin, vout):
    """s11_max_db (worst, highest), gain_min_db (least) over 1-5 GHz, and gain_3g_db."""
    with np.errstate(divide="ignore", invalid="ignore"):
        s11 = s11_from_zin(vin / iin)
        av = vout / vin
    if not (np.all(np.isfinite(s11)) and np.all(np.isfinite(av))):
        raise MeasurementError("ac: zero input voltage or current, Zin or Av undefined")
    s11_db, gain_db = band.db20(s11), band.db20(av)
    return {"s11_max_db": float(np.max(band.over(f, s11_db, F_LO, F_HI))),
            "gain_min_db": float(np.min(band.over(f, gain_db, F_LO, F_HI))),
            "gain_3g_db": band.at(f, gain_db, F_MID)}


def figures(run):
    t = read(run / "ac.dat")
    return ac_figures(t.scale, vector(t, "vin", True), vector(t, "iin", True), vector(t, "vout", True))
