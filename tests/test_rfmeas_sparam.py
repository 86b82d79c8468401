"""Stability factors on two-ports whose S parameters are known in closed form."""
import numpy as np
import pytest

from rfmeas import MeasurementError, SweepError
from rfmeas.sparam import mu, network, rollett_k, s_matrix, stability_figures

Z0 = 50.0
F = np.linspace(0.1e9, 20e9, 200)


def s_from_abcd(a, b, c, d, z0=Z0):
    """S of a two-port from its ABCD (chain) parameters, real reference z0."""
    den = a + b / z0 + c * z0 + d
    return (a + b / z0 - c * z0 - d) / den, 2 / den, 2 * (a * d - b * c) / den, (-a + b / z0 - c * z0 + d) / den


def series(z):
    return np.array([[1, z], [0, 1]], complex)


def shunt(r):
    return np.array([[1, 0], [1 / r, 1]], complex)


def two_port(abcd, n=len(F)):
    s11, s21, s12, s22 = (np.full(n, x) for x in s_from_abcd(*abcd.ravel()))
    return s_matrix(s11, s21, s12, s22)


def pi_pad(loss_db, z0=Z0):
    k = 10 ** (loss_db / 20)
    return shunt(z0 * (k + 1) / (k - 1)) @ series(z0 * (k * k - 1) / (2 * k)) @ shunt(z0 * (k + 1) / (k - 1))


def test_matched_6db_pi_pad():
    s = two_port(pi_pad(20 * np.log10(2)))      # voltage ratio 2: 150 ohm shunts, 37.5 ohm series
    assert np.all(20 * np.log10(np.abs(s[:, 0, 0]) + 1e-300) < -40)
    np.testing.assert_allclose(s[:, 1, 0], 0.5, atol=1e-12)
    # Delta = -1/4: K = (1 + 1/16) / (2/4) = 2.125; mu = 1 / |S12 S21| = 4
    figs = stability_figures(F, s)
    assert figs["k_min"] == pytest.approx(2.125, abs=1e-9)
    assert figs["mu_min"] == pytest.approx(4.0, abs=1e-9)


def test_series_resistor_lossy_and_mismatched():
    s = two_port(series(Z0))
    # S11 = R/(R + 2 Z0) = 1/3, S21 = 2 Z0/(R + 2 Z0) = 2/3, Delta = -1/3: K = 1 and mu = 1 exactly
    np.testing.assert_allclose(abs(s[:, 0, 0]), 1 / 3, atol=1e-12)
    np.testing.assert_allclose(s[:, 1, 0], 2 / 3, atol=1e-12)
    figs = stability_figures(F, s)
    assert figs["k_min"] == pytest.approx(1.0, abs=1e-9)
    assert figs["mu_min"] == pytest.approx(1.0, abs=1e-9)


def test_mu_tells_the_ports_apart():
    # nearly unilateral: mu -> (1 - |S11|^2) / (|S22| (1 - |S11|^2)) = 1/|S22|, not 1/|S11|
    one = np.ones(3)
    s = s_matrix(0.2 * one, 4.0 * one, 1e-12 * one, 0.5 * one)
    np.testing.assert_allclose(mu(s), 2.0, rtol=1e-9)
    s = s_matrix(0.5 * one, 4.0 * one, 1e-12 * one, 0.2 * one)
    np.testing.assert_allclose(mu(s), 5.0, rtol=1e-9)


def test_numpy_k_matches_skrf_on_an_active_two_port():
    rng = np.random.default_rng(7)
    n = 50
    f = np.linspace(0.1e9, 20e9, n)
    cplx = lambda scale: scale * (rng.uniform(-1, 1, n) + 1j * rng.uniform(-1, 1, n))
    s = s_matrix(cplx(0.7), cplx(6.0), cplx(0.1), cplx(0.7))
    np.testing.assert_allclose(rollett_k(s), network(f, s).stability, rtol=1e-12)
    assert np.min(rollett_k(s)) < 1            # some points potentially unstable: K, mu both fall
    figs = stability_figures(f, s)
    assert figs["k_min"] == pytest.approx(np.min(rollett_k(s)), rel=1e-12)
    assert figs["mu_min"] == pytest.approx(np.min(mu(s)), rel=1e-12)


def test_worst_over_the_sweep_in_both_orders():
    base = pi_pad(20 * np.log10(2))
    n = len(F)
    for bad in (0, n - 1):
        s = two_port(base)
        s[bad] = two_port(series(Z0), 1)[0]            # one point of K = mu = 1 at either end
        figs = stability_figures(F, s)
        assert figs["k_min"] == pytest.approx(1.0, abs=1e-9)
        assert figs["mu_min"] == pytest.approx(1.0, abs=1e-9)


def test_sweep_short_of_20_ghz_fails():
    f = np.linspace(0.1e9, 10e9, 100)
    with pytest.raises(SweepError, match="does not cover"):
        stability_figures(f, two_port(pi_pad(6.0), len(f)))


def test_no_transmission_fails():
    one = np.ones(len(F))
    with pytest.raises(MeasurementError, match="not finite"):
        stability_figures(F, s_matrix(0.1 * one, 0 * one, 0 * one, 0.1 * one))
