"""Operating point of a run: the stage currents in bias.dat, checked against design."""
import numpy as np

from . import design
from .errors import DataFileError, DeadBiasError
from .wrdata import read, vector


def read_bias(run, names=("i1", "i2")):
    """Values of the named currents in run/bias.dat (A).

    bias.dat holds one operating point: its first column is spurious and ignored.
    A transient deck's end value written with wrdata repeats on every row of the
    time scale; rows are accepted only if they all carry the same values.
    """
    t = read(run / "bias.dat", min_rows=1)
    out = {}
    for n in names:
        v = vector(t, n)
        if np.any(v != v[0]):
            raise DataFileError(f"{t.path}: '{n}' varies over {len(v)} rows; one operating point expected")
        out[n] = float(v[0])
    return out


def check_bias(i1, i2):
    """Raise DeadBiasError unless both stage currents lie within half to twice design."""
    for name, i, i_design in (("i1", i1, design.I1_DESIGN), ("i2", i2, design.I2_DESIGN)):
        if not design.BIAS_LOW * i_design <= i <= design.BIAS_HIGH * i_design:
            raise DeadBiasError(f"dead bias: {name} = {i * 1e3:.4g} mA, outside "
                                f"{design.BIAS_LOW * i_design * 1e3:.4g} to "
                                f"{design.BIAS_HIGH * i_design * 1e3:.4g} mA "
                                f"(design {i_design * 1e3:.4g} mA)")
