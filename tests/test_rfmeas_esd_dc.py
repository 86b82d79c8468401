"""The ESD DC figures on a pad with two exponential diodes of known Is and n, driven through 50 ohm: the 1 mA
points are known in closed form; a diode left out, reversed or a garbled sweep gives no figure."""
import numpy as np
import pytest
from scipy.special import lambertw

from rfmeas import SweepError
from rfmeas.esd_dc import clamp_voltage, current_at
from wrfiles import I1, I2, figures, run_cli, write_table

VT = 1.380649e-23 * 300.15 / 1.602176634e-19     # thermal voltage at 27 C
IS_P, N_P = 1.7e-17, 1.04                         # diode to VDD (the kit's 2 kV size at 27 C, no series R)
IS_N, N_N = 3.2e-17, 1.03                         # diode to VSS
R_CORE_OFF = 10e3                                 # the unpowered core as a resistor from the pad to VSS


def v_at(i, i_s, n):
    """Forward voltage of i_s (exp(v / (n VT)) - 1) at current i: the closed form the figures must meet."""
    return n * VT * np.log(i / i_s + 1)


def diode(v, i_s, n):
    return i_s * np.expm1(np.clip(v, -5, 2) / (n * VT))


def sweep(rail, powered, reverse_dp=False, is_p=IS_P, is_n=IS_N, low=-2.0, over=1.5, step=0.01):
    """Pad solved by bisection for each source voltage: vs = vpad + 50 (idp - idn + icore)."""
    vs = np.round(np.arange(low, rail + over + step / 2, step), 9)

    def parts(vp):
        idp = diode(rail - vp, is_p, N_P) * -1 if reverse_dp else diode(vp - rail, is_p, N_P)
        idn = diode(-vp, is_n, N_N)
        icore = -0.9 * I1 * np.ones_like(vp) if powered else vp / R_CORE_OFF
        return idp, idn, icore

    lo, hi = np.full(vs.shape, -3.0), np.full(vs.shape, rail + 3.0)
    for _ in range(200):
        mid = (lo + hi) / 2
        idp, idn, icore = parts(mid)
        f = mid + 50 * (idp - idn + icore) - vs
        lo, hi = np.where(f > 0, lo, mid), np.where(f > 0, mid, hi)
    vpad = (lo + hi) / 2
    idp, idn, icore = parts(vpad)
    # the reversed diode's own forward current is VDD to pad: the deck reads the device's own id
    own_dp = diode(rail - vpad, is_p, N_P) if reverse_dp else idp
    ivdd = idp                                   # the rail takes the diode to VDD's current alone
    return dict(vs=vs, vpad=vpad, vrail=np.full(vs.shape, rail), ipad=idp - idn + icore, ivdd=ivdd,
                i2=np.full(vs.shape, 0.95 * I2 if powered else 0.0), idp=own_dp, idn=idn)


def write_sweep(path, d, **override):
    d = {**d, **override}
    write_table(path, "v-sweep", d["vs"], **{k: d[k] for k in ("vpad", "vrail", "ipad", "ivdd", "i2", "idp", "idn")})


def esd_run(run, rail=1.32, on=None, off=None, **kw):
    write_sweep(run / "esd_dc_on.dat", on or sweep(rail, True, **kw))
    write_sweep(run / "esd_dc_off.dat", off or sweep(0.0, False, **kw))
    return run_cli(run, "esd_dc")


def test_clamp_voltages_are_the_diodes_1ma_points(tmp_path):
    r = esd_run(tmp_path)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    for name in ("dp_clamp_v", "dp_clamp_off_v"):
        assert f[name] == pytest.approx(v_at(1e-3, IS_P, N_P), abs=2e-4)     # 0.854 V; 2x Is moves it 19 mV
    for name in ("dn_clamp_v", "dn_clamp_off_v"):
        assert f[name] == pytest.approx(v_at(1e-3, IS_N, N_N), abs=2e-4)
    assert f["i1_ma"] == pytest.approx(0.9 * I1 * 1e3, rel=1e-6)
    assert f["i2_ma"] == pytest.approx(0.95 * I2 * 1e3, rel=1e-6)


