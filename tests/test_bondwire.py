"""The bond-wire record's reading of its runs (plots.bondwire): a known input network, and bad run folders."""
import numpy as np
import pytest

from plots import bondwire, runs
from rfmeas import DataFileError, SweepError
from wrfiles import write_table

F = np.linspace(0.5e9, 6e9, 111)
K_T0_RS = 4 * 1.380649e-23 * 290 * 50


def write_run(root, lbond, zin=75.0, av=8.0, nf_db=4.0, f_noise=F):
    """ac.dat and noise.dat in signoff's run folders: a resistive input of zin behind the 50 ohm source."""
    group, a, n, at = (("pad", "ac", "noise", "") if lbond is None else
                       ("bond", "ac_bond", "noise_bond", f"lbond={lbond:g}"))
    fa = runs.run_folder(root / bondwire.OUT / group, a, "tt", at)
    fn = runs.run_folder(root / bondwire.OUT / group, n, "tt", at)
    fa.mkdir(parents=True)
    fn.mkdir(parents=True)
    vin = zin / (zin + 50) * np.ones_like(F) + 0j
    write_table(fa / "ac.dat", "frequency", F, vin=vin, iin=vin / zin, vout=av * vin)
    inoise = np.sqrt((10 ** (nf_db / 10) - 1) * K_T0_RS) * np.ones_like(f_noise)
    write_table(fn / "noise.dat", "frequency", f_noise, onoise=inoise, inoise=inoise)


def test_known_input_gives_s11_gain_and_nf(tmp_path):
    write_run(tmp_path, 1e-9, zin=75.0, av=8.0, nf_db=4.0)
    f, s11, gain, nf, figs = bondwire.curves(tmp_path, "tt", 1e-9)
    assert figs["s11_max_db"] == pytest.approx(20 * np.log10(25 / 125), abs=1e-6)      # -13.98 dB
    assert figs["gain_min_db"] == pytest.approx(20 * np.log10(8.0), abs=1e-6)
    assert figs["nf_max_db"] == pytest.approx(4.0, abs=1e-6)
    assert len(f) == len(s11) == len(nf) == 111


def test_pad_run_is_read_from_the_plain_benches(tmp_path):
    write_run(tmp_path, None, zin=40.0)
    assert bondwire.curves(tmp_path, "tt", None)[4]["s11_max_db"] == pytest.approx(20 * np.log10(10 / 90))
    with pytest.raises(DataFileError, match="missing"):
        bondwire.curves(tmp_path, "tt", 1e-9)


def test_missing_or_mismatched_noise_fails(tmp_path):
    write_run(tmp_path, 5e-10, f_noise=np.linspace(0.5e9, 6e9, 56))
    with pytest.raises(SweepError, match="sweeps differ"):
        bondwire.curves(tmp_path, "tt", 5e-10)
    (runs.run_folder(tmp_path / bondwire.OUT / "bond", "noise_bond", "tt", "lbond=5e-10") / "noise.dat").unlink()
    with pytest.raises(DataFileError, match="missing"):
        bondwire.curves(tmp_path, "tt", 5e-10)


def test_calls_sweep_the_three_wires_at_the_five_corners():
    (_, bond), (_, pad) = bondwire.calls()
    assert bond[bond.index("--at") + 1] == "lbond=5e-10,1e-09,1.5e-09"
    assert bond[bond.index("--corner") + 1] == pad[pad.index("--corner") + 1] == "tt,ss_hot,ss_hot_bcs,ss_cold,ff_cold"
    assert "--at" not in pad and bond[3:5] == ["ac_bond", "noise_bond"] and pad[3:5] == ["ac", "noise"]
