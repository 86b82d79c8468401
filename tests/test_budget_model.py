"""The budget's equations against cases with known answers (no simulator)."""
import numpy as np
import pytest

from budget import model as m

T0, Z0 = m.T0, m.Z0


def test_friis_two_known_stages():
    assert m.friis(2.0, 10.0, 3.0) == pytest.approx(2.2)


def tee_pad(loss_db, z0=Z0):
    """Matched tee attenuator: series R1, shunt R2, series R1 (K = voltage ratio)."""
    k = 10 ** (loss_db / 20)
    return z0 * (k - 1) / (k + 1), 2 * z0 * k / (k * k - 1)


def pad_noise_factor(loss_db, T):
    """F of a tee pad at temperature T, driven by 50 ohm at T0, through the budget's nodal noise code."""
    r1, r2 = tee_pad(loss_db)
    gs, g1, g2, gl = 1 / Z0, 1 / r1, 1 / r2, 1 / Z0
    Y = [[gs + g1, -g1, 0], [-g1, 2 * g1 + g2, -g1], [0, -g1, g1 + gl]]   # nodes: in, mid, out
    terms = m.noise_terms(Y, 2, (0, None, m.thermal(T0, gs)), {
        "R1a": (0, 1, m.thermal(T, g1)), "R2": (1, None, m.thermal(T, g2)), "R1b": (1, 2, m.thermal(T, g1))})
    return 1 + sum(terms.values())


def test_matched_pad_noise_factor_is_its_loss():
    F = pad_noise_factor(20 * np.log10(2), T0)      # 6.02 dB pad
    assert F == pytest.approx(4.0, rel=1e-9)
    assert m.db10(F) == pytest.approx(6.0206, abs=1e-4)


def test_hot_pad_noise_factor():
    """F = 1 + (L - 1) T / T0 for a lossy pad at T."""
    assert pad_noise_factor(10.0, 2 * T0) == pytest.approx(1 + 9 * 2, rel=1e-9)


def test_zin_s11_known_points():
    f = np.array([1e9, 3e9, 5e9])
    z = m.zin(f, np.inf, 0.0, 20e-3, 0.0)           # Ls1 open, no Cgs, gm = 20 mS
    assert np.all(m.db20(m.s11(z) + 1e-30) < -60)
    z = m.zin(f, np.inf, 0.0, 40e-3, 0.0)
    assert np.allclose(np.abs(m.s11(z)), 1 / 3)


def test_zin_with_ro_and_drain_load():
    """Re Zin at low frequency: (ro + RD) / (1 + gm ro)."""
    gm, ro, rd = 20e-3, 1e3, 250.0
    z = m.zin(1e3, np.inf, 0.0, gm, 0.0, 1 / ro, rd)
    assert z.real == pytest.approx(m.re_zin_dc(gm, ro, rd), rel=1e-9)
    assert m.re_zin_dc(gm, ro, rd) == pytest.approx(1250 / 21)


def stage(f, cb, gm=20e-3, gmb=2e-3, gds=1e-3, rd=250.0, cgs=70e-15, cgd=40e-15, c_s=40e-15, c_d=100e-15):
    y_ls = m.y_ind(f, 18e-9, 34.0)
    return m.y_cg_stage(f, 1 / Z0, y_ls, c_s, gm, gmb, gds, 1 / rd, c_d, cgs, cgd, cb), y_ls


@pytest.mark.parametrize("f", [1e9, 3e9, 5e9])
def test_nodal_stage_reduces_to_closed_forms_with_a_grounded_gate(f):
    gm, gmb, gds, rd, cgs, cgd, c_s, c_d = 20e-3, 2e-3, 1e-3, 250.0, 70e-15, 40e-15, 40e-15, 100e-15
    Y, _ = stage(f, 1.0)                             # CB1 = 1 F: G1 an AC ground
    z_ss, z_ds = m.transimpedance(Y, 0, 0), m.transimpedance(Y, 1, 0)
    zin = m.zin(f, 18e-9, 34.0, gm + gmb, c_s + cgs, gds, 1 / (1 / rd + 1j * m.w(f) * (c_d + cgd)))
    assert 1 / (1 / z_ss - 1 / Z0) == pytest.approx(zin, rel=1e-6)
    assert z_ds / z_ss == pytest.approx(m.av_cg(f, gm + gmb, gds, 1 / rd, c_d + cgd), rel=1e-6)


