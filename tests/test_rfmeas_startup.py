"""Bias start-up: known exponential settling after the supply ramp crosses 1.08 V."""
import numpy as np
import pytest

from rfmeas import MeasurementError, SweepError
from rfmeas.startup import settle_time

from rfmeas.design import I1_DESIGN as I1, I2_DESIGN as I2   # the bench check's design values
DESIGNS = (I1, I2)
T_RAMP, V_FINAL = 1e-6, 1.2                      # supply 0 -> 1.2 V in 1 us: 1.08 V at 0.9 us
T_CROSS = 0.9e-6
VREF = np.linspace(1.08, 1.2, 13)


def iref(v, i0):
    """A reference that rises 10 % over the supply range, so the supply it is read at matters."""
    return i0 * (1 + (np.asarray(v) - 1.08) / 1.2)


def ramp_record(taus, t_end=6e-6, n=30001, v_final=V_FINAL, delay=(0.0, 0.0)):
    """Supply ramp, and currents i = iref(vdd) (1 - exp(-(t - t_cross - delay)/tau)) after the crossing."""
    t = np.linspace(0, t_end, n)
    t = t + 0.3 * (t[1] - t[0]) * np.sin(np.arange(n))      # non-uniform steps
    vdd = v_final * np.minimum(t / T_RAMP, 1)
    t_cross = T_RAMP * 1.08 / v_final
    cur = []
    for tau, i0, d in zip(taus, DESIGNS, delay):
        x = np.clip(t - t_cross - d, 0, None)
        cur.append(iref(vdd, i0) * (1 - np.exp(-x / tau)))
    return t, vdd, cur


def settle(t, vdd, cur, refs=None):
    refs = refs or (iref(VREF, I1), iref(VREF, I2))
    return settle_time(t, vdd, cur, VREF, refs, DESIGNS)


@pytest.mark.parametrize("taus", [(100e-9, 300e-9), (300e-9, 100e-9)])
def test_exponential_settling_is_tau_ln50_of_the_slower(taus):
    t, vdd, cur = ramp_record(taus)
    assert settle(t, vdd, cur) == pytest.approx(max(taus) * np.log(50), rel=1e-5)


def test_current_that_never_leaves_the_band_settles_in_zero():
    t, vdd, _ = ramp_record((1e-7, 1e-7))
    cur = [iref(vdd, I1) * 1.01, iref(vdd, I2) * 0.99]
    assert settle(t, vdd, cur) == 0.0


def test_late_glitch_counts():
    t, vdd, cur = ramp_record((50e-9, 50e-9))
    glitch = (t > 4e-6) & (t < 4.2e-6)
    cur[1] = np.where(glitch, 0.9 * cur[1], cur[1])         # 10 % dip ending at 4.2 us
    assert settle(t, vdd, cur) == pytest.approx(4.2e-6 - T_CROSS, abs=2 * (t[1] - t[0]))


def test_supply_above_the_reference_top_uses_the_top():
    t, vdd, cur = ramp_record((100e-9, 100e-9), v_final=1.3)
    top = [iref(1.2, I1), iref(1.2, I2)]
    t_cross = T_RAMP * 1.08 / 1.3
    cur = [np.where(t > t_cross, top_i * (1 - np.exp(-np.clip(t - t_cross, 0, None) / 100e-9)), 0)
           for top_i in top]
    assert settle(t, vdd, cur) == pytest.approx(100e-9 * np.log(50), rel=1e-5)


def test_supply_that_never_reaches_1v08_fails():
    t, vdd, cur = ramp_record((1e-7, 1e-7))
    with pytest.raises(SweepError, match="never reaches 1.08"):
        settle(t, np.minimum(vdd, 1.07), cur)


def test_final_current_off_the_reference_fails():
    t, vdd, cur = ramp_record((1e-7, 1e-7))
    with pytest.raises(MeasurementError, match="more than 2 %"):
        settle(t, vdd, [cur[0], 1.03 * cur[1]])


@pytest.mark.parametrize("which", [0, 1])
def test_dead_start_fails(which):
    t, vdd, cur = ramp_record((1e-7, 1e-7))
    cur[which] = 0.3 * cur[which]
    with pytest.raises(MeasurementError, match="did not start"):
        settle(t, vdd, cur)


def test_dead_reference_fails():
    t, vdd, cur = ramp_record((1e-7, 1e-7))
    with pytest.raises(MeasurementError, match="reference i2"):
        settle(t, vdd, cur, (iref(VREF, I1), 0.4 * iref(VREF, I2)))


def test_reference_starting_above_1v08_fails():
    t, vdd, cur = ramp_record((1e-7, 1e-7))
    with pytest.raises(SweepError, match="reference starts"):
        settle_time(t, vdd, cur, VREF + 0.05, (iref(VREF, I1), iref(VREF, I2)), DESIGNS)
