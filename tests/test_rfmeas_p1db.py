"""The p1db bench's figures (rfmeas p1db) on sweeps of stages with a known 1 dB point, and on bad sweeps."""
import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from rfmeas import DataFileError, MeasurementError, SweepError
from rfmeas.p1db import F_TONE, RS, compression_point, figures, point
from wrfiles import figures as printed, run_cli, write_bias, write_table

PINS = (-40, -30, -25, -22, -20, *range(-19, -3))      # the deck's sweep
G = 8.0                                                # small-signal OUT / EMF
COMP = 10 ** (-1 / 20)


def emf_amp(pin_dbm):
    return np.sqrt(8 * RS * 1e-3 * 10 ** (pin_dbm / 10))


def dbm_of(amp):
    return 10 * np.log10(amp ** 2 / (8 * RS) / 1e-3)


# tanh: OUT = G V0 tanh(e / V0). Its fundamental for e = A cos(wt), by quadrature (independent of the DFT):
# b1(x) = (V0 / pi) int_0^2pi tanh(x cos th) cos th dth, x = A / V0, and the 1 dB point solves b1 / (x V0) = COMP.
def tanh_ratio(x):
    return quad(lambda th: np.tanh(x * np.cos(th)) * np.cos(th), 0, 2 * np.pi)[0] / (np.pi * x)


X1DB = brentq(lambda x: tanh_ratio(x) - COMP, 0.1, 3.0)
V0 = emf_amp(-14.0) / X1DB                             # the stage's 1 dB point sits at -14 dBm
TANH_P1DB = -14.0

# cubic: OUT = G (e - b e^3): fundamental G A (1 - 3/4 b A^2), so 1 dB at A^2 = (4/3)(1 - COMP)/b, at -11 dBm here
B3 = 4 / 3 * (1 - COMP) / emf_amp(-11.0) ** 2


def tanh_stage(e):
    return G * V0 * np.tanh(e / V0)


def cubic_stage(e):
    return G * (e - B3 * e ** 3)


def record(pin, stage=tanh_stage, t0=47e-9, t1=60e-9, drift=0.0, seed=5):
    """EMF, OUT and RFIN (EMF/2) on steps of +-30 % around 5 ps; OUT's gain drifts by `drift` (relative) a 10 ns."""
    n = int((t1 - t0) / 5e-12)
    dt = (t1 - t0) / n
    t = t0 + np.arange(n + 1) * dt
    t[1:-1] += 0.3 * dt * np.random.default_rng(seed + 100 + int(pin)).uniform(-1, 1, n - 1)
    e = emf_amp(pin) * np.cos(2 * np.pi * F_TONE * t + 0.7)
    out = stage(e) * (1 + drift * (t - t1) / 10e-9)
    return t, e, out, e / 2


def write_sweep(run, pins=PINS, names=None, **kw):
    for k, p in enumerate(pins):
        t, e, out, vin = record(p, **kw)
        name = names[k] if names else f"p1db_{p}.dat"
        write_table(run / name, "time", t, vemf=e, vout=out, vin=vin)
    write_bias(run)


def test_tanh_stage_gives_its_known_1db_point(tmp_path):
    write_sweep(tmp_path)
    f = figures(tmp_path)
    assert f["p1db_dbm"] == pytest.approx(TANH_P1DB, abs=0.05)
    assert f["av_ss_db"] == pytest.approx(20 * np.log10(2 * G), abs=0.01)           # OUT over RFIN = EMF/2
    assert f["vout_p1db_mv"] == pytest.approx(1e3 * G * COMP * emf_amp(TANH_P1DB), rel=0.01)
    assert f["settle_db"] == pytest.approx(0.0, abs=1e-3)


def test_cubic_stage_gives_the_closed_form(tmp_path):
    write_sweep(tmp_path, stage=cubic_stage)
    assert figures(tmp_path)["p1db_dbm"] == pytest.approx(-11.0, abs=0.05)


