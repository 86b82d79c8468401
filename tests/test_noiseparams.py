"""Noise parameters by Lane's fit, on networks whose noise parameters are known in closed form.

Each network is a deck of the noise bench's form (tests/cases/np_*.sp: Vs, Rs noisy=0, Cblk, the network at
290 K, a noise line), run through rfmeas.noiseparams.run_sweep: the stepped-source deck, ngspice .noise, the
table read back, the fit. That is the code path of the IP's bench (benches/noiseparams.py), which gives it the
kit's header and the cells instead.

The closed form of a resistive T (R1 in series at the input, R2 in shunt, R3 in series at the output, all at T0)
behind an ideal series reactance jX at the input: with each resistor's noise EMF v_k (4 k T0 R_k), the noise
referred to the source EMF for a source Zs is
    v1 + v2 (Zs + jX + R1) / R2 + v3 (Zs + jX + R1 + R2) / R2  =  en + Zs in,
    en = v1 + v2 (R1 + jX) / R2 + v3 (R1 + R2 + jX) / R2,        in = (v2 + v3) / R2,
and, in units of 4 k T0, Rn = <|en|^2>, Gn = <|in|^2> = (R2 + R3) / R2^2, Ycor = <in en*> / Rn,
Gu = Gn - Rn |Ycor|^2, Gopt = sqrt(Gu / Rn + Gcor^2), Bopt = -Bcor, Fmin = 1 + 2 Rn (Gopt + Gcor).
The matched pad (R3 = R1, X = 0) has Fmin = its loss and Gamma_opt = 0; the series-shunt network (R3 = 0,
X = 0) has Rn = R1 + R1^2/R2, Zopt = sqrt(R1 (R1 + R2)), Fmin = 1 + 2 (sqrt(R1 (R1 + R2)) + R1) / R2; the
inductor (X = w L) leaves Fmin, moves Zopt to Zopt - j w L and adds (w L)^2 / R2 to Rn.
"""
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from rfmeas import DataFileError, FitError, MeasurementError, SweepError
from rfmeas import noiseparams as npar
from rfmeas.spicerun import SimulationError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
# Tolerances of the known-answer tests: the fit's own residual is ~1e-8 dB; these allow for ngspice's printed
# digits and nothing else.
TOL_FMIN_DB = 1e-4
TOL_GAMMA = 1e-4
TOL_RN = 1e-4           # relative
TOL_RESID_DB = 1e-5

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not on PATH")


def closed_form(r1, r2, r3, x):
    """(Fmin, Yopt in S, Rn in ohm) of the T network at T0 behind the series reactance jx (see the docstring)."""
    a = np.array([1, (r1 + 1j * x) / r2, (r1 + r2 + 1j * x) / r2])     # en = sum a_k v_k
    b = np.array([0, 1 / r2, 1 / r2])                                     # in = sum b_k v_k
    r = np.array([r1, r2, r3])
    rn = float(np.sum(r * np.abs(a) ** 2))
    gn = float(np.sum(r * np.abs(b) ** 2))
    ycor = complex(np.sum(r * b * np.conj(a))) / rn
    gu = gn - rn * abs(ycor) ** 2
    gopt = np.sqrt(gu / rn + ycor.real ** 2)
    return 1 + 2 * rn * (gopt + ycor.real), gopt - 1j * ycor.imag, rn


def deck_values(name):
    """The case deck's element values by name (lower case), read from its lines."""
    from budget.netlist import si
    out = {}
    for line in (CASES / name).read_text().splitlines()[1:]:
        t = line.split()
        if t and t[0][0].lower() in "rlc" and len(t) >= 4:
            out[t[0].lower()] = si(t[3])
    return out


@pytest.fixture(scope="module")
def fitted(tmp_path_factory):
    """Each case deck run once through the IP's code path: {case: NoiseParams}."""
    if shutil.which("ngspice") is None:
        pytest.skip("ngspice not on PATH")
    out = {}
    for case in ("np_attenuator.sp", "np_rr.sp", "np_lrr.sp"):
        run = tmp_path_factory.mktemp(case.removesuffix(".sp"))
        bench = npar.parse_deck((CASES / case).read_text(), case)
        out[case] = (run, npar.run_sweep(run, bench))
    return out


