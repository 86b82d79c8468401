"""The two-tone runner's checks of one run, and its record, on figures typed in (no simulation)."""
from twotone.__main__ import MODEL_MISSING, CornerResult, Point, check_point
from twotone import report

GOOD = {"pin_dbm": -35.0, "iip3_dbm": -4.4, "p_fund_dbm": -33.7, "p_im3_dbm": -94.9, "iip3_settle_db": 0.005,
        "i1_ma": 2.39, "i2_ma": 3.58}


def checked(**changes):
    q = Point(-35.0, dict(GOOD, **changes))
    check_point(q)
    return q.failures


def test_good_run_has_no_failure():
    assert checked() == []


def test_each_check_fails_on_its_own_side():
    assert checked(pin_dbm=-34.98)[0].startswith("available power read back")
    assert checked(pin_dbm=-35.02)[0].startswith("available power read back")
    assert checked(iip3_settle_db=0.15)[0].startswith("not settled")
    assert checked(iip3_settle_db=-0.15)[0].startswith("not settled")
    assert checked(iip3_settle_db=0.09) == []
    assert checked(iip3_dbm=-15.1)[0].startswith("IIP3 -15.10 dBm below")
    assert checked(iip3_dbm=-14.9) == []


def test_failed_or_missing_run_fails():
    q = Point(-35.0, error="ngspice: timestep too small")
    check_point(q)
    assert q.failures == ["run failed: ngspice: timestep too small"]
    q = Point(-35.0)
    check_point(q)
    assert q.failures == ["no run printed"]
    q = Point(-35.0, {k: v for k, v in GOOD.items() if k != "p_im3_dbm"})
    check_point(q)
    assert q.failures == ["figures missing: p_im3_dbm"]


def record(tmp_path, results, floor=None):
    out = tmp_path / "twotone.md"
    report.write(out, revision="abc1234", dirty="", date="2026-01-01 00:00 UTC", validate="valid.",
                 validate_ok=True, results=results, commands=[("each", "signoff sim ...")], model_present=False,
                 total_s=1.0, floor=floor, limits=dict(pin=(-35.0, -25.0), iip3_min=-15.0, settle=0.1,
                                                        pin_tol=0.01, im3=(3.0, 0.3), fund=(1.0, 0.1)))
    return out.read_text()


def test_record_lists_figures_model_column_and_failures(tmp_path):
    ok = CornerResult("tt", "tt MOS", [Point(-35.0, GOOD), Point(-25.0, dict(GOOD, pin_dbm=-25.0))],
                      fund_slope=0.99, im3_slope=3.04, model_text=MODEL_MISSING)
    bad = CornerResult("ss_cold", "ss MOS", [Point(-35.0, error="no convergence"), Point(-25.0)],
                       model_text=MODEL_MISSING, failures=["-35 dBm: run failed: no convergence"])
    text = record(tmp_path, [ok, bad])
    assert "model bench not present; not compared" in text
    assert "| tt | tt MOS | -4.40 | -4.40 | 0.990 | 3.040 |" in text
    assert "**FAILED**" in text and "- ss_cold: -35 dBm: run failed: no convergence" in text
    assert "FAILED: no convergence" in text and "FAILED: no run printed" in text
    assert "None: every corner met" not in text


def test_record_of_a_clean_run_says_so(tmp_path):
    ok = CornerResult("tt", "tt MOS", [Point(-35.0, GOOD), Point(-25.0, GOOD)], 1.0, 3.0, model_text=MODEL_MISSING)
    assert "None: every corner met every check above." in record(tmp_path, [ok])