def test_one_point_reads_power_gain_and_the_sign_of_settling():
    pin, gain, av, vo, settle = point(*record(-30, stage=lambda e: G * e))
    assert pin == pytest.approx(-30.0, abs=1e-3)
    assert gain == pytest.approx(20 * np.log10(G), abs=0.002)
    assert vo == pytest.approx(G * emf_amp(-30), rel=1e-3)
    assert av == pytest.approx(20 * np.log10(2 * G), abs=0.002)
    *_, settle = point(*record(-30, drift=0.01))       # gain rising by 1 % over the last 10 ns: +0.086 dB
    assert settle == pytest.approx(20 * np.log10(1.01), abs=0.01)
    *_, settle = point(*record(-30, drift=-0.01))
    assert settle == pytest.approx(20 * np.log10(0.99), abs=0.01)


def test_file_names_and_order_do_not_matter(tmp_path):
    names = [f"p1db_{k}.dat" for k in np.random.default_rng(1).permutation(len(PINS))]
    write_sweep(tmp_path, names=names)
    assert figures(tmp_path)["p1db_dbm"] == pytest.approx(TANH_P1DB, abs=0.05)


def test_cli_prints_every_figure_and_the_bias(tmp_path):
    write_sweep(tmp_path)
    r = run_cli(tmp_path, "p1db")
    assert r.returncode == 0, r.stderr
    f = printed(r.stdout)
    assert set(f) == {"p1db_dbm", "av_ss_db", "vout_p1db_mv", "settle_db", "i1_ma", "i2_ma"}
    assert f["p1db_dbm"] == pytest.approx(TANH_P1DB, abs=0.05)


def test_linear_stage_has_no_1db_point(tmp_path):
    write_sweep(tmp_path, stage=lambda e: G * e)
    with pytest.raises(SweepError, match="short of 1 dB"):
        figures(tmp_path)
    r = run_cli(tmp_path, "p1db")
    assert r.returncode == 1 and r.stdout == "" and "short of 1 dB" in r.stderr


def test_sweep_starting_in_compression_fails(tmp_path):
    write_sweep(tmp_path, pins=(-16, -15, -14, -13, -12))
    with pytest.raises(SweepError, match="small-signal"):
        figures(tmp_path)


def test_unsettled_record_fails_in_either_direction(tmp_path):
    for drift in (0.01, -0.01):
        write_sweep(tmp_path, drift=drift)
        with pytest.raises(MeasurementError, match="not settled"):
            figures(tmp_path)


def test_coarse_sweep_around_the_1db_point_fails(tmp_path):
    write_sweep(tmp_path, pins=(-40, -30, -25, -20, -16, -13, -10))
    with pytest.raises(SweepError, match="apart"):
        figures(tmp_path)


def test_compression_point_needs_enough_distinct_points():
    with pytest.raises(SweepError, match="at least"):
        compression_point([-40, -30, -10], [10, 10, 8], [1, 1, 1])
    with pytest.raises(SweepError, match="same power"):
        compression_point([-40, -30, -30, -10], [10, 10, 10, 8], [1, 1, 1, 1])


def test_missing_garbled_or_short_records_fail(tmp_path):
    with pytest.raises(DataFileError, match="no p1db"):
        figures(tmp_path)
    write_sweep(tmp_path)
    path = tmp_path / "p1db_-14.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:100] + [lines[100].replace("e", "x", 1)] + lines[101:]) + "\n")
    with pytest.raises(DataFileError, match="not a number"):
        figures(tmp_path)
    t, e, out, vin = record(-14, t0=58e-9)             # 2 ns: no room for the settling window
    write_table(path, "time", t, vemf=e, vout=out, vin=vin)
    with pytest.raises(SweepError, match="periods"):
        figures(tmp_path)
    t, e, out, vin = record(-14)
    write_table(path, "time", t, vemf=e, vout=out)     # no RFIN vector
    with pytest.raises(DataFileError, match="vin"):
        figures(tmp_path)
