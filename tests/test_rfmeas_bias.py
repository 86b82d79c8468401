"""The dead-bias window (rfmeas/bias.py check_bias): half to twice the design current of each stage, tried 0.1 %
inside and outside both edges."""
import pytest

from rfmeas import DeadBiasError
from rfmeas.bias import check_bias
from wrfiles import I1, I2

DESIGN = {"i1": I1, "i2": I2}


@pytest.mark.parametrize("name", ["i1", "i2"])
@pytest.mark.parametrize("ratio, dead", [(0.499, True), (0.501, False), (1.999, False), (2.001, True)])
def test_window_edges_of_each_stage(name, ratio, dead):
    currents = dict(DESIGN, **{name: ratio * DESIGN[name]})
    if not dead:
        check_bias(currents["i1"], currents["i2"])
        return
    lo, hi, design = (f"{k * DESIGN[name] * 1e3:.4g}" for k in (0.5, 2.0, 1.0))
    with pytest.raises(DeadBiasError, match=rf"^dead bias: {name} = .* mA, outside {lo} to {hi} mA "
                                            rf"\(design {design} mA\)$"):
        check_bias(currents["i1"], currents["i2"])