@pytest.mark.parametrize("is_p,is_n", [(1.7e-17, 8e-17), (8e-17, 1.7e-17)])
def test_window_figures_take_the_extremes_either_way_round(tmp_path, is_p, is_n):
    f = figures(esd_run(tmp_path, is_p=is_p, is_n=is_n).stdout)
    vp, vn = v_at(1e-3, is_p, N_P), v_at(1e-3, is_n, N_N)
    assert f["clamp_min_v"] == pytest.approx(min(vp, vn), abs=2e-4)
    assert f["clamp_max_v"] == pytest.approx(max(vp, vn), abs=2e-4)


def test_unpowered_currents_at_stated_pad_voltages(tmp_path):
    f = figures(esd_run(tmp_path).stdout)
    # at +-0.3 V the diodes carry picoamps: the pad current is the core's 10 kohm, with its sign
    assert f["off_ipad_p0v3_ua"] == pytest.approx(30.0, rel=1e-3)
    assert f["off_ipad_n0v3_ua"] == pytest.approx(-30.0, rel=1e-3)
    want = -(0.6 / R_CORE_OFF + diode(0.6, IS_N, N_N)) * 1e6     # both draw current out of the pad
    assert f["off_ipad_n0v6_ua"] == pytest.approx(want, rel=1e-3)
    # the current into the rail is the diode to VDD's alone: log interpolation of an exponential is exact
    assert f["off_ivdd_p0v6_ua"] == pytest.approx(diode(0.6, IS_P, N_P) * 1e6, rel=1e-3)


def solve_pad(a, b, c, rhs):
    """x of a x + b exp(x / c) = rhs, in closed form: x = rhs/a - c W(b / (a c) exp(rhs / (a c)))."""
    return float(rhs / a - c * lambertw(b / (a * c) * np.exp(rhs / (a * c))).real)


def sweep_end_figures(powered):
    """The diode currents at the sweep's ends and the diode to VSS's share of the pad current at the bottom, from
    the pad's own equation vs = vpad + 50 (idp - idn + icore) solved in closed form. At the bottom (vs = -2.0 V,
    vpad = -u) the diode to VDD carries -IS_P, at the top (vs = rail + 1.5 V, vpad = rail + x) the diode to VSS
    -IS_N; icore is -0.9 I1 powered (the rail drops out of x's equation), vpad / 10 kohm unpowered (rail 0 V)."""
    a = 1.0 if powered else 1 + 50 / R_CORE_OFF
    core = 50 * 0.9 * I1 if powered else 0.0
    cp, cn = N_P * VT, N_N * VT
    u = solve_pad(a, 50 * IS_N, cn, 2.0 + 50 * (IS_N - IS_P) - core)
    x = solve_pad(a, 50 * IS_P, cp, 1.5 + 50 * (IS_P - IS_N) + core)
    idn_bot = IS_N * np.expm1(u / cn)
    tag = "" if powered else "_off"
    return {f"dp_top{tag}_ma": IS_P * np.expm1(x / cp) * 1e3, f"dn_bot{tag}_ma": idn_bot * 1e3,
            f"dn_share_bot{tag}_pct": 100 * idn_bot / ((2.0 - u) / 50)}       # -ipad = (vpad - vs) / 50


def test_every_printed_figure_against_its_closed_form(tmp_path):
    r = esd_run(tmp_path)
    assert r.returncode == 0, r.stderr
    got = figures(r.stdout)
    vp, vn = v_at(1e-3, IS_P, N_P), v_at(1e-3, IS_N, N_N)

    def off_ipad(v):                             # unpowered pad: both diodes and the core's 10 kohm
        return (diode(v, IS_P, N_P) - diode(-v, IS_N, N_N) + v / R_CORE_OFF) * 1e6

    want = {"dp_clamp_v": vp, "dn_clamp_v": vn, "dp_clamp_off_v": vp, "dn_clamp_off_v": vn,
            "clamp_min_v": min(vp, vn), "clamp_max_v": max(vp, vn)}
    for powered in (True, False):
        want.update(sweep_end_figures(powered))
    want.update({f"off_ipad_{k}_ua": off_ipad(v) for k, v in
                 (("n0v6", -0.6), ("n0v3", -0.3), ("p0v3", 0.3), ("p0v6", 0.6))})
    want.update({f"off_ivdd_{k}_ua": diode(v, IS_P, N_P) * 1e6 for k, v in (("p0v3", 0.3), ("p0v6", 0.6))})
    want.update({"i1_ma": 0.9 * I1 * 1e3, "i2_ma": 0.95 * I2 * 1e3})
    assert list(got) == list(want)               # the print order
    for name, value in want.items():
        # printed to 6 significant digits; the pad currents at +-0.3 and +-0.6 V are the core's straight line,
        # log-interpolated between samples about 10 mV apart: (dv / v)^2 / 8 = 1.4e-4 at most
        rel = 2e-4 if name.startswith("off_ipad") else 1e-5
        assert got[name] == pytest.approx(value, rel=rel, abs=1e-6 if name.endswith("_v") else 0), name


