"""The package bench's figures: K of the packaged two-port and its gain ripple against the ideal supply."""
import numpy as np
import pytest

from rfmeas import DataFileError, MeasurementError, SweepError
from rfmeas.package import package_figures, ripple_db
from test_rfmeas_sparam import pi_pad, series, two_port, Z0
from wrfiles import I1, I2, figures, run_cli, write_bias, write_table

F = np.logspace(8, np.log10(20.4e9), 231)        # the bench's sweep: 100 points a decade, 0.1 to 20.4 GHz


def bump_db(f, f0, depth_db, width=0.15):
    """A gain change of depth_db (either sign) at f0, Gaussian in log f: exactly depth_db at a grid point."""
    return depth_db * np.exp(-0.5 * (np.log(f / f0) / width) ** 2)


def on_grid(f0):
    return F[np.argmin(abs(F - f0))]


def pkg_run(run, ripple=None, f=F, i1r=I1, i2r=I2):
    """A matched 6 dB pad as the packaged amplifier (K = 2.125, mu = 4); the reference's S21 differs by ripple(f) dB."""
    s = two_port(pi_pad(20 * np.log10(2)), len(f))
    s21r = s[:, 1, 0] * 10 ** (-(ripple(f) if ripple else 0) / 20)
    write_table(run / "pkg.dat", "frequency", f, s11=s[:, 0, 0], s21=s[:, 1, 0], s12=s[:, 0, 1], s22=s[:, 1, 1],
                s21r=s21r)
    write_bias(run, I1, I2, i1r=i1r, i2r=i2r)


def test_known_ripple_of_either_sign():
    s21 = np.full(len(F), 0.5 + 0j)
    f0 = on_grid(3e9)
    for depth in (0.3, -0.3):                       # the packaged gain above, then below, the reference
        s21r = s21 * 10 ** (-bump_db(F, f0, depth) / 20)
        assert ripple_db(F, s21, s21r) == pytest.approx(0.3, abs=1e-9)


def test_ripple_is_a_db_difference_not_a_ratio_of_magnitudes():
    # S21 of 0.5 against 0.25: 6.02 dB, not 0.5 or 2 (a factor of two in a linear or power reading would show)
    assert ripple_db(F, np.full(len(F), 0.5 + 0j), np.full(len(F), 0.25j)) == pytest.approx(20 * np.log10(2), abs=1e-9)


def test_worst_in_both_orders_and_only_inside_the_band():
    s21 = np.full(len(F), 0.5 + 0j)
    lo, hi = on_grid(1.3e9), on_grid(4.5e9)
    for big, small in ((lo, hi), (hi, lo)):
        rip = bump_db(F, big, -0.4, 0.05) + bump_db(F, small, 0.2, 0.05)
        assert ripple_db(F, s21, s21 * 10 ** (-rip / 20)) == pytest.approx(0.4, abs=1e-6)
    # bumps at 0.5 and 10 GHz lie outside 1-5 GHz: only their tails at the edges count
    rip = bump_db(F, on_grid(0.5e9), 2.0, 0.05) + bump_db(F, on_grid(10e9), 2.0, 0.05)
    assert ripple_db(F, s21, s21 * 10 ** (-rip / 20)) < 1e-6


def test_k_is_the_packaged_two_port_least_over_the_sweep():
    n = len(F)
    for bad in (0, n - 1):                          # K = 1 at either end of the sweep, 2.125 elsewhere
        s = two_port(pi_pad(20 * np.log10(2)), n)
        s[bad] = two_port(series(Z0), 1)[0]
        figs = package_figures(F, s, s[:, 1, 0])
        assert figs["pkg_k_min"] == pytest.approx(1.0, abs=1e-9)
        assert figs["pkg_mu_min"] == pytest.approx(1.0, abs=1e-9)
        assert figs["pkg_ripple_db"] == pytest.approx(0.0, abs=1e-12)


def test_good_run_prints_every_figure(tmp_path):
    pkg_run(tmp_path, lambda f: bump_db(f, on_grid(2e9), 0.25))
    r = run_cli(tmp_path, "pkg")
    assert r.returncode == 0, r.stderr
    got = figures(r.stdout)
    assert list(got) == ["pkg_k_min", "pkg_mu_min", "pkg_ripple_db", "i1_ma", "i2_ma"]
    assert got == pytest.approx({"pkg_k_min": 2.125, "pkg_mu_min": 4.0, "pkg_ripple_db": 0.25,
                                 "i1_ma": I1 * 1e3, "i2_ma": I2 * 1e3}, rel=1e-5)


def spoil_row(path, row, col, text):
    lines = path.read_text().splitlines()
    fields = lines[row].split()
    fields[col] = text
    lines[row] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


BAD = {
    "missing pkg.dat": (lambda run: (run / "pkg.dat").unlink(), "pkg.dat: missing"),
    "missing bias.dat": (lambda run: (run / "bias.dat").unlink(), "bias.dat: missing"),
    "empty pkg.dat": (lambda run: (run / "pkg.dat").write_text(""), "empty"),
    "text in a row": (lambda run: spoil_row(run / "pkg.dat", 40, 9, "1.0e+OO"), "not a number"),
    "nan in s21r": (lambda run: spoil_row(run / "pkg.dat", 40, 9, "nan"), "non-finite"),
    "no reference column": (lambda run: write_table(run / "pkg.dat", "frequency", F,
                                                    **{n: np.full(len(F), 0.1 + 0j) for n in ("s11", "s21", "s12", "s22")}),
                            "no vector 's21r'"),
    "sweep stops at 10 GHz": (lambda run: pkg_run(run, f=np.logspace(8, 10, 201)), "does not cover"),
    "sweep starts at 2 GHz": (lambda run: pkg_run(run, f=np.logspace(np.log10(2e9), np.log10(20.4e9), 101)),
                              "does not cover"),
    "reference i1 off by 5 %": (lambda run: pkg_run(run, i1r=1.05 * I1), "reference bias i1r"),
    "reference i2 off by 5 %": (lambda run: pkg_run(run, i2r=0.95 * I2), "reference bias i2r"),
    "no reference bias": (lambda run: write_bias(run), "no vector 'i1r'"),
    "dead bias": (lambda run: write_bias(run, I1, 2.5 * I2, i1r=I1, i2r=2.5 * I2), "dead bias: i2"),
}


@pytest.mark.parametrize("case", list(BAD))
def test_bad_run_fails_with_no_figure(tmp_path, case):
    pkg_run(tmp_path, lambda f: bump_db(f, on_grid(2e9), 0.25))
    BAD[case][0](tmp_path)
    r = run_cli(tmp_path, "pkg")
    assert (r.returncode, r.stdout) == (1, "")
    assert r.stderr.startswith("rfmeas: error: ") and BAD[case][1] in r.stderr, r.stderr


def test_ripple_needs_the_band_covered():
    f = np.linspace(1.5e9, 5e9, 50)
    with pytest.raises(SweepError):
        ripple_db(f, np.ones(50, complex), np.ones(50, complex))
    with pytest.raises(MeasurementError):
        ripple_db(F, np.full(len(F), np.nan + 0j), np.ones(len(F), complex))
    assert issubclass(DataFileError, MeasurementError)
