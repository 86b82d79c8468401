"""The wrdata reader on tables written by ngspice 45 (tests/cases/ngspice_probe.cir) and on garbled ones."""
from pathlib import Path

import numpy as np
import pytest

from rfmeas import DataFileError, MeasurementError
from rfmeas.bias import read_bias
from rfmeas.wrdata import read, vector

CASES = Path(__file__).parent / "cases"
K_BOLTZMANN = 1.380649e-23


def test_ac_table_complex_columns():
    t = read(CASES / "probe_ac.dat")
    assert t.scale_name == "frequency"
    np.testing.assert_allclose(t.scale, [1e9, 2e9, 3e9, 4e9, 5e9])
    va = vector(t, "v(a)", cplx=True)
    np.testing.assert_allclose(va, 1 / (1 + 2j * np.pi * t.scale * 50 * 1e-12), rtol=1e-7)
    # the current into the + pin of vdd is minus what it drives into r2 and the RC branch
    np.testing.assert_allclose(vector(t, "i(vdd)", cplx=True), -(1 / 600 + (1 - va) / 50), rtol=1e-7)
    with pytest.raises(DataFileError, match="complex"):
        vector(t, "v(a)")


def test_dc_table_takes_the_swept_source_as_scale():
    t = read(CASES / "probe_dc.dat")
    assert t.scale_name == "v-sweep"
    np.testing.assert_allclose(vector(t, "i(vdd)"), -t.scale / 600, rtol=1e-7)


def test_noise_table():
    t = read(CASES / "probe_noise.dat")
    e = np.sqrt(4 * K_BOLTZMANN * 300.15 * 25)     # 50 || 50 ohm at 27 C
    np.testing.assert_allclose(vector(t, "onoise_spectrum"), e, rtol=1e-6)
    np.testing.assert_allclose(vector(t, "inoise_spectrum"), 2 * e, rtol=1e-6)


@pytest.mark.parametrize("name", ["probe_op.dat", "probe_tran_end.dat"])
def test_bias_from_op_and_from_tran_end(tmp_path, name):
    (tmp_path / "bias.dat").write_text((CASES / name).read_text())
    assert read_bias(tmp_path) == pytest.approx({"i1": 2e-3, "i2": 3e-3}, rel=1e-8)


def test_bias_that_varies_over_rows_fails(tmp_path):
    (tmp_path / "bias.dat").write_text(" time i1 i2\n 0 2e-3 3e-3\n 1e-9 2.1e-3 3e-3\n")
    with pytest.raises(DataFileError, match="one operating point"):
        read_bias(tmp_path)


GOOD = " frequency vin vin\n 1e9 1 0\n 2e9 1 0\n 3e9 1 0\n"
GARBLED = {
    "empty": ("", "empty"),
    "blank": ("\n  \n", "empty"),
    "header only": (" frequency vin vin\n", "0 data row"),
    "one row": (" frequency vin vin\n 1e9 1 0\n", "1 data row"),
    "header short of columns": (" frequency vin\n 1e9 1 0\n 2e9 1 0\n", "3 columns under a header of 2"),
    "row short": (" frequency vin vin\n 1e9 1 0\n 2e9 1\n", "2 columns under a header of 3"),
    "text in a row": (" frequency vin vin\n 1e9 1 0\n 2e9 1 oops\n", "not a number"),
    "nan": (" frequency vin vin\n 1e9 1 0\n 2e9 nan 0\n", "non-finite"),
    "inf": (" frequency vin vin\n 1e9 1 0\n 2e9 -inf 0\n", "non-finite"),
    "frequency repeats": (" frequency vin vin\n 1e9 1 0\n 1e9 1 0\n", "not strictly increasing"),
    "frequency falls": (" frequency vin vin\n 1e9 1 0\n 3e9 1 0\n 2e9 1 0\n", "not strictly increasing"),
    "time falls": (" time v\n 0 1\n 2e-9 1\n 1e-9 1\n", "not strictly increasing"),
    "name thrice": (" frequency v v v\n 1e9 1 0 0\n 2e9 1 0 0\n", "repeated 3 times"),
    "name apart": (" frequency v w v\n 1e9 1 0 0\n 2e9 1 0 0\n", "twice, apart"),
    "no vector": (" frequency\n 1e9\n 2e9\n", "no vector"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_table_fails(tmp_path, case):
    text, message = GARBLED[case]
    (tmp_path / "x.dat").write_text(text)
    with pytest.raises(DataFileError, match=message):
        read(tmp_path / "x.dat")


def test_good_table_and_missing_file(tmp_path):
    (tmp_path / "x.dat").write_text(GOOD)
    t = read(tmp_path / "x.dat")
    assert t.vecs["vin"].dtype == complex and len(t.scale) == 3
    with pytest.raises(DataFileError, match="missing"):
        read(tmp_path / "y.dat")
    with pytest.raises(DataFileError, match="no vector 'vout'"):
        vector(t, "vout", cplx=True)


def test_swept_supply_may_fall_but_errors_are_measurement_errors(tmp_path):
    (tmp_path / "x.dat").write_text(" v-sweep i1\n 1.2 1\n 1.1 1\n")
    assert read(tmp_path / "x.dat").scale_name == "v-sweep"
    assert issubclass(DataFileError, MeasurementError)
