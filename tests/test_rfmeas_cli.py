"""The command line on whole run folders: figures on good records, an error and no figure on bad ones."""
from pathlib import Path

import numpy as np
import pytest

from rfmeas.cli import plain
from test_rfmeas_esd_dc import sweep as esd_sweep, write_sweep as write_esd_sweep
from test_rfmeas_noise import tee_pad_inoise
from test_rfmeas_sparam import pi_pad, two_port
from test_rfmeas_startup import VREF, iref, ramp_record
from wrfiles import I1, I2, figures, run_cli, write_bias, write_table

F_AC = np.linspace(0.5e9, 6e9, 56)


def ac_run(run, f=F_AC, zin=100.0, av=10.0):
    vin = zin / (zin + 50) * np.ones(len(f), complex)
    write_table(run / "ac.dat", "frequency", f, vin=vin, iin=vin / zin, vout=av * vin)


def noise_run(run):
    e = tee_pad_inoise(3.0)
    write_table(run / "noise.dat", "frequency", F_AC, onoise=np.full(len(F_AC), 0.5 * e),
                inoise=np.full(len(F_AC), e))


def sp_run(run):
    f = np.linspace(0.1e9, 20e9, 100)
    s = two_port(pi_pad(20 * np.log10(2)), len(f))
    write_table(run / "sp.dat", "frequency", f, s11=s[:, 0, 0], s21=s[:, 1, 0], s12=s[:, 0, 1], s22=s[:, 1, 1])


def startup_run(run):
    t, vdd, (i1, i2) = ramp_record((100e-9, 200e-9), n=6001)
    write_table(run / "startup.dat", "time", t, vdd=vdd, i1=i1, i2=i2)
    write_table(run / "ref.dat", "v-sweep", VREF, i1=iref(VREF, I1), i2=iref(VREF, I2))


def power_run(run):
    t = np.linspace(0, 3e-6, 301)
    write_table(run / "power.dat", "time", t, vdd=np.full(t.shape, 1.2), idd=np.where(t < 2e-6, 9e-3, 5e-3))


def off_run(run):
    # OUT at 0.4 V, then from 350 ns at 1.1 V: the 2 kohm load draws 0.55 mA, the IP 0.6 uA on top of it
    t = np.linspace(0, 500e-9, 501)
    vout = np.where(t < 350e-9, 0.4, 1.1)
    write_table(run / "off.dat", "time", t, idd=np.where(t < 350e-9, 1e-3, 0.6e-6 + 0.55e-3), iload=vout / 2e3,
                vout=vout)


def enable_run(run, restart=1.0, off_ua=0.3):
    # EN rises at 2 us, falls at 4 us, rises at 6 us; the currents settle to the reference after each rise, but
    # the second restart reaches only `restart` of it; the IP's own current is off_ua after the fall.
    t = np.linspace(0, 8e-6, 8001)
    en = np.where((t > 2e-6) & (t < 4e-6) | (t > 6e-6), 1.2, 0.0)
    on = en > 0.6
    scale = np.where(t > 6e-6, restart, 1.0)
    i1, i2 = on * I1 * scale, on * I2 * scale
    iload = np.where(on, 0.4e-3, 0.55e-3)
    idd = i1 + i2 + np.where(on, 0.3e-3, off_ua * 1e-6) + iload * 0
    write_table(run / "enable.dat", "time", t, en=en, idd=idd + np.where(on, 0, iload), iload=iload, i1=i1, i2=i2)
    write_table(run / "ref.dat", "vdd", np.array([1.2]), i1=np.array([I1]), i2=np.array([I2]))


def tran_run(run, f0=3e9):
    t = np.linspace(0, 20 / f0, 1601)
    write_table(run / "tran.dat", "time", t, vin=0.01 * np.sin(2 * np.pi * f0 * t),
                vout=0.08 * np.sin(2 * np.pi * f0 * t + 2))


