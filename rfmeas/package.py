"""The LNA on a package (pkg bench): stability and gain ripple against the same LNA on an ideal supply.

    pkg_k_min      Rollett K of the packaged two-port, least over 0.1 to 20 GHz (skrf, as the sp bench)
    pkg_mu_min     Edwards-Sinsky mu of the same, least over the sweep
    pkg_ripple_db  max over 1 to 5 GHz of | 20 log|S21 packaged| - 20 log|S21 ideal supply| |

Both amplifiers are in one deck with the same DC (the package wires are lossless), so the reference bias
(i1r, i2r in bias.dat) must equal the packaged one (i1, i2) within REF_TOL, or the two gains are not of one
amplifier and no figure is given.
"""
import numpy as np

from . import band, sparam
from .bias import read_bias
from .errors import MeasurementError
from .wrdata import read, vector

F_LO, F_HI = 1e9, 5e9
REF_TOL = 0.01      # the reference amplifier's bias may differ from the packaged one's by 1 % at most


def ripple_db(f, s21, s21_ref, lo=F_LO, hi=F_HI):
    """Largest |gain difference| in dB over lo..hi (edges interpolated), packaged against reference."""
    diff = band.db20(s21) - band.db20(s21_ref)
    return float(np.max(np.abs(band.over(f, diff, lo, hi))))


def package_figures(f, s, s21_ref):
    """pkg_k_min, pkg_mu_min over the K sweep (0.1 to 20 GHz) and pkg_ripple_db over 1 to 5 GHz."""
    stab = sparam.stability_figures(f, s)
    return {"pkg_k_min": stab["k_min"], "pkg_mu_min": stab["mu_min"],
            "pkg_ripple_db": ripple_db(f, s[:, 1, 0], s21_ref)}


def check_reference_bias(bias):
    """The reference amplifier must sit at the packaged one's operating point (lossless package wires)."""
    for name in ("i1", "i2"):
        i, iref = bias[name], bias[name + "r"]
        if not (i > 0 and abs(iref - i) <= REF_TOL * i):
            raise MeasurementError(f"pkg: reference bias {name}r = {iref * 1e3:.6g} mA against the packaged "
                                   f"{name} = {i * 1e3:.6g} mA: not one operating point")


def figures(run):
    check_reference_bias(read_bias(run, ("i1", "i2", "i1r", "i2r")))
    t = read(run / "pkg.dat")
    s = sparam.s_matrix(*(vector(t, n, True) for n in ("s11", "s21", "s12", "s22")))
    return package_figures(t.scale, s, vector(t, "s21r", True))
