"""The crossings runner's reading of signoff's output, its own holds and its choice of the worst."""
from pathlib import Path

import pytest

from crossings import config, judge, parse

ROOT = Path(__file__).resolve().parents[1]
C = "ss_cold_1v08"
BENCHES = ["ac", "off", "enable"]

GOOD = f"""\
ac {C}: s11_max_db=-16.394, gain_min_db=17.564, gain_3g_db=20.81, i1_ma=2.0919, i2_ma=2.2374
off {C}: idd_off_ua=0.0014714
off {C} temp=105: idd_off_ua=0.053653
enable {C}: en_ierr_pct=4.781e-09, en_idd_off_ua=0.25, en_settle_us=0.42437
row s11, met on the schematic: -16.3940 dB (at most -9) at {C}
row s11_stretch, met on the schematic: -16.3940 dB (at most -10) at {C}
row gain, met on the schematic: 17.5640 dB (at least 14) at {C}
row idd_off, met on the schematic: 0.0014714 uA (at most 1) at {C}
row idd_off_hot, met on the schematic: 0.053653 uA (at most 1) at {C} temp=105
row enable_restart, met on the schematic: 4.781e-09 % (at most 2) at {C}
row enable_off, met on the schematic: 0.25 uA (at most 1) at {C}
row enable_settle, met on the schematic: 0.42437 us (at most 1) at {C}
Not a sign-off. Schematic of lna_bias, lna_mirror, lna_cg, lna_cs; runs in build/crossings/{C}/main/spec
"""


@pytest.fixture(scope="module")
def rows():
    return config.rows("signoff/lna.toml", ROOT)


def judged(text, rows, benches=BENCHES):
    out = parse.parse(text, C, benches)
    es = judge.entries(out, rows, benches)
    return out, es, judge.crossing_status(es, out.problems)


def find(es, row):
    return [e for e in es if e.row is not None and e.row.name == row]


# --- the rows, read from the project's files -----------------------------------------------------------

def test_rows_come_from_the_locked_and_own_files(rows):
    by = {r.name: r for r in rows}
    assert by["gain"].min == 14 and by["gain"].max is None and by["gain"].binding
    assert by["s11"].max == -9 and by["nf"].max == 6.5
    assert by["idd_off"].max == 1 and by["idd_off"].bench == "off"
    assert not by["power"].binding and by["power"].corners == ("tt",)
    assert by["gain3_low"].samples == 10 and not by["gain3_low"].binding
    assert by["s11_stretch"].stretch and not by["s11_stretch"].binding


def test_crossings_file_holds_all_nine():
    cs = {c.name: c for c in config.crossings("crossings/corners.toml", ROOT)}
    assert len(cs) == 9
    c = cs["ff_hot_wcs_1v32"]
    assert (c.process, c.vdd, c.temp, c.res, c.cap) == ("ff", 1.32, 105, "wcs", "wcs")
    c = cs["ss_cold_1v08"]
    assert (c.process, c.vdd, c.temp, c.res) == ("ss", 1.08, -40, "typ")
    assert {(c.process, c.vdd) for c in cs.values()} == {("ss", 1.08), ("ss", 1.32), ("ff", 1.08), ("ff", 1.32)}
    c = cs["ss_hot_bcs_1v32"]
    assert (c.process, c.vdd, c.temp, c.res, c.cap) == ("ss", 1.32, 105, "bcs", "bcs")


def test_missing_or_garbled_configuration_fails(tmp_path):
    with pytest.raises(config.ConfigError, match="missing"):
        config.rows("nothing.toml", tmp_path)
    (tmp_path / "bad.toml").write_text("[[spec]\nname = 1\n")
    with pytest.raises(config.ConfigError, match="TOML"):
        config.rows("bad.toml", tmp_path)
    (tmp_path / "nolimit.toml").write_text('[[spec]]\nname = "x"\nfigure = "ac.g"\n')
    with pytest.raises(config.ConfigError, match="neither"):
        config.rows("nolimit.toml", tmp_path)
    (tmp_path / "nocorner.toml").write_text('[[corner]]\nname = "x"\nvdd = 1.2\n')
    with pytest.raises(config.ConfigError, match="process"):
        config.crossings("nocorner.toml", tmp_path)


# --- holds and worst -------------------------------------------------------------------------------------