def test_finite_gate_capacitor_costs_gain():
    Y, _ = stage(3e9, 3.75e-12)
    Yg, _ = stage(3e9, 1.0)
    av = lambda Y: abs(m.transimpedance(Y, 1, 0) / m.transimpedance(Y, 0, 0))
    assert av(Y) < av(Yg)


def test_matched_cg_noise_is_gamma_over_alpha_plus_4rs_over_rd():
    """Textbook CG: gm Rs = 1, no reactance, no ro -> F = 1 + gamma/alpha + 4 Rs / RD at T0."""
    gm, rd, gamma, alpha = 1 / Z0, 1e3, 2 / 3, 0.8
    sid = m.thermal(T0, gamma * gm / alpha)          # 4kT gamma gd0, gd0 = gm / alpha
    Y = m.y_cg_stage(1e9, 1 / Z0, 0.0, 0.0, gm, 0.0, 0.0, 1 / rd, 0.0, 0.0, 0.0, 1.0)
    t = m.noise_terms(Y, 1, (0, None, m.thermal(T0, 1 / Z0)),
                      {"M1": (0, 1, sid), "RD1": (1, None, m.thermal(T0, 1 / rd))})
    assert t["M1"] == pytest.approx(gamma / alpha, rel=1e-6)
    assert t["RD1"] == pytest.approx(4 * Z0 / rd, rel=1e-6)
    assert m.f_m1_textbook(T0, sid, gm) == pytest.approx(gamma / alpha)
    assert m.f_rd1_textbook(T0, rd, gm) == pytest.approx(4 * Z0 / rd)


def test_friis_split_of_a_stage_matches_its_term():
    """(F2 - 1)/G1 with F2 from stage 1's output impedance equals the input-referred stage-2 term."""
    Y, _ = stage(3e9, 3.75e-12)
    z_ds, z_dd = m.transimpedance(Y, 1, 0), m.transimpedance(Y, 1, 1)
    vn2 = 1e-18
    G1 = m.available_gain(z_ds, 1 / Z0, z_dd)
    F2 = 1 + m.excess_vn(vn2, z_dd)
    assert (F2 - 1) / G1 == pytest.approx(vn2 / (abs(z_ds) ** 2 * m.thermal(T0, 1 / Z0)), rel=1e-9)


def test_output_load_limits():
    z_ser = m.z_series_load(1e3, 150.0, 9.4, 5e-9, 10e-15)
    assert z_ser.real == pytest.approx(159.4, rel=1e-6)
    assert abs(m.z_out(1e3, z_ser, 2e3, 200e-15)) == pytest.approx(159.4 * 2e3 / 2159.4, rel=1e-4)
    assert m.coupling(1e-12, 0.0) == 1.0


def test_pin_protection_admittance_known_values():
    """The pad's C plus each diode's R-C in series: at f = 1/(2 pi R C) a branch is (1 + j)/(2R)."""
    from types import SimpleNamespace
    from budget.corner import y_esd
    r, c = 10.0, 20e-15
    f = 1 / (2 * np.pi * r * c)
    n = SimpleNamespace(c_pad=0.0, esd={"dp": (r, c)})
    assert y_esd(f, n) == pytest.approx((1 + 1j) / (2 * r))
    n = SimpleNamespace(c_pad=30e-15, esd={"dp": (8.0, 22e-15), "dn": (6.0, 32e-15)})
    y = y_esd(3e9, n)
    assert y.imag / (2 * np.pi * 3e9) == pytest.approx(84e-15, rel=0.01)   # a few ohm barely move C at 3 GHz
    assert 0 < y.real < 1e-4
