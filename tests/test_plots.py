"""The plot generator's checks: what signoff printed, the data behind each curve, the calls it groups."""
from pathlib import Path

import numpy as np
import pytest

from crossings.config import Crossing
from plots import panels, runs
from plots.__main__ import sims
from rfmeas import DataFileError
from wrfiles import write_bias, write_table

ROOT = Path(__file__).resolve().parents[1]
SIM = runs.Sim("ac-noise", ("ac", "noise"), "tt")
SCHEMATIC = ["lna_bias", "lna_decap"]
GOOD = """\
ac tt: s11_max_db=-17.04, gain_min_db=16.868, gain_3g_db=18.82, i1_ma=2.3907, i2_ma=3.5753
noise tt: nf_max_db=4.7086, nf_3g_db=4.3254, i1_ma=2.3907, i2_ma=3.5753
row s11, met on the schematic: -17.0396 dB (at most -9) at tt
row gain, met on the schematic: 16.868 dB (at least 14) at tt
row nf, met on the schematic: 4.70857 dB (at most 6.5) at tt
Not a sign-off. Schematic of lna_bias, lna_decap; runs in build/plots/ac-noise/tt/spec
"""


def test_good_output_gives_every_run():
    got, missed = runs.check_output(GOOD, "", 0, SIM, SCHEMATIC)
    assert [(r.bench, r.figures["i1_ma"]) for r in got] == [("ac", 2.3907), ("noise", 2.3907)]
    assert missed == []


def test_a_missed_row_is_returned_not_failed():
    text = GOOD.replace("row gain, met on the schematic: 16.868 dB", "row gain, missed on the schematic: 13.5 dB")
    got, missed = runs.check_output(text, "", 1, SIM, SCHEMATIC)
    assert [v.row for v in missed] == ["gain"] and len(got) == 2


@pytest.mark.parametrize("text, stderr, rc, why", [
    (GOOD.replace("noise tt: nf_max_db=4.7086, nf_3g_db=4.3254, i1_ma=2.3907, i2_ma=3.5753",
                  "noise tt: the post of bench noise exited with 1"), "", 1, "the post of bench noise"),
    (GOOD.replace("row nf, met on the schematic: 4.70857 dB (at most 6.5) at tt",
                  "row nf, not measured: 1 of 1 runs gave no value"), "", 1, "not measured"),
    (GOOD.replace("noise tt: nf_max_db=4.7086, nf_3g_db=4.3254, i1_ma=2.3907, i2_ma=3.5753\n", ""), "", 0,
     "bench noise"),
    (GOOD, "", 1, "exited with 1"),
    (GOOD, "ngspice: warning", 0, "stderr"),
    (GOOD.replace("Schematic of lna_bias, lna_decap", "Schematic of lna_bias, lna_cg, lna_decap"), "", 0,
     "not the configured netlists"),
    (GOOD + "something else\n", "", 0, "unread line"),
])
def test_a_failed_or_unread_call_fails(text, stderr, rc, why):
    with pytest.raises(runs.RunError, match=why):
        runs.check_output(text, stderr, rc, SIM, SCHEMATIC)


def test_run_folder_and_at_values():
    assert runs.run_folder("o", "startup", "tt", "tramp=1e-06") == Path("o/spec/startup/tt_tramp_1e-06")
    assert runs.run_folder("o", "ac", "ss_hot", "") == Path("o/spec/ac/ss_hot")
    a = runs.Run("startup", "tt", {"tramp": 1e-6}, Path("a"))
    b = runs.Run("startup", "tt", {"tramp": 1e-5}, Path("b"))
    assert runs.find([a, b], "startup", "tt", tramp=1e-5) is b
    assert runs.find([b, a], "startup", "tt", tramp=1e-6) is a
    with pytest.raises(runs.RunError):
        runs.find([a, b], "startup", "tt")


