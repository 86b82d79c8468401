"""make sigma's measured sigma per device group as the budget reads it: a good file, and every way one can be
missing or garbled (each fails the budget run, never a silent skip)."""
from pathlib import Path

import pytest

from budget import measured, report
from budget.__main__ import main
from budget.measured import MeasuredError

CASE = Path(__file__).parent / "cases" / "budget_sigma.csv"


def test_reads_make_sigmas_file():
    t, comment = measured.read(CASE)
    assert comment.startswith("Test case of budget/measured.py")
    assert t[("tt", "bias_mn1")] == {"sigma_db": 0.110, "samples": 40, "of": 40}
    assert t[("tt", "m1r")]["sigma_db"] is None                     # 38 of 40 ran: no sigma
    assert measured.cell(t, "tt", "m2r") == pytest.approx(0.094)
    assert measured.cell(t, "tt", "m1r") == "38 of 40 run"
    assert measured.cell(t, "ss_hot", "m2r") == "not measured"


def write(tmp_path, text):
    p = tmp_path / "sigma.csv"
    p.write_text(text)
    return p


HEAD = "# made up\ncorner,group,samples,of,gain_3g_db_sigma\n"


@pytest.mark.parametrize("text, why", [
    ("corner,group,samples,of,gain_3g_db_sigma\ntt,m2r,40,40,0.1\n", "comment"),
    ("# made up\ncorner,group,samples,of\ntt,m2r,40,40\n", "column"),
    (HEAD + "tt,m2r,40,40,abc\n", "not a number"),
    (HEAD + "tt,m2r,40,40,nan\n", "not a sigma"),
    (HEAD + "tt,m2r,40,40,-0.1\n", "not a sigma"),
    (HEAD + "tt,m2r,40,40,\n", "not a number"),
    (HEAD + "tt,m2r,40,40,0.1\ntt,m2r,40,40,0.2\n", "second time"),
    (HEAD + "tt,m2r,forty,40,0.1\n", "counts"),
    (HEAD + "tt,m2r,41,40,0.1\n", "41 of 40"),
    (HEAD + "tt,m2r,20,40,0.1\n", "20 of 40"),
    (HEAD + ",m2r,40,40,0.1\n", "no corner"),
    (HEAD, "no rows"),
    ("", "comment"),
])
def test_a_garbled_file_fails(tmp_path, text, why):
    with pytest.raises(MeasuredError, match=why):
        measured.read(write(tmp_path, text))


def test_a_missing_file_fails():
    with pytest.raises(MeasuredError, match="no measured sigma file"):
        measured.read(Path("/nonexistent/sigma.csv"))


def test_the_budget_run_fails_plainly_on_a_missing_or_garbled_file(tmp_path, capsys):
    assert main(["--corner", "tt", "--sigma-csv", str(tmp_path / "none.csv")]) != 0
    assert "no measured sigma file" in capsys.readouterr().err
    assert main(["--corner", "tt", "--sigma-csv", str(write(tmp_path, HEAD + "tt,m2r,40,40,x\n"))]) != 0
    assert "not a number" in capsys.readouterr().err


def test_the_measured_sums_need_every_group_of_the_set():
    t, _ = measured.read(CASE)
    res = {"tt": {"x": 1.0}, "ss_cold": {"x": 1.0}}
    both, others = report.with_measured(res, t, ["bias_mn1", "m2r"])
    assert others == ["m1r", "mirror_eq"]
    assert both["tt"]["meas_rss_ours"] == pytest.approx((0.110 ** 2 + 0.094 ** 2) ** 0.5)
    assert both["ss_cold"]["meas_rss_ours"] == "not measured"       # m2r not measured there
    assert both["tt"]["meas_rss_others"] == "not measured"          # m1r ran 38 of 40
    assert both["tt"]["meas_all"] == pytest.approx(0.2)
