"""The plot generator's checks: what signoff printed, the data behind each curve, the calls it groups."""
from pathlib import Path

import numpy as np
import pytest

from plots.config import Corner
from plots import panels, runs
from plots.__main__ import sims
from rfmeas import DataFileError, MeasurementError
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
    (GOOD.replace("gain_min_db=16.868", "gain_min_db=sixteen"), "", 0, "sixteen"),
    (GOOD.replace("nf_3g_db=4.3254", "nf_3g_db=nan"), "", 0, "nf_3g_db=nan"),
    (GOOD.replace("(at least 14) at tt", "(at least 14) at ss_hot"), "", 0, "not tt"),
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
    corners = [Corner("tt", "tt", 1.2, 27.0), Corner("ss_hot", "ss", 1.08, 105.0, "wcs", "wcs", "wcs")]
    calls = sims(panels.PANELS, corners)
    plain = [s for s in calls if not s.at]
    assert [(s.corner, s.benches) for s in plain] == [("tt", ("ac", "noise", "sp", "model")),
                                                      ("ss_hot", ("ac", "noise", "sp"))]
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
    return panels.Context([Corner("tt", "tt", 1.2, 27.0)], None, "footer")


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
                         panels.Context([Corner("tt", "tt", 1.2, 27.0)],
                                        lambda row: runs.limit(ROOT, row), "footer"))
    panels.save(fig, tmp_path / "nf.png")
    data = (tmp_path / "nf.png").read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    w, h = int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")
    assert (w, h) == (800, 500) and len(data) < 80_000


# --- the model's two-tone panel -------------------------------------------------------------------------------
F1, F2 = 4.0e9, 4.04e9


def two_tone_record(path, tones, im3, tstop=35e-9, step=2e-12):
    """V(out) of known phasors: tones (at f1, f2) and compressive IM3 (at 2f1-f2, 2f2-f1: opposite in sign to
    the tones, as y = a1 x - a3 x^3 makes it), as the model bench's wrdata writes tt.dat."""
    t = np.arange(0, tstop + step / 2, step)
    w = 2 * np.pi * t
    v = tones[0] * np.cos(w * F1) + tones[1] * np.cos(w * F2) \
        - im3[0] * np.cos(w * (2 * F1 - F2)) - im3[1] * np.cos(w * (2 * F2 - F1))
    path.parent.mkdir(parents=True, exist_ok=True)
    write_table(path, "time", t, vout=v)


def expected_iip3(pin, tones, im3):
    return pin + 20 * np.log10(min(tones) / max(im3)) / 2


def model_run(tmp_path, records, printed=None, slope=None):
    """A model run folder with both records (records: {pin: (tones, im3)}) and the transistors' bias.dat."""
    for pin, (tones, im3) in records.items():
        two_tone_record(tmp_path / f"model_tt_{abs(pin):g}" / "tt.dat", tones, im3)
    (tmp_path / "transistors").mkdir(exist_ok=True)
    write_bias(tmp_path / "transistors", i1=2.2e-3, i2=3.2e-3)
    iip3 = {pin: expected_iip3(pin, *r) for pin, r in records.items()}
    (pa, (_, ia)), (pb, (_, ib)) = records.items()
    if slope is None:
        slope = 20 * np.log10(max(ib) / max(ia)) / (pb - pa)
    return runs.Run("model", "tt", {}, tmp_path, {
        "iip3_dbm": min(iip3.values()) if printed is None else printed, "im3_slope": slope,
        "i1_ma": 2.2, "i2_ma": 3.2})


def records(low_iip3, high_iip3):
    """Records at -45 and -35 dBm per tone whose IIP3 are the given values (tones unequal, IM3 unequal)."""
    out = {}
    for pin, iip3, big in ((-45.0, low_iip3, 0.1 / 10 ** 0.5), (-35.0, high_iip3, 0.1)):
        tones = (big, 0.95 * big)
        im3_strong = min(tones) / 10 ** ((iip3 - pin) * 2 / 20)
        out[pin] = (tones, (0.9 * im3_strong, im3_strong))
    return out


