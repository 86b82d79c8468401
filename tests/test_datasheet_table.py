"""The datasheet's per-corner tables (plots/datasheet.py) from a run's records: the worst of each corner, in
both directions, and refusals of missing or garbled records."""
import json

import pytest

from plots import datasheet


def write_run(run, gain_values, corners):
    (run / "spec" / "model").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    for c in corners:
        for k, v in enumerate(gain_values):                  # gain (a lower limit) and nf (an upper one)
            lines.append(f"gain,{c} sample {k + 1},{v},dB,schematic")
            lines.append(f"nf,{c} sample {k + 1},{v / 4},dB,schematic")
    (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    (run / "report.json").write_text(json.dumps({"figures": {"spread": 1.0}}))
    for c in corners:
        (run / "spec" / "model" / c).mkdir()
        (run / "spec" / "model" / c / "command.log").write_text(
            "".join(f"{b} = 1.5\n" for _, a, bb in datasheet.BESIDE for b in (a, bb)))


@pytest.fixture
def fake(tmp_path, monkeypatch):
    corners = ["tt", "ss"]
    rows = [{"name": "gain", "min": 14, "unit": "dB", "about": "gain"},
            {"name": "nf", "max": 6.5, "unit": "dB", "about": "nf"}]
    monkeypatch.setattr(datasheet, "RUN", tmp_path)
    monkeypatch.setattr(datasheet, "rows_and_corners", lambda: (rows, corners))
    monkeypatch.setattr(datasheet, "goals", lambda: [{"figure": "spread", "value": "a - b", "max": 2.5}])
    return tmp_path, corners


@pytest.mark.parametrize("order", [[15.0, 17.0, 16.0], [17.0, 16.0, 15.0]])
def test_worst_of_each_corner_in_both_directions(fake, order):
    run, corners = fake
    write_run(run, order, corners)
    _, body, beside = datasheet.build()
    assert body[0][2:4] == ["15.00", "15.00"]                # gain: the least
    assert body[1][2:4] == ["4.25", "4.25"]                  # nf: the greatest
    assert body[2][2] == "1.00 (met)"
    assert beside[0][1] == "1.50 / 1.50"


def test_missing_values_fail(fake):
    with pytest.raises(datasheet.TableError, match="values.csv is missing"):
        datasheet.build()


def test_garbled_value_fails(fake):
    run, corners = fake
    write_run(run, [15.0], corners)
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ngain,tt sample 1,fifteen,dB,x\n")
    with pytest.raises(datasheet.TableError, match="without a number"):
        datasheet.build()


def test_missing_model_figure_fails(fake):
    run, corners = fake
    write_run(run, [15.0], corners)
    (run / "spec" / "model" / "ss" / "command.log").write_text("iip3_dbm = -7\n")
    with pytest.raises(datasheet.TableError, match="no gain_3g_model_db"):
        datasheet.build()