def expected(case, f):
    v = deck_values(case)
    if case == "np_attenuator.sp":
        return closed_form(v["r1"], v["r2"], v["r3"], 0.0)
    if case == "np_rr.sp":
        return closed_form(v["r1"], v["r2"], 0.0, 0.0)
    return closed_form(v["r1"], v["r2"], 0.0, 2 * np.pi * f * v["l1"])


@pytest.mark.parametrize("case", ["np_attenuator.sp", "np_rr.sp", "np_lrr.sp"])
def test_fit_gives_the_closed_form(fitted, case):
    _, p = fitted[case]
    np.testing.assert_allclose(p.f, npar.FREQS)
    for k, f in enumerate(p.f):
        fmin, yopt, rn = expected(case, f)
        gopt = (1 - yopt * npar.Z0) / (1 + yopt * npar.Z0)
        assert abs(p.fmin_db[k] - 10 * np.log10(fmin)) < TOL_FMIN_DB, (case, f)
        assert abs(p.gamma_opt()[k] - gopt) < TOL_GAMMA, (case, f, p.gamma_opt()[k], gopt)
        assert abs(p.rn[k] / rn - 1) < TOL_RN, (case, f, p.rn[k], rn)
        assert p.resid_db[k] < TOL_RESID_DB
        assert p.points[k] == len(npar.GAMMAS)


def test_matched_pad_is_its_loss_with_gamma_opt_zero(fitted):
    """The 6 dB pad: NFmin = 6 dB (its loss at T0), Gamma_opt = 0 (it is matched), and F at 50 ohm = NFmin."""
    _, p = fitted["np_attenuator.sp"]
    np.testing.assert_allclose(p.fmin_db, 6.0, atol=1e-3)
    assert np.max(np.abs(p.gamma_opt())) < 1e-3
    np.testing.assert_allclose(p.nf_db(npar.Z0), p.fmin_db, atol=1e-5)


def test_series_shunt_by_hand(fitted):
    """R1 = 10, R2 = 50: Rn = 12 ohm, Zopt = sqrt(600) ohm, Fmin = 1 + (sqrt(600) + 10) / 25."""
    _, p = fitted["np_rr.sp"]
    np.testing.assert_allclose(p.rn, 12.0, rtol=TOL_RN)
    np.testing.assert_allclose(1 / p.yopt, np.sqrt(600.0), rtol=1e-5, atol=1e-3)
    np.testing.assert_allclose(p.fmin, 1 + (np.sqrt(600.0) + 10) / 25, rtol=1e-5)


def test_series_inductor_moves_zopt_only(fitted):
    _, p = fitted["np_lrr.sp"]
    _, q = fitted["np_rr.sp"]
    w = 2 * np.pi * p.f
    np.testing.assert_allclose(p.fmin, q.fmin, rtol=1e-5)
    np.testing.assert_allclose(1 / p.yopt, np.sqrt(600.0) - 1j * w * 1e-9, rtol=1e-5, atol=1e-3)
    np.testing.assert_allclose(p.rn, 12.0 + (w * 1e-9) ** 2 / 50, rtol=TOL_RN)


def test_fit_reproduces_each_simulated_point(fitted):
    """F at every stepped source, from the fitted four numbers, against what ngspice gave for it."""
    run, p = fitted["np_lrr.sp"]
    s = npar.read_sweep(run / npar.DATA, npar.FREQS)
    for k, f0 in enumerate(p.f):
        m = np.abs(s.f - f0) <= 1e-9 * f0
        model = p.fmin[k] + p.rn[k] * np.real(1 / s.zs[m]) ** -1 * np.abs(1 / s.zs[m] - p.yopt[k]) ** 2
        np.testing.assert_allclose(model, s.F[m], rtol=1e-6)