GOOD = {
    "ac": (ac_run, {"s11_max_db": 20 * np.log10(1 / 3), "gain_min_db": 20.0, "gain_3g_db": 20.0}),
    "noise": (noise_run, {"nf_max_db": 3.0, "nf_3g_db": 3.0}),
    "sp": (sp_run, {"k_min": 2.125, "mu_min": 4.0}),
    "startup": (startup_run, {"settle_us": 0.2 * np.log(50), "startup_branch_pct": 5.0}),
    "power": (power_run, {"pdc_mw": 6.0}),
    "off": (off_run, {"idd_off_ua": 0.6, "idd_pin_off_ua": 550.6, "out_off_v": 1.1}),
    "tran": (tran_run, {"gain_db": 20 * np.log10(8)}),
    "enable": (enable_run, {"en_ierr_pct": 0.0, "en_idd_off_ua": 0.3, "en_settle_us": 0.0}),
}


def good_run(run, bench, i1=I1, i2=I2):
    GOOD[bench][0](run)
    extra = {"isu": 1e-6, "iref": 20e-6} if bench == "startup" else {}
    write_bias(run, i1, i2, **extra)


@pytest.mark.parametrize("bench", sorted(GOOD))
def test_good_run_prints_every_figure(tmp_path, bench):
    good_run(tmp_path, bench)
    r = run_cli(tmp_path, bench)
    assert r.returncode == 0, r.stderr
    assert r.stderr == ""
    bias = {} if bench in ("off", "enable") else {"i1_ma": I1 * 1e3, "i2_ma": I2 * 1e3}
    expected = dict(GOOD[bench][1], **bias)
    got = figures(r.stdout)
    assert list(got) == list(expected)           # the print order is fixed, last the bias
    for name, value in expected.items():
        assert got[name] == pytest.approx(value, rel=1e-5, abs=1e-9), name


def test_tables_written_by_ngspice():
    # tests/cases/run_ac: ngspice 45's tables of a 100 ohm port with a voltage gain of 10 (ngspice_probe.cir)
    r = run_cli(Path(__file__).parent / "cases" / "run_ac", "ac")
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout) == pytest.approx({"s11_max_db": 20 * np.log10(1 / 3), "gain_min_db": 20.0,
                                               "gain_3g_db": 20.0, "i1_ma": 2.0, "i2_ma": 3.0}, abs=1e-5)


def test_run_folder_defaults_to_the_working_directory(tmp_path):
    good_run(tmp_path, "ac")
    r = run_cli(tmp_path, "ac", env_dir=False)
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout)["gain_min_db"] == pytest.approx(20.0, abs=1e-6)


def test_tone_can_be_given(tmp_path):
    good_run(tmp_path, "tran")
    tran_run(tmp_path, 2e9)
    r = run_cli(tmp_path, "tran", "--tone", "2e9")
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout)["gain_db"] == pytest.approx(20 * np.log10(8), abs=1e-4)


def spoil(text, how):
    lines = text.splitlines()
    if how == "fewer names":
        lines[0] = lines[0].rsplit(None, 1)[0]
    elif how == "text in a row":
        lines[5] = lines[5].replace("e+00", "e+OO", 1)
    elif how == "frequency falls":
        lines[5], lines[6] = lines[6], lines[5]
    elif how == "nan":
        fields = lines[7].split()
        fields[3] = "nan"
        lines[7] = " ".join(fields)
    return "\n".join(lines) + "\n"