def test_reversed_diode_to_vdd_gives_no_figure(tmp_path):
    r = esd_run(tmp_path, reverse_dp=True)
    assert r.returncode == 1 and r.stdout == ""
    assert "never reaches 1 mA" in r.stderr


def test_missing_diode_gives_no_figure(tmp_path):
    d = sweep(1.32, True)
    write_table(tmp_path / "esd_dc_on.dat", "v-sweep", d["vs"],
                **{k: d[k] for k in ("vpad", "vrail", "ipad", "ivdd", "i2", "idn")})
    write_sweep(tmp_path / "esd_dc_off.dat", sweep(0.0, False))
    r = run_cli(tmp_path, "esd_dc")
    assert r.returncode == 1 and r.stdout == "" and "idp" in r.stderr


def test_missing_file_gives_no_figure(tmp_path):
    write_sweep(tmp_path / "esd_dc_on.dat", sweep(1.32, True))
    r = run_cli(tmp_path, "esd_dc")
    assert r.returncode == 1 and r.stdout == "" and "missing" in r.stderr


@pytest.mark.parametrize("kw,msg", [
    (dict(over=1.0), "swept"),                  # stops short of the rail + 1.5 V
    (dict(low=-1.5), "swept"),                  # starts above -2.0 V
    (dict(step=0.05), "steps"),                 # too coarse
])
def test_short_or_coarse_sweep_gives_no_figure(tmp_path, kw, msg):
    r = esd_run(tmp_path, on=sweep(1.32, True, **kw))
    assert r.returncode == 1 and r.stdout == "" and msg in r.stderr


def test_garbled_rows_give_no_figure(tmp_path):
    write_sweep(tmp_path / "esd_dc_on.dat", sweep(1.32, True))
    write_sweep(tmp_path / "esd_dc_off.dat", sweep(0.0, False))
    p = tmp_path / "esd_dc_off.dat"
    lines = p.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    p.write_text("\n".join(lines) + "\n")
    r = run_cli(tmp_path, "esd_dc")
    assert r.returncode == 1 and r.stdout == "" and "not a number" in r.stderr


def test_swapped_runs_give_no_figure(tmp_path):
    # the unpowered table where the powered one belongs: its rail is 0 V
    r = esd_run(tmp_path, on=sweep(0.0, False), off=sweep(1.32, True))
    assert r.returncode == 1 and r.stdout == "" and "rail" in r.stderr


def test_dead_bias_gives_no_figure(tmp_path):
    d = sweep(1.32, True)
    r = esd_run(tmp_path, on={**d, "i2": 0.1 * d["i2"]})
    assert r.returncode == 1 and r.stdout == "" and "dead bias" in r.stderr


def test_clamp_read_going_out_from_the_rail():
    x = np.linspace(-0.5, 1.2, 171)
    i = diode(x, IS_P, N_P)
    assert clamp_voltage(x, i) == pytest.approx(v_at(1e-3, IS_P, N_P), abs=2e-4)
    with pytest.raises(SweepError, match="already"):
        clamp_voltage(x, np.full(x.shape, 2e-3))
    with pytest.raises(SweepError, match="never reaches"):
        clamp_voltage(x, -i)                    # the current flows the wrong way


def test_current_at_keeps_sign_and_refuses_outside():
    v = np.linspace(-1, 1, 21)
    assert current_at(v, -np.exp(-v), 0.05) == pytest.approx(-np.exp(-0.05), rel=1e-9)
    assert current_at(v, v, 0.05) == pytest.approx(0.05, rel=1e-9)
    with pytest.raises(SweepError, match="outside"):
        current_at(v, v, 1.5)