def test_table_round_trip(fitted, tmp_path):
    _, p = fitted["np_lrr.sp"]
    npar.write_table(tmp_path / npar.TABLE, p)
    q = npar.read_table(tmp_path / npar.TABLE)
    for a, b in zip(p, q):
        np.testing.assert_allclose(a, b, rtol=1e-10)


def test_figures_at_1_3_5_ghz(fitted):
    _, p = fitted["np_rr.sp"]
    figs = npar.figures(p, lambda f: 50 + 1 / (2j * np.pi * np.asarray(f) * 10e-12))
    assert figs["np_rn_3g_ohm"] == pytest.approx(12.0, rel=1e-4)
    assert figs["np_gopt_deg_3g"] == pytest.approx(180.0, abs=1e-3) or \
        figs["np_gopt_deg_3g"] == pytest.approx(-180.0, abs=1e-3)
    assert figs["np_points_min"] == len(npar.GAMMAS)


# --- the errors -------------------------------------------------------------------------------------------
def sweep_copy(fitted, tmp_path, edit):
    """The series-shunt case's sweep table, edited (lines -> lines), written into tmp_path."""
    run, _ = fitted["np_rr.sp"]
    lines = (run / npar.DATA).read_text().splitlines()
    path = tmp_path / npar.DATA
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def freq_of(line):
    return float(line.split()[1])


def test_missing_frequency_is_named(fitted, tmp_path):
    path = sweep_copy(fitted, tmp_path, lambda ls: [ls[0]] + [x for x in ls[1:] if abs(freq_of(x) - 3e9) > 1])
    with pytest.raises(SweepError, match="no point at 3 GHz"):
        npar.read_sweep(path, npar.FREQS)


def test_fewer_than_four_admittances(fitted, tmp_path):
    def edit(ls):
        at1 = [x for x in ls[1:] if abs(freq_of(x) - 1e9) < 1]
        return [ls[0]] + [x for x in ls[1:] if abs(freq_of(x) - 1e9) > 1] + at1[:3]
    path = sweep_copy(fitted, tmp_path, edit)
    with pytest.raises(SweepError, match=r"3 distinct source admittances at 1 GHz, at least 5"):
        npar.read_sweep(path, npar.FREQS)


def test_four_admittances_leave_no_residual_and_are_refused(fitted, tmp_path):
    def edit(ls):
        at1 = [x for x in ls[1:] if abs(freq_of(x) - 1e9) < 1]
        return [ls[0]] + [x for x in ls[1:] if abs(freq_of(x) - 1e9) > 1] + at1[:4]
    with pytest.raises(SweepError, match="4 distinct"):
        npar.read_sweep(sweep_copy(fitted, tmp_path, edit), npar.FREQS)


def test_repeated_admittance_does_not_count(fitted, tmp_path):
    def edit(ls):
        at1 = [x for x in ls[1:] if abs(freq_of(x) - 1e9) < 1]
        return [ls[0]] + [x for x in ls[1:] if abs(freq_of(x) - 1e9) > 1] + at1[:4] + [at1[0]] * 3
    with pytest.raises(SweepError, match="4 distinct source admittances at 1 GHz"):
        npar.read_sweep(sweep_copy(fitted, tmp_path, edit), npar.FREQS)


def test_non_finite_value(fitted, tmp_path):
    def edit(ls):
        row = ls[5].split()
        row[-1] = "nan"
        return ls[:5] + [" ".join(row)] + ls[6:]
    with pytest.raises(DataFileError, match="non-finite value in column 'in_np'"):
        npar.read_sweep(sweep_copy(fitted, tmp_path, edit), npar.FREQS)


@pytest.mark.parametrize("edit, message", [
    (lambda ls: ls[:7] + [ls[7][:30]] + ls[8:], "has 2 columns"),
    (lambda ls: ls[:7] + [ls[7].replace("e", "x", 1)] + ls[8:], "not a number"),
    (lambda ls: [ls[0].replace("in_np", "inoise")] + ls[1:], "no vector 'in_np'"),
    (lambda ls: [], "empty"),
], ids=["truncated row", "garbled number", "renamed vector", "empty file"])
def test_garbled_table(fitted, tmp_path, edit, message):
    with pytest.raises(DataFileError, match=message):
        npar.read_sweep(sweep_copy(fitted, tmp_path, edit), npar.FREQS)


