"""De-embedding of the sp bench's DC blocks and load, on networks built independently in ABCD."""
from pathlib import Path

import numpy as np
import pytest
import skrf

from plots import touchstone
from plots.runs import Run
from plots.config import Corner
from rfmeas import DataFileError, MeasurementError, noiseparams
from wrfiles import write_table

ROOT = Path(__file__).resolve().parents[1]
F = np.linspace(0.1e9, 20e9, 200)
W = 2 * np.pi * F
# Unequal blocks, so that swapping the ports' blocks is seen; the load of the bench.
PARTS = {"cb1": 1e-9, "cb2": 0.4e-9, "rl": 2e3, "cl": 200e-15, "z0": 50.0}
Y_LOAD = 1 / PARTS["rl"] + 1j * W * PARTS["cl"]
TOL = 1e-9


def abcd_of_y(y):
    """Chain matrices (n, 2, 2) of admittance matrices (n, 2, 2)."""
    y11, y12, y21, y22 = y[:, 0, 0], y[:, 0, 1], y[:, 1, 0], y[:, 1, 1]
    det = y11 * y22 - y12 * y21
    return np.stack([np.stack([-y22 / y21, -1 / y21], -1), np.stack([-det / y21, -y11 / y21], -1)], -2)


def s_of_abcd(a, z0=50.0):
    """S (n, 2, 2) of chain matrices, real reference z0 at both ports."""
    A, B, C, D = a[:, 0, 0], a[:, 0, 1], a[:, 1, 0], a[:, 1, 1]
    den = A + B / z0 + C * z0 + D
    s11, s12 = (A + B / z0 - C * z0 - D) / den, 2 * (A * D - B * C) / den
    s21, s22 = 2 / den, (-A + B / z0 - C * z0 + D) / den
    return np.stack([np.stack([s11, s12], -1), np.stack([s21, s22], -1)], -2)


def series(z):
    one, zero = np.ones_like(z), np.zeros_like(z)
    return np.stack([np.stack([one, z], -1), np.stack([zero, one], -1)], -2)


def shunt(y):
    one, zero = np.ones_like(y), np.zeros_like(y)
    return np.stack([np.stack([one, zero], -1), np.stack([y, one], -1)], -2)


def resistor_y(r=75.0):
    g = np.full(len(F), 1 / r, complex)
    return np.stack([np.stack([g, -g], -1), np.stack([-g, g], -1)], -2)


def amplifier_y():
    """Unilateral-ish and lossy: 40 mS forward, 0.1 mS back, unequal port admittances."""
    y11 = 1 / 60 + 1j * W * 0.3e-12
    y22 = 1 / 400 + 1j * W * 50e-15
    return np.stack([np.stack([y11, np.full(len(F), -1e-4 + 0j)], -1),
                     np.stack([np.full(len(F), -0.04 + 0j), y22], -1)], -2)


def measured(y_dut, y_at2=Y_LOAD, y_at1=0.0):
    """What the bench sees: Cb1 in series, the DUT, the load in shunt at OUT, Cb2 in series (ABCD chain)."""
    chain = series(1 / (1j * W * PARTS["cb1"])) @ shunt(np.zeros(len(F)) + y_at1) @ abcd_of_y(y_dut) \
        @ shunt(np.zeros(len(F)) + y_at2) @ series(1 / (1j * W * PARTS["cb2"]))
    return s_of_abcd(chain)


@pytest.mark.parametrize("y_dut", [resistor_y(), amplifier_y()], ids=["series 75 ohm", "amplifier"])
def test_known_network_comes_back(y_dut):
    s_ip = s_of_abcd(abcd_of_y(y_dut))
    np.testing.assert_allclose(touchstone.deembed(F, measured(y_dut), PARTS), s_ip, rtol=0, atol=TOL)


@pytest.mark.parametrize("y_dut", [resistor_y(), amplifier_y()], ids=["series 75 ohm", "amplifier"])
def test_wrong_sign_port_or_block_would_be_caught(y_dut):
    """Each slip leaves an error far above the tolerance of the known-answer test, at every frequency."""
    s_ip = s_of_abcd(abcd_of_y(y_dut))
    wrong = {
        "load added, not subtracted": measured(y_dut, y_at2=2 * Y_LOAD),   # deembed of it = DUT + Y_LOAD again
        "load at port 1": measured(y_dut, y_at2=0.0, y_at1=Y_LOAD),
        "load left in": s_of_abcd(abcd_of_y(y_dut) @ shunt(Y_LOAD)),
    }
    for what, s in wrong.items():
        err = np.max(np.abs(touchstone.deembed(F, s, PARTS) - s_ip), axis=(1, 2))
        assert np.all(err > 1e3 * TOL), what
    swapped = {**PARTS, "cb1": PARTS["cb2"], "cb2": PARTS["cb1"]}
    err = np.abs(touchstone.deembed(F, measured(y_dut), swapped) - s_ip)
    assert np.max(err) > 1e3 * TOL, "DC blocks swapped"