BAD = {
    "missing ac.dat": (lambda run: (run / "ac.dat").unlink(), "ac.dat: missing"),
    "missing bias.dat": (lambda run: (run / "bias.dat").unlink(), "bias.dat: missing"),
    "empty ac.dat": (lambda run: (run / "ac.dat").write_text(""), "empty"),
    "fewer names than columns": (lambda run: (run / "ac.dat").write_text(spoil((run / "ac.dat").read_text(), "fewer names")),
                                 "under a header of"),
    "text in a row": (lambda run: (run / "ac.dat").write_text(spoil((run / "ac.dat").read_text(), "text in a row")),
                      "not a number"),
    "non-monotonic frequency": (lambda run: (run / "ac.dat").write_text(spoil((run / "ac.dat").read_text(), "frequency falls")),
                                "not strictly increasing"),
    "nan": (lambda run: (run / "ac.dat").write_text(spoil((run / "ac.dat").read_text(), "nan")), "non-finite"),
    "sweep stops short of 5 GHz": (lambda run: ac_run(run, np.linspace(0.5e9, 4.8e9, 44)), "does not cover"),
    "i1 at 40 %": (lambda run: write_bias(run, 0.4 * I1, I2), "dead bias: i1"),
    "i1 at 250 %": (lambda run: write_bias(run, 2.5 * I1, I2), "dead bias: i1"),
    "i2 at 40 %": (lambda run: write_bias(run, I1, 0.4 * I2), "dead bias: i2"),
    "i2 at 250 %": (lambda run: write_bias(run, I1, 2.5 * I2), "dead bias: i2"),
}


@pytest.mark.parametrize("case", list(BAD))
def test_bad_ac_run_fails_with_no_figure(tmp_path, case):
    good_run(tmp_path, "ac")
    BAD[case][0](tmp_path)
    r = run_cli(tmp_path, "ac")
    assert r.returncode == 1
    assert r.stdout == ""
    assert r.stderr.startswith("rfmeas: error: ") and BAD[case][1] in r.stderr, r.stderr


@pytest.mark.parametrize("bench", ["noise", "sp", "startup", "power", "tran"])
def test_dead_bias_fails_every_bench(tmp_path, bench):
    good_run(tmp_path, bench, i2=2.5 * I2)
    r = run_cli(tmp_path, bench)
    assert (r.returncode, r.stdout) == (1, "")
    assert "dead bias: i2" in r.stderr


def test_power_with_the_supply_current_negated_fails(tmp_path):
    # idd written as the current into the supply source (ngspice's own branch sign): -6 mW, no figure
    good_run(tmp_path, "power")
    t = np.linspace(0, 3e-6, 301)
    write_table(tmp_path / "power.dat", "time", t, vdd=np.full(t.shape, 1.2), idd=np.where(t < 2e-6, -9e-3, -5e-3))
    r = run_cli(tmp_path, "power")
    assert (r.returncode, r.stdout) == (1, "")
    assert r.stderr.startswith("rfmeas: error: power: mean vdd*idd = -0.006 W is not positive"), r.stderr


def test_a_figure_that_is_not_finite_fails_with_no_figure(tmp_path):
    # finite records whose unpowered pad current is 0 A at the sweep's bottom: the diode to VSS's share of it
    # there (dn_share_bot_off_pct) divides by zero; every other figure of the run is finite
    write_esd_sweep(tmp_path / "esd_dc_on.dat", esd_sweep(1.32, True))
    off = esd_sweep(0.0, False)
    off["ipad"][0] = 0.0
    write_esd_sweep(tmp_path / "esd_dc_off.dat", off)
    r = run_cli(tmp_path, "esd_dc")
    assert (r.returncode, r.stdout) == (1, "")
    assert "rfmeas: error: esd_dc: figure dn_share_bot_off_pct is not finite (-inf)" in r.stderr, r.stderr


def test_startup_without_the_branch_currents_fails(tmp_path):
    good_run(tmp_path, "startup")
    write_bias(tmp_path)                          # no isu, iref columns
    r = run_cli(tmp_path, "startup")
    assert (r.returncode, r.stdout) == (1, "")
    assert "no vector 'isu'" in r.stderr