def test_agree_catches_a_figure_off_by_little():
    run = runs.Run("ac", "tt", {}, Path("x"), {"gain_min_db": 16.868})
    runs.agree(run, {"gain_min_db": 16.8681}, ("gain_min_db",))
    for off in (16.80, 16.95, -16.868):
        with pytest.raises(runs.RunError):
            runs.agree(run, {"gain_min_db": off}, ("gain_min_db",))
    with pytest.raises(runs.RunError, match="printed no"):
        runs.agree(run, {"s11_max_db": -17.0}, ("s11_max_db",))


def test_calls_group_benches_by_corner_and_at():
    corners = [Crossing("tt", "tt", 1.2, 27.0), Crossing("ss_hot", "ss", 1.08, 105.0, "wcs", "wcs", "wcs")]
    calls = sims(panels.PANELS, corners)
    plain = [s for s in calls if not s.at]
    assert [(s.corner, s.benches) for s in plain] == [("tt", ("ac", "noise", "sp")), ("ss_hot", ("ac", "noise", "sp"))]
    ramp = [s for s in calls if s.at]
    assert [(s.corner, s.benches, s.expected_runs()) for s in ramp] == [("tt", ("startup",), 2)]
    bad = panels.Panel("x.png", "x", (panels.Need("ac", ("nowhere",)),), None, None)
    with pytest.raises(runs.RunError, match="nowhere"):
        sims([bad], corners)


def noise_run(tmp_path, nf_db=4.0, printed=4.0):
    f = np.linspace(0.5e9, 6e9, 111)
    inoise = np.sqrt((10 ** (nf_db / 10) - 1) * 4 * 1.380649e-23 * 290 * 50) * np.ones_like(f)
    write_table(tmp_path / "noise.dat", "frequency", f, onoise=inoise * 5, inoise=inoise)
    write_bias(tmp_path, i1=2.2e-3, i2=3.2e-3)
    return runs.Run("noise", "tt", {}, tmp_path, {"nf_max_db": printed, "nf_3g_db": printed,
                                                  "i1_ma": 2.2, "i2_ma": 3.2})


def ctx_tt():
    return panels.Context([Crossing("tt", "tt", 1.2, 27.0)], None, "footer")


def test_nf_curve_is_the_judged_data(tmp_path):
    data = panels.load_nf([noise_run(tmp_path)], ctx_tt())
    np.testing.assert_allclose(data["tt"][1], 4.0, atol=1e-6)
    with pytest.raises(runs.RunError, match="nf_max_db"):
        panels.load_nf([noise_run(tmp_path, nf_db=4.0, printed=8.0)], ctx_tt())


def test_nf_curve_fails_on_a_missing_or_garbled_file(tmp_path):
    run = noise_run(tmp_path)
    (tmp_path / "bias.dat").unlink()
    with pytest.raises(DataFileError, match="bias.dat"):
        panels.load_nf([run], ctx_tt())
    run = noise_run(tmp_path)
    lines = (tmp_path / "noise.dat").read_text().splitlines()
    (tmp_path / "noise.dat").write_text("\n".join(lines[:40] + [lines[40][:20]] + lines[41:]) + "\n")
    with pytest.raises(DataFileError, match="columns"):
        panels.load_nf([run], ctx_tt())
    (tmp_path / "noise.dat").unlink()
    with pytest.raises(DataFileError, match="missing"):
        panels.load_nf([run], ctx_tt())


def test_a_panel_png_is_small(tmp_path):
    run = noise_run(tmp_path)
    fig = panels.draw_nf(panels.load_nf([run], ctx_tt()),
                         panels.Context([Crossing("tt", "tt", 1.2, 27.0)],
                                        lambda row: runs.limit(ROOT, row), "footer"))
    panels.save(fig, tmp_path / "nf.png")
    data = (tmp_path / "nf.png").read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    w, h = int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")
    assert (w, h) == (800, 500) and len(data) < 80_000