def test_missing_table(tmp_path):
    with pytest.raises(DataFileError, match="missing"):
        npar.read_sweep(tmp_path / npar.DATA, npar.FREQS)


@needs_ngspice
def test_ngspice_error_fails_the_run(tmp_path):
    """A deck that ngspice can't run (an unknown model) is a SimulationError, the project's own, naming the log."""
    text = (CASES / "np_rr.sp").read_text().replace("R2   out 0 50", "M2   out out 0 0 nomodel")
    bench = npar.parse_deck(text, "broken")
    with pytest.raises(SimulationError, match="ngspice run noiseparams failed"):
        npar.run_sweep(tmp_path, bench)


def test_resistive_sources_alone_leave_bopt_unfixed():
    """Sources on the real axis only: Lane's four unknowns are not fixed (rank 3), and the fit says so."""
    zs = np.array([20, 35, 50, 80, 120, 150], complex)
    with pytest.raises(FitError, match="rank 3"):
        npar.fit_one(1e9, zs, 1.5 + 10 / zs.real)


def test_a_noise_that_no_two_port_gives_is_refused():
    """F falling as |Ys - Y0|^2 grows: Rn would be negative."""
    zs = np.array([50, 150, 16.7, 30 + 40j, 30 - 40j, 66 + 20j], complex)
    ys = 1 / zs
    F = 3 - 50 / ys.real * np.abs(ys - 0.02) ** 2 / 50
    with pytest.raises(FitError, match="Rn"):
        npar.fit_one(1e9, zs, F)


@pytest.mark.parametrize("old, new, message", [
    ("Rs   src a 50 noisy=0", "Rs   src a 50", "noisy=0"),
    ("noise v(out) Vs lin 23 0.5e9 6e9", "ac lin 23 0.5e9 6e9", "no noise line"),
    ("Cblk a rfin 10p", "Cblk a rfin 10p\nRx a 0 1k", "node a must hold"),
], ids=["noisy source", "no noise line", "more at the source node"])
def test_deck_of_another_form_is_refused(old, new, message):
    text = (CASES / "np_rr.sp").read_text()
    assert old in text
    with pytest.raises(npar.DeckError, match=message):
        npar.parse_deck(text.replace(old, new), "case")


def test_the_noise_bench_is_read():
    """benches/noise.sp, as the IP's bench takes it apart: 50 ohm through 10 pF to RFIN, output OUT."""
    b = npar.parse_deck((ROOT / "benches" / "noise.sp").read_text(), "noise.sp", base=ROOT)
    assert (b.rs_value, b.cblk_value, b.pad, b.out) == (50.0, 10e-12, "rfin", "out")
    assert any(re.fullmatch(rf"\.include {re.escape(str(ROOT))}/ip/lna\.spice", ln) for ln in b.lines)
    assert b.source(1e9) == pytest.approx(50 - 1j / (2 * np.pi * 1e9 * 10e-12))


def test_grid_and_states():
    assert {1e9, 3e9, 5e9} <= set(npar.FREQS) and npar.FREQS[0] <= 0.5e9 and npar.FREQS[-1] >= 6e9
    assert len(npar.GAMMAS) >= npar.MIN_STATES > 4
    for f in (0.5e9, 6e9):
        for g, (r, l, c) in zip(npar.GAMMAS, npar.states(f)):
            w = 2 * np.pi * f
            z = r + 1j * (w * l - 1 / (w * c))
            assert l > 0 and c > 0
            assert abs((z - 50) / (z + 50) - g) < 1e-12


def test_measurement_error_is_the_base():
    for e in (npar.DeckError, SimulationError, SweepError, DataFileError, FitError):
        assert issubclass(e, MeasurementError)