def test_deembed_refuses_bad_input():
    s = measured(amplifier_y())
    with pytest.raises(touchstone.DeembedError):
        touchstone.deembed(F[:-1], s, PARTS)
    bad = s.copy()
    bad[3, 1, 0] = np.nan
    with pytest.raises(touchstone.DeembedError):
        touchstone.deembed(F, bad, PARTS)


def write_sp(run, **vecs):
    s = measured(amplifier_y())
    cols = {"s11": s[:, 0, 0], "s21": s[:, 1, 0], "s12": s[:, 0, 1], "s22": s[:, 1, 1]}
    cols.update(vecs)
    write_table(Path(run) / "sp.dat", "frequency", F, **{k: v for k, v in cols.items() if v is not None})


def test_read_sp_round_trip(tmp_path):
    write_sp(tmp_path)
    f, s = touchstone.read_sp(tmp_path)
    np.testing.assert_allclose(f, F)
    np.testing.assert_allclose(s, measured(amplifier_y()), rtol=1e-7, atol=1e-12)


def test_missing_or_garbled_sp_dat_fails(tmp_path):
    with pytest.raises(DataFileError, match="missing"):
        touchstone.read_sp(tmp_path)
    write_sp(tmp_path, s22=None)
    with pytest.raises(DataFileError, match="s22"):
        touchstone.read_sp(tmp_path)
    write_sp(tmp_path, s12=np.ones(len(F)))            # real where complex is written
    with pytest.raises(DataFileError, match="s12"):
        touchstone.read_sp(tmp_path)
    write_sp(tmp_path)
    text = (tmp_path / "sp.dat").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "sp.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(DataFileError, match="not a number"):
        touchstone.read_sp(tmp_path)


def test_bench_parts_of_the_deck():
    p = touchstone.bench_parts(ROOT / "benches/sp.sp")
    assert p == pytest.approx({"cb1": 1e-9, "cb2": 1e-9, "rl": 2e3, "cl": 200e-15, "z0": 50.0}, rel=1e-12)


@pytest.mark.parametrize("edit", [("Cl   out 0 200f", ""), ("Rl   out 0 2k", "Rl   rfin 0 2k"),
                                  ("Cb2  p2 out 1n", "Cb2  p2 out 1n m=2"), ("portnum 2 z0 50", "portnum 2 z0 75")])
def test_bench_parts_refuses_a_changed_deck(tmp_path, edit):
    text = (ROOT / "benches/sp.sp").read_text()
    assert edit[0] in text
    deck = tmp_path / "sp.sp"
    deck.write_text(text.replace(edit[0], edit[1]))
    with pytest.raises(touchstone.DeembedError):
        touchstone.bench_parts(deck)


def test_written_file_reads_back(tmp_path):
    s = touchstone.deembed(F, measured(amplifier_y()), PARTS)
    corner = Corner("ss_hot", "ss", 1.08, 105.0, "wcs", "wcs", "wcs")
    run = Run("sp", "ss_hot", {}, tmp_path, {"i1_ma": 2.04, "i2_ma": 3.22})
    head = touchstone.header(corner, run, PARTS, "abc1234", "2026-01-01", "extracted core (x), schematic y")
    p = touchstone.write(tmp_path / "lna_ss_hot.s2p", F, s, 50.0, head)
    net = skrf.Network(str(p))
    np.testing.assert_allclose(net.f, F)
    np.testing.assert_allclose(net.s, s, rtol=1e-9, atol=1e-12)
    text = p.read_text()
    for words in ("corner ss_hot", "supply 1.08 V", "temperature 105 C", "git abc1234", "de-embedded",
                  "2 kohm from OUT to VSS", "0.4 nF", "2 kohm || 200 fF", "I1 = 2.04 mA"):
        assert words in text, words


# --- the noise block ------------------------------------------------------------------------------------------
def known_noise(fn=np.linspace(0.5e9, 6e9, 23)):
    """NoiseParams of a made-up two-port: NFmin 1 to 2.2 dB, Gamma_opt turning with frequency, Rn 20 to 30 ohm."""
    fmin = 10 ** (np.linspace(1.0, 2.2, len(fn)) / 10)
    g = 0.4 * np.exp(1j * np.linspace(-1.5, 2.0, len(fn)))
    yopt = (1 - g) / (1 + g) / 50
    return noiseparams.NoiseParams(fn, fmin, yopt, np.linspace(20, 30, len(fn)), np.full(len(fn), 1e-9),
                                   np.full(len(fn), 9))