def test_holds_just_over_and_under_a_max_and_a_min():
    assert judge.holds(0.999, hi=1) and not judge.holds(1.001, hi=1)
    assert judge.holds(14.001, lo=14) and not judge.holds(13.999, lo=14)
    assert judge.holds(-9.01, hi=-9) and not judge.holds(-8.99, hi=-9)     # a negative max: sign kept
    assert not judge.holds(15, lo=14, hi=14.5) and judge.holds(14.2, lo=14, hi=14.5)
    with pytest.raises(ValueError):
        judge.holds(None, hi=1)
    with pytest.raises(ValueError):
        judge.holds(1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    vals = [(0.5, "a"), (0.9, "b"), (0.7, "c")][::order]
    assert judge.worst(vals, hi=1) == (0.9, "b")
    vals = [(15.0, "a"), (14.2, "b"), (17.0, "c")][::order]
    assert judge.worst(vals, lo=14) == (14.2, "b")
    vals = [(-16.0, "a"), (-9.5, "b")][::order]
    assert judge.worst(vals, hi=-9) == (-9.5, "b")
    vals = [(14.1, "a"), (14.45, "b")][::order]            # both bounds: the least margin (0.05 to 14.5)
    assert judge.worst(vals, lo=14, hi=14.5) == (14.45, "b")
    with pytest.raises(ValueError):
        judge.worst([], hi=1)


@pytest.mark.parametrize("order", [1, -1])
def test_row_worst_over_crossings_in_both_orders(rows, order):
    by = {r.name: r for r in rows}
    a = [judge.Entry("ac", "", "gain_min_db", 15.0, "dB", by["gain"], judge.MET)]
    b = [judge.Entry("ac", "", "gain_min_db", 14.5, "dB", by["gain"], judge.MET)]
    per = [("x_a", a), ("x_b", b)][::order]
    (r, w, missed, failed), = [t for t in judge.row_worst(per, [by["gain"]])]
    assert w == (14.5, ("x_b", "")) and missed == 0 and failed == 0


# --- signoff's output --------------------------------------------------------------------------------------

def test_good_output_is_met_with_signoffs_values(rows):
    out, es, status = judged(GOOD, rows)
    assert out.problems == [] and status == judge.MET
    (g,) = find(es, "gain")
    assert g.value == pytest.approx(17.564) and g.status == judge.MET and g.unit == "dB"
    (hot,) = find(es, "idd_off_hot")
    assert hot.at == "temp=105" and hot.value == pytest.approx(0.053653)
    (low,) = find(es, "gain3_low")                           # mismatch row: held here on the nominal run
    assert low.status == judge.MET and low.value == pytest.approx(20.81)
    (high,) = find(es, "gain3_high")                         # stretch, 16.5 dB max: 20.81 misses
    assert high.status == judge.MISSED and not high.binding


def test_a_binding_miss_makes_the_crossing_missed(rows):
    text = GOOD.replace("row gain, met on the schematic: 17.5640 dB",
                        "row gain, missed on the schematic: 13.9000 dB").replace("gain_min_db=17.564",
                                                                                   "gain_min_db=13.9")
    _, es, status = judged(text, rows)
    assert status == judge.MISSED
    (g,) = find(es, "gain")
    assert g.status == judge.MISSED and g.value == pytest.approx(13.9)


def test_an_information_row_missed_does_not_gate(rows):
    text = GOOD.replace("idd_off_ua=0.053653", "idd_off_ua=1.5").replace(
        "row idd_off_hot, met on the schematic: 0.053653", "row idd_off_hot, missed on the schematic: 1.5")
    _, es, status = judged(text, rows)
    (hot,) = find(es, "idd_off_hot")
    assert hot.status == judge.MISSED and status == judge.MET


def test_garbled_figure_fails(rows):
    text = GOOD.replace("gain_min_db=17.564", "gain_min_db=seventeen")
    out, es, status = judged(text, rows)
    assert status == judge.FAILED
    assert any(e.bench == "ac" and e.status == judge.FAILED for e in es)


def test_nan_figure_fails(rows):
    text = GOOD.replace("s11_max_db=-16.394", "s11_max_db=nan")
    _, _, status = judged(text, rows)
    assert status == judge.FAILED


def test_missing_verdict_fails(rows):
    text = "\n".join(ln for ln in GOOD.splitlines() if not ln.startswith("row gain,"))
    _, es, status = judged(text, rows)
    assert status == judge.FAILED
    (g,) = find(es, "gain")
    assert g.status == judge.FAILED and "no verdict" in g.reason


def test_missing_figure_and_verdict_fails(rows):
    text = GOOD.replace("enable_restart, met", "enable_restart, XX").replace("en_ierr_pct=4.781e-09, ", "")
    text = "\n".join(ln for ln in text.splitlines() if "enable_restart" not in ln)
    _, es, status = judged(text, rows)
    assert status == judge.FAILED
    (e,) = find(es, "enable_restart")
    assert e.status == judge.FAILED


def test_missing_bench_fails(rows):
    text = "\n".join(ln for ln in GOOD.splitlines() if not ln.startswith(("enable ", "row enable")))
    out, _, status = judged(text, rows)
    assert status == judge.FAILED and any("enable printed no result" in p for p in out.problems)


def test_failed_run_is_failed_with_its_reason(rows):
    text = GOOD.replace("ac " + C + ": s11_max_db=-16.394, gain_min_db=17.564, gain_3g_db=20.81, i1_ma=2.0919, "
                        "i2_ma=2.2374", f"ac {C}: ngspice: Error: timestep too small; see run.log")
    text = "\n".join(ln for ln in text.splitlines() if not ln.startswith(("row s11", "row gain")))
    _, es, status = judged(text, rows)
    assert status == judge.FAILED
    (run,) = [e for e in es if e.bench == "ac"]
    assert run.status == judge.FAILED and "timestep too small" in run.reason


def test_not_measured_is_failed(rows):
    text = GOOD.replace("row enable_off, met on the schematic: 0.25 uA (at most 1) at " + C,
                        "row enable_off, not measured: en_idd_off_ua is 1e-06 against at most 1 uA")
    _, es, status = judged(text, rows)
    (e,) = find(es, "enable_off")
    assert status == judge.FAILED and e.status == judge.FAILED and "not measured" in e.reason


def test_unread_line_and_other_corner_fail(rows):
    out, _, status = judged(GOOD + "something else entirely\n", rows)
    assert status == judge.FAILED and any("unread line" in p for p in out.problems)
    out, _, status = judged(GOOD.replace(f"(at least 14) at {C}", "(at least 14) at tt"), rows)
    assert status == judge.FAILED and any("not " + C in p for p in out.problems)
    out, _, status = judged(GOOD.replace("row gain, met", "row gain, passed"), rows)
    assert status == judge.FAILED and any("unread verdict line" in p for p in out.problems)


def test_empty_output_fails(rows):
    out, es, status = judged("", rows)
    assert status == judge.FAILED and len(out.problems) >= len(BENCHES)