def test_unknown_bench_and_missing_folder_fail(tmp_path):
    r = run_cli(tmp_path, "dc")
    assert (r.returncode, r.stdout) == (1, "") and "invalid choice" in r.stderr
    r = run_cli(tmp_path / "nowhere", "ac")
    assert (r.returncode, r.stdout) == (1, "") and "does not exist" in r.stderr
    good_run(tmp_path, "tran")
    r = run_cli(tmp_path, "tran", "--tone", "0")
    assert (r.returncode, r.stdout) == (1, "") and "positive frequency" in r.stderr


@pytest.mark.parametrize("value, text", [(2.0, "2.00000"), (-9.542425094, "-9.54243"), (1234.5678, "1234.57"),
                                         (0.000123456789, "0.000123457"), (0.0, "0.000000")])
def test_plain_numbers_with_six_significant_digits(value, text):
    assert plain(value) == text


def test_enable_restart_short_of_the_reference(tmp_path):
    # the second rise restarts to 97 % only: 3 % is its error, whichever stage
    enable_run(tmp_path, restart=0.97, off_ua=0.8)
    r = run_cli(tmp_path, "enable")
    assert r.returncode == 0, r.stderr
    # the 97 % restart never comes within 2 %: its whole high window, from the rise (6.0005 us) to the end
    assert figures(r.stdout) == pytest.approx({"en_ierr_pct": 3.0, "en_idd_off_ua": 0.8, "en_settle_us": 1.9995},
                                              abs=1e-6)


def test_enable_settle_time_of_an_exponential_restart(tmp_path):
    # after the second rise (6 us) the currents approach the reference as 1 - exp(-(t - 6 us) / 0.1 us): within
    # 2 % after 0.1 ln(50) us, to the record's 1 ns step
    enable_run(tmp_path)
    t = np.linspace(0, 8e-6, 8001)
    en = np.where((t > 2e-6) & (t < 4e-6) | (t > 6e-6), 1.2, 0.0)
    ramp = np.where(t > 6e-6, 1 - np.exp(-(t - 6e-6) / 0.1e-6), 1.0) * (en > 0.6)
    iload = np.where(en > 0.6, 0.4e-3, 0.55e-3)
    idd = (I1 + I2) * ramp + np.where(en > 0.6, 0.3e-3, 0.3e-6) + np.where(en > 0.6, 0, iload)
    write_table(tmp_path / "enable.dat", "time", t, en=en, idd=idd, iload=iload, i1=I1 * ramp, i2=I2 * ramp)
    r = run_cli(tmp_path, "enable")
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout)["en_settle_us"] == pytest.approx(0.1 * np.log(50), abs=0.0015)


def test_enable_that_never_restarts_is_measured_not_dead(tmp_path):
    # a bias stuck at zero after the second rise reads as a 100 % error (a failed row), not as a crash
    enable_run(tmp_path, restart=0.0)
    r = run_cli(tmp_path, "enable")
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout)["en_ierr_pct"] == pytest.approx(100.0, abs=1e-6)


@pytest.mark.parametrize("case, text", [("dead reference", "dead bias: i1"), ("one rise", "at least 2"),
                                        ("missing ref", "ref.dat: missing")])
def test_enable_bad_records_fail(tmp_path, case, text):
    enable_run(tmp_path)
    if case == "dead reference":
        write_table(tmp_path / "ref.dat", "vdd", np.array([1.2]), i1=np.array([0.3 * I1]), i2=np.array([I2]))
    elif case == "one rise":
        t = np.linspace(0, 8e-6, 8001)
        on = t > 2e-6
        write_table(tmp_path / "enable.dat", "time", t, en=1.2 * on, idd=on * 5e-3, iload=np.full(t.shape, 4e-4),
                    i1=on * I1, i2=on * I2)
    else:
        (tmp_path / "ref.dat").unlink()
    r = run_cli(tmp_path, "enable")
    assert (r.returncode, r.stdout) == (1, "")
    assert text in r.stderr, r.stderr