# scikit-rf interpolates the noise onto the S frequencies and fills those outside the noise block with nan
@pytest.mark.filterwarnings("ignore:invalid value encountered:RuntimeWarning")
def test_noise_block_written_and_read_back_by_scikit_rf(tmp_path):
    s = touchstone.deembed(F, measured(amplifier_y()), PARTS)
    p = known_noise()
    corner = Corner("tt", "tt", 1.2, 27.0, "typ", "typ", "typ")
    run = Run("sp", "tt", {}, tmp_path, {"i1_ma": 2.05, "i2_ma": 3.51})
    head = touchstone.header(corner, run, PARTS, "abc1234", "2026-01-01", "extracted core (x), schematic y", p)
    path = touchstone.write(tmp_path / "lna_tt.s2p", F, s, 50.0, head, p)
    # The block follows the S-parameter lines, its frequencies starting again below the last S frequency,
    # five numbers a line, Rn normalised to 50 ohm (Touchstone 1.x).
    rows = [ln.split() for ln in path.read_text().splitlines() if ln.strip() and ln[0] not in "!#"]
    assert [len(r) for r in rows] == [9] * len(F) + [5] * len(p.f)
    block = np.array(rows[len(F):], float)
    assert block[0, 0] < F[-1]
    np.testing.assert_allclose(block[:, 0], p.f)
    np.testing.assert_allclose(block[:, 1], p.fmin_db, rtol=1e-12)
    np.testing.assert_allclose(block[:, 2], np.abs(p.gamma_opt()), rtol=1e-9)
    np.testing.assert_allclose(block[:, 3], np.degrees(np.angle(p.gamma_opt())), rtol=1e-9)
    np.testing.assert_allclose(block[:, 4], p.rn / 50, rtol=1e-12)
    net = touchstone.read_back(path, p, 50.0)          # raises unless nfmin, g_opt and rn come back
    assert net.noisy
    np.testing.assert_allclose(net.s, s, rtol=1e-9, atol=1e-12)
    # scikit-rf's own properties at an S frequency that is also a noise frequency (1 GHz, 3 GHz, 5 GHz)
    for f0 in (1e9, 3e9, 5e9):
        k, j = int(np.argmin(np.abs(net.f - f0))), p.at(f0)
        assert abs(net.f[k] - f0) < 1
        assert net.nfmin_db[k] == pytest.approx(p.fmin_db[j], abs=1e-9)
        assert net.g_opt[k] == pytest.approx(p.gamma_opt()[j], abs=1e-9)
        assert net.rn[k] == pytest.approx(p.rn[j], rel=1e-9)
    text = path.read_text()
    for words in ("noise block", "NFmin (dB), |Gamma_opt|, angle (deg), Rn/50", "23 frequencies 0.5 to 6 GHz",
                  "Lane's least-squares fit", "sp noise noiseparams"):
        assert words in text, words


def test_read_back_refuses_a_file_without_its_noise_block(tmp_path):
    s = touchstone.deembed(F, measured(amplifier_y()), PARTS)
    path = touchstone.write(tmp_path / "lna_tt.s2p", F, s, 50.0, "no noise")
    with pytest.raises(touchstone.DeembedError, match="no noise block"):
        touchstone.read_back(path, known_noise(), 50.0)
    p = known_noise()
    path = touchstone.write(tmp_path / "lna_tt.s2p", F, s, 50.0, "noise", p)
    other = p._replace(rn=p.rn * 1.01)
    with pytest.raises(touchstone.DeembedError, match="Rn"):
        touchstone.read_back(path, other, 50.0)


def test_agreement_fails_beyond_the_bar(capsys):
    """The fit against the noise bench: within 0.1 dB passes, beyond fails (and is counted)."""
    p = known_noise()
    bench_source = lambda f: 50 + 1 / (2j * np.pi * np.asarray(f) * 10e-12)   # noqa: E731
    fb = np.linspace(0.5e9, 6e9, 111)
    exact = np.interp(fb, p.f, p.nf_db(bench_source(p.f)))
    corner = Corner("tt", "tt", 1.2, 27.0, "typ", "typ", "typ")
    ok = touchstone.agreement(p, fb, exact, bench_source)
    assert touchstone.print_agreement([(corner, None, None, None, p, ok, [])]) == 0
    off = touchstone.agreement(p, fb, exact + np.where(np.abs(fb - 3e9) < 1, 0.11, 0.0), bench_source)
    assert touchstone.print_agreement([(corner, None, None, None, p, off, [])]) == 1
    assert "FAIL" in capsys.readouterr().out
    with pytest.raises(MeasurementError, match="no point at 3 GHz"):
        touchstone.agreement(p, fb[np.abs(fb - 3e9) > 1], exact[np.abs(fb - 3e9) > 1], bench_source)
