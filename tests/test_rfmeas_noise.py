"""Noise figure: a matched resistive pad at 290 K has F equal to its available-power loss.

The bench's source resistor is noiseless: inoise is the network's own noise referred to the source EMF."""
import numpy as np
import pytest

from rfmeas import MeasurementError, SweepError
from rfmeas.noise import K_BOLTZMANN, noise_figures

T0, RS = 290.0, 50.0
F = np.linspace(0.5e9, 6e9, 56)


def tee_pad_inoise(loss_db, rs=RS):
    """The pad's own input-referred noise (V/sqrt(Hz), to the source EMF) with a noiseless source Rs driving a
    matched tee pad (series R1, shunt R2, series R1) into an open, noiseless node; the pad's resistors at 290 K.

    The open output is the shunt node m through the second R1, which carries no current:
      first R1 noise:               v_m = e R2 / (Rs + R1 + R2)
      R2 noise (in series with R2): v_m = e (Rs + R1) / (Rs + R1 + R2)
      second R1 noise:              v_out = e
    """
    k = 10 ** (loss_db / 20)
    r1 = rs * (k - 1) / (k + 1)
    r2 = 2 * rs * k / (k * k - 1)
    g = r2 / (rs + r1 + r2)
    h = (rs + r1) / (rs + r1 + r2)
    onoise2 = 4 * K_BOLTZMANN * T0 * (r1 * g ** 2 + r2 * h ** 2 + r1)
    return np.sqrt(onoise2) / g


@pytest.mark.parametrize("loss_db", [3.0, 6.0, 10.0])
def test_matched_pad_noise_figure_is_its_loss(loss_db):
    figs = noise_figures(F, np.full(F.shape, tee_pad_inoise(loss_db)))
    assert figs["nf_max_db"] == pytest.approx(loss_db, abs=1e-9)
    assert figs["nf_3g_db"] == pytest.approx(loss_db, abs=1e-9)


def test_noiseless_network_is_0_db():
    assert noise_figures(F, np.zeros(F.shape))["nf_max_db"] == pytest.approx(0.0, abs=1e-9)


def test_network_as_noisy_as_the_source_is_3_db():
    e = np.sqrt(4 * K_BOLTZMANN * T0 * RS)
    assert noise_figures(F, np.full(F.shape, e))["nf_max_db"] == pytest.approx(10 * np.log10(2), abs=1e-9)


@pytest.mark.parametrize("bad_at", ["low", "high"])
def test_worst_in_both_orders(bad_at):
    # pads of 2 dB mid-band rising linearly to 5 dB at one band edge, 20 dB outside the band
    x = np.clip((F - 3e9) / 2e9 * (1 if bad_at == "high" else -1), 0, None)
    nf = np.where((F < 1e9) | (F > 5e9), 20.0, 2 + 3 * x)
    inoise = np.sqrt((10 ** (nf / 10) - 1) * 4 * K_BOLTZMANN * T0 * RS)
    figs = noise_figures(F, inoise)
    assert figs["nf_max_db"] == pytest.approx(5.0, abs=1e-9)
    assert figs["nf_3g_db"] == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("bad", [-1e-9, np.nan])
def test_negative_or_garbled_inoise_fails(bad):
    inoise = np.full(F.shape, tee_pad_inoise(3.0))
    inoise[20] = bad
    with pytest.raises(MeasurementError, match="negative or not finite"):
        noise_figures(F, inoise)


def test_noise_sweep_short_of_5_ghz_fails():
    f = np.linspace(0.5e9, 4.5e9, 41)
    with pytest.raises(SweepError, match="does not cover"):
        noise_figures(f, np.full(f.shape, tee_pad_inoise(3.0)))
