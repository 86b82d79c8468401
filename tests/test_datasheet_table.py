"""The datasheet's per-corner tables (plots/datasheet.py) from a run's records: the worst of each corner, in
both directions, and refusals of missing or garbled records."""
import json

import pytest

from plots import datasheet


CORNERS = ["tt", "ss_hot", "ss"]                 # "ss" is the start of "ss_hot": a corner is the first word
GAIN_SHIFT = {"tt": 0.0, "ss_hot": -2.5, "ss": -1.25}     # dB, each corner's gain below tt's
NF_SHIFT = {"tt": 0.0, "ss_hot": 0.75, "ss": 0.5}         # dB, each corner's NF above tt's
IIP3_TT = (-7.5, -8.0)                                    # a model row with figures at tt only
OFF = {"tt": (0.0149, 571.3, 1.1426), "ss_hot": (0.09, 512.25, 1.0251), "ss": (0.02, 520.5, 1.0412)}


def model_figure(corner, name):
    """A distinct value for each corner and each model figure: model ..5, extracted ..25 (model beside)."""
    j = [k for _, a, b in datasheet.BESIDE for k in (a, b)].index(name)
    return -(10 * (j // 2) + CORNERS.index(corner) + (0.5 if j % 2 == 0 else 0.25))


def write_run(run, gain_values, corners):
    (run / "spec" / "model").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    for c in reversed(corners):                              # not in the table's order
        for k, v in enumerate(gain_values):                  # gain (a lower limit) and nf (an upper one)
            lines.append(f"gain,{c} sample {k + 1},{v + GAIN_SHIFT.get(c, 0.0)},dB,schematic")
            lines.append(f"nf,{c} sample {k + 1},{v / 4 + NF_SHIFT.get(c, 0.0)},dB,schematic")
    lines += [f"iip3,tt sample {k + 1},{v},dBm,schematic" for k, v in enumerate(IIP3_TT)]
    (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    (run / "report.json").write_text(json.dumps({"figures": {"spread": 1.0}}))
    for c in corners:
        (run / "spec" / "off" / c).mkdir(parents=True)
        own, pin, out = OFF[c]
        (run / "spec" / "off" / c / "post.log").write_text(
            f"out_off_v = {out}\nidd_off_ua = {own}\nidd_pin_off_ua = {pin}\n")
        (run / "spec" / "model" / c).mkdir()
        names = [k for _, a, b in datasheet.BESIDE for k in (a, b)]
        (run / "spec" / "model" / c / "command.log").write_text(
            "model: fitting\n" + "".join(f"{b} = {model_figure(c, b)}\n" for b in reversed(names)))


@pytest.fixture
def fake(tmp_path, monkeypatch):
    rows = [{"name": "gain", "min": 14, "unit": "dB", "about": "gain"},
            {"name": "nf", "figure": "noise.nf_max_db", "max": 6.5, "unit": "dB", "about": "nf"},
            {"name": "iip3", "min": -10, "unit": "dBm", "about": "IIP3"}]
    monkeypatch.setattr(datasheet, "RUN", tmp_path)
    monkeypatch.setattr(datasheet, "rows_and_corners", lambda: (rows, CORNERS))
    monkeypatch.setattr(datasheet, "goals", lambda: [{"figure": "spread", "value": "a - b", "max": 2.5}])
    return tmp_path, CORNERS


@pytest.mark.parametrize("order", [[15.0, 17.0, 16.0], [17.0, 16.0, 15.0]])
def test_worst_of_each_corner_in_both_directions(fake, order):
    run, corners = fake
    write_run(run, order, corners)
    got_corners, body, beside, down = datasheet.build()
    assert got_corners == CORNERS
    assert body == [
        ["gain", ">= 14 dB", "15.00", "12.50", "13.75", "extracted core"],          # the least at each corner
        ["nf", "<= 6.5 dB", "4.25", "5.00", "4.75", "extracted core"],             # the greatest at each
        ["IIP3", ">= -10 dBm", "-8.00", "", "", "model"],                          # a corner with no figure
        ["goal spread (a - b), over every corner and sample", "<= 2.5 dB", "1.00 (met)", "", "", "extracted core"],
    ]
    assert beside == [                                       # model / extracted, at tt, ss_hot, ss
        ["voltage gain at 3 GHz (dB)", "-0.50 / -0.25", "-1.50 / -1.25", "-2.50 / -2.25"],
        ["worst S11, 1-5 GHz (dB)", "-10.50 / -10.25", "-11.50 / -11.25", "-12.50 / -12.25"],
        ["worst NF, 1-5 GHz (dB)", "-20.50 / -20.25", "-21.50 / -21.25", "-22.50 / -22.25"],
        ["NF at 3 GHz (dB)", "-30.50 / -30.25", "-31.50 / -31.25", "-32.50 / -32.25"],
    ]
    assert [r[1:] for r in down] == [["571.3", "512.2", "520.5"], ["1.143", "1.025", "1.041"],
                                     ["0.0149", "0.09", "0.02"]]
    assert down[0][0].startswith("VDD pin's whole current") and down[1][0] == "OUT's level (V)"


@pytest.mark.parametrize("bar, near", [(5.19, True), (5.21, False), (4.9, True)])
def test_gate_resistance_note_beside_an_nf_near_its_bar(fake, monkeypatch, bar, near):
    """The worst NF is 5.00 dB (ss_hot); within 0.2 dB of the bar, or beyond it, the row carries the R_g note."""
    run, corners = fake
    rows = [{"name": "nf", "figure": "noise.nf_max_db", "max": bar, "unit": "dB", "about": "nf"}]
    monkeypatch.setattr(datasheet, "rows_and_corners", lambda: (rows, CORNERS))
    write_run(run, [15.0, 17.0, 16.0], corners)
    body = datasheet.build()[1]
    assert (datasheet.RG_NOTE in body[0][0]) is near


@pytest.mark.parametrize("record, text, missing", [
    ("model/ss/command.log", "iip3_dbm = -7\n", "no gain_3g_model_db"),                         # the model bench's
    ("off/ss_hot/post.log", "idd_off_ua = 0.09\nout_off_v = 1.0\n", "no idd_pin_off_ua"),    # power-down's
])
def test_missing_printed_figure_fails(fake, record, text, missing):
    run, corners = fake
    write_run(run, [15.0], corners)
    (run / "spec" / record).write_text(text)
    with pytest.raises(datasheet.TableError, match=missing):
        datasheet.build()


def test_missing_values_fail(fake):
    with pytest.raises(datasheet.TableError, match="values.csv is missing"):
        datasheet.build()


def test_garbled_value_fails(fake):
    run, corners = fake
    write_run(run, [15.0], corners)
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ngain,tt sample 1,fifteen,dB,x\n")
    with pytest.raises(datasheet.TableError, match="without a number"):
        datasheet.build()


def test_netlists_sentence_follows_the_configuration(monkeypatch, tmp_path):
    """The table's words on the netlists come from signoff/lna.toml: a listed cell with a layout is extracted, one
    without is simulated from its schematic; a configuration with no cells fails."""
    (tmp_path / "signoff").mkdir()
    conf = tmp_path / "signoff" / "lna.toml"
    conf.write_text('[library]\ncells = ["a", "b", "c"]\n[[cell]]\nname = "a"\nlayout = "a.gds"\n'
                    '[[cell]]\nname = "c"\nlayout = "c.gds"\n')
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    assert datasheet.netlists() == "``a`` and ``c`` from their extraction, ``b`` from its schematic"
    conf.write_text('[library]\ncells = ["a", "b"]\n')
    assert datasheet.netlists() == "``a`` and ``b`` from their schematics"
    conf.write_text('[library]\ncells = []\n')
    with pytest.raises(datasheet.TableError):
        datasheet.netlists()
