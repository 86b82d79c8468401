"""The twotone bench's figures (rfmeas twotone) on records of a known cubic, and on bad records."""
import numpy as np
import pytest

from rfmeas import MeasurementError, SweepError
from rfmeas.twotone import F1, F2, RL, RS, bench_figures, iip3_amplitude
from wrfiles import I1, I2, figures, run_cli, write_bias, write_table

A1, A3 = 6.0, 20.0           # OUT = a1 e - a3 e^3 of the source EMF e: A_IIP3 = sqrt(4 a1 / (3 a3)) in EMF
BEAT = 1 / (F2 - F1)         # 25 ns


def dbm(watts):
    return 10 * np.log10(watts / 1e-3)


def record(amp, amp2=None, beats=2, a3_before=None, seed=3):
    """EMF and OUT over `beats` beats (plus 1 ns), on steps of +-30 % around 5 ps; IM3 of the beats before
    the last from a3_before (default a3) for the settling figure."""
    amp2 = amp if amp2 is None else amp2
    t_end = beats * BEAT + 1e-9
    n = int(t_end / 5e-12)
    dt = t_end / n
    t = 50e-9 + np.arange(n + 1) * dt
    t[1:-1] += 0.3 * dt * np.random.default_rng(seed).uniform(-1, 1, n - 1)
    e = amp * np.cos(2 * np.pi * F1 * t + 0.4) + amp2 * np.cos(2 * np.pi * F2 * t - 1.1)
    a3 = np.where(t > t[-1] - BEAT, A3, A3 if a3_before is None else a3_before)
    return t, e, A1 * e - a3 * e ** 3


def test_known_cubic_gives_the_closed_form():
    amp = iip3_amplitude(A1, A3) / 30                      # 30 dB below the intercept
    f = bench_figures(*record(amp))
    assert f["pin_dbm"] == pytest.approx(dbm(amp ** 2 / (8 * RS)), abs=1e-4)
    assert f["iip3_dbm"] == pytest.approx(dbm(iip3_amplitude(A1, A3) ** 2 / (8 * RS)), abs=0.02)
    # output powers into 2 kohm: a1 A (less its 1/300 compression, 0.03 dB) and (3/4) a3 A^3
    assert f["p_fund_dbm"] == pytest.approx(dbm((A1 * amp) ** 2 / (2 * RL)), abs=0.04)
    assert f["p_im3_dbm"] == pytest.approx(dbm((0.75 * A3 * amp ** 3) ** 2 / (2 * RL)), abs=0.02)
    assert f["iip3_settle_db"] == pytest.approx(0.0, abs=0.005)


def test_ten_db_more_input_moves_fundamental_10_and_im3_30_db():
    amp = iip3_amplitude(A1, A3) / 100
    lo, hi = bench_figures(*record(amp)), bench_figures(*record(amp * 10 ** 0.5))
    assert hi["pin_dbm"] - lo["pin_dbm"] == pytest.approx(10.0, abs=1e-3)
    assert hi["p_fund_dbm"] - lo["p_fund_dbm"] == pytest.approx(10.0, abs=0.05)
    assert hi["p_im3_dbm"] - lo["p_im3_dbm"] == pytest.approx(30.0, abs=0.05)


@pytest.mark.parametrize("a3_before, sign", [(2 * A3, +1), (A3 / 2, -1)])
def test_settling_figure_has_the_sign_of_the_change(a3_before, sign):
    # IM3 twice as large in the beat before: the last beat's IIP3 is 3 dB higher (+3.01); half as large: -3.01
    f = bench_figures(*record(iip3_amplitude(A1, A3) / 30, a3_before=a3_before))
    assert f["iip3_settle_db"] == pytest.approx(sign * 10 * np.log10(2), abs=0.03)


def test_unequal_tones_fail_in_either_order():
    amp = iip3_amplitude(A1, A3) / 30
    for a, b in ((amp, 1.01 * amp), (1.01 * amp, amp)):
        with pytest.raises(MeasurementError, match="available powers differ"):
            bench_figures(*record(a, b))


def test_record_of_one_beat_fails():
    with pytest.raises(SweepError, match="fewer than two windows"):
        bench_figures(*record(iip3_amplitude(A1, A3) / 30, beats=1))


def test_no_source_tone_fails():
    t, e, y = record(iip3_amplitude(A1, A3) / 30)
    with pytest.raises(MeasurementError, match="no 4 GHz tone"):
        bench_figures(t, np.zeros_like(e), y)


def write_run(run, amp=None, **kw):
    t, e, y = record(iip3_amplitude(A1, A3) / 30 if amp is None else amp, **kw)
    write_table(run / "twotone.dat", "time", t, vemf=e, vout=y)
    write_bias(run)


def test_command_line_prints_the_figures_then_the_bias(tmp_path):
    write_run(tmp_path)
    r = run_cli(tmp_path, "twotone")
    assert r.returncode == 0, r.stderr
    got = figures(r.stdout)
    assert list(got) == ["pin_dbm", "iip3_dbm", "p_fund_dbm", "p_im3_dbm", "iip3_settle_db", "i1_ma", "i2_ma"]
    assert got["iip3_dbm"] == pytest.approx(dbm(iip3_amplitude(A1, A3) ** 2 / (8 * RS)), abs=0.02)
    assert (got["i1_ma"], got["i2_ma"]) == pytest.approx((I1 * 1e3, I2 * 1e3))


@pytest.mark.parametrize("case, text", [("missing", "twotone.dat: missing"), ("no vemf", "no vector 'vemf'"),
                                        ("text", "not a number"), ("dead bias", "dead bias: i1")])
def test_command_line_bad_run_prints_nothing(tmp_path, case, text):
    write_run(tmp_path)
    p = tmp_path / "twotone.dat"
    if case == "missing":
        p.unlink()
    elif case == "no vemf":
        t, e, y = record(iip3_amplitude(A1, A3) / 30)
        write_table(p, "time", t, vin=e, vout=y)
    elif case == "text":
        lines = p.read_text().splitlines()
        lines[9] = lines[9].replace("e", "x", 1)
        p.write_text("\n".join(lines) + "\n")
    else:
        write_bias(tmp_path, 0.3 * I1, I2)
    r = run_cli(tmp_path, "twotone")
    assert (r.returncode, r.stdout) == (1, "")
    assert text in r.stderr, r.stderr