@pytest.mark.parametrize("low, high", [(-6.0, -5.0), (-5.0, -6.5)])
def test_model_twotone_reads_the_known_record(tmp_path, low, high):
    recs = records(low, high)
    data = panels.load_model_twotone([model_run(tmp_path, recs)], ctx_tt())
    assert data["iip3_per_pin"][-45.0] == pytest.approx(low, abs=1e-3)
    assert data["iip3_per_pin"][-35.0] == pytest.approx(high, abs=1e-3)
    assert data["iip3_drawn"] == pytest.approx(high, abs=1e-3)
    (t1, t2), (i_lo, i_hi) = recs[-35.0]
    # dBm into 2 kohm: 0.1 V is 10 log10(0.01 / 4000 / 1e-3) = -26.02 dBm
    want = {"f1": t1, "f2": t2, "2f1-f2": i_lo, "2f2-f1": i_hi}
    for name, amp in want.items():
        fm, pm = data["marks"][name]
        assert pm == pytest.approx(10 * np.log10(amp ** 2 / 4000 / 1e-3), abs=1e-3), name
    assert data["marks"]["f1"][1] == pytest.approx(-26.021, abs=1e-3)
    assert data["marks"]["2f1-f2"][0] == pytest.approx(3.96e9) and data["marks"]["2f2-f1"][0] == pytest.approx(4.08e9)
    assert data["f"][0] == pytest.approx(3.92e9) and data["f"][-1] == pytest.approx(4.12e9)
    assert np.all(np.diff(data["f"]) == pytest.approx(40e6))


@pytest.mark.parametrize("low, high", [(-6.0, -5.0), (-5.0, -6.5)])
def test_model_twotone_refuses_the_higher_intercept_or_a_wrong_slope(tmp_path, low, high):
    recs = records(low, high)
    with pytest.raises(runs.RunError, match="iip3_dbm"):
        panels.load_model_twotone([model_run(tmp_path, recs, printed=max(low, high))], ctx_tt())
    # the records' IM3 slope is 3 - (IIP3 at -35 less IIP3 at -45) / 5 dB/dB (2.8, 3.3): 0.05 off must fail
    with pytest.raises(runs.RunError, match="im3_slope"):
        panels.load_model_twotone([model_run(tmp_path, recs, slope=3.0 - (high - low) / 5 + 0.05)], ctx_tt())


def test_model_twotone_fails_on_a_missing_or_garbled_record(tmp_path):
    run = model_run(tmp_path, records(-6.0, -5.0))
    path = tmp_path / "model_tt_35" / "tt.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:100] + [lines[100].split()[0]] + lines[101:]) + "\n")
    with pytest.raises(DataFileError, match="columns"):
        panels.load_model_twotone([run], ctx_tt())
    path.write_text("\n".join([lines[0].replace("vout", "vin ")] + lines[1:]) + "\n")
    with pytest.raises(DataFileError, match="vout"):
        panels.load_model_twotone([run], ctx_tt())
    path.unlink()
    with pytest.raises(DataFileError, match="missing"):
        panels.load_model_twotone([run], ctx_tt())
    # a record too short for one whole beat (25 ns) gives no spectrum
    two_tone_record(path, (0.1, 0.095), (0.9e-3, 0.95e-3), tstop=20e-9)
    with pytest.raises(MeasurementError, match="beat"):
        panels.load_model_twotone([run], ctx_tt())
    with pytest.raises(runs.RunError, match="0 runs of model"):
        panels.load_model_twotone([], ctx_tt())


def test_model_twotone_png_is_small(tmp_path):
    ctx = panels.Context([Corner("tt", "tt", 1.2, 27.0)], lambda row: runs.limit(ROOT, row), "footer",
                         "signoff sim at git 0000000, 2026-01-01")
    fig = panels.draw_model_twotone(panels.load_model_twotone([model_run(tmp_path, records(-6.0, -5.0))], ctx), ctx)
    panels.save(fig, tmp_path / "model_twotone.png")
    data = (tmp_path / "model_twotone.png").read_bytes()
    w, h = int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")
    assert (w, h) == (800, 500) and len(data) < 80_000


def test_every_leaf_extracted_reads_as_no_schematic_cell():
    allx = GOOD.replace("Schematic of lna_bias, lna_decap", "Configured netlists").replace(" on the schematic", "")
    got, _ = runs.check_output(allx, "", 0, SIM, [])
    assert len(got) == 2
    with pytest.raises(runs.RunError, match="not the configured netlists"):
        runs.check_output(allx, "", 0, SIM, SCHEMATIC)        # schematic cells expected, none simulated
    with pytest.raises(runs.RunError, match="not the configured netlists"):
        runs.check_output(GOOD, "", 0, SIM, [])                # every leaf drawn, two simulated as schematics
