"""The large-tone figures: MOS devices and their nodes from a netlist, the largest terminal voltage of a set of
known node waveforms, mean currents over whole periods, and the refusal of an unsettled, short or incomplete
record."""
from pathlib import Path

import numpy as np
import pytest

from rfmeas import MeasurementError, SweepError
from rfmeas.esd_tone import (Mos, NetlistError, NotSettledError, enumerate_mos, mean, node_names, read_record,
                             settled_figures, stress, subckts, worst)
from wrfiles import write_table

CASES = Path(__file__).parent / "cases"
F = 3e9
W = 2 * np.pi * F


def test_devices_and_nodes_from_a_nested_netlist():
    devs = enumerate_mos([CASES / "esd_tone_cells.spice", CASES / "esd_tone_top.spice"], "top",
                         ("rfin", "out", "vdd", "0"))
    got = {d.name: d.nodes for d in devs}
    assert got == {
        "xdut.xa.xmn": ("xdut.n1", "rfin", "0", "0"),
        "xdut.xa.xmp": ("xdut.n1", "rfin", "vdd", "vdd"),          # its line continues with '+'
        "xdut.xa.xmc": ("xdut.xa.mid", "xdut.n1", "0", "0"),
        "xdut.xb.xinner.xmn": ("xdut.xb.nb", "xdut.n1", "0", "0"),
        "xdut.xb.xinner.xmp": ("xdut.xb.nb", "xdut.n1", "vdd", "vdd"),
        "xdut.xb.xinner.xmc": ("xdut.xb.xinner.mid", "xdut.xb.nb", "0", "0"),
        "xdut.xb.xm1": ("xdut.xb.nb", "xdut.n1", "0", "0"),
    }
    assert node_names(devs) == ["rfin", "vdd", "xdut.n1", "xdut.xa.mid", "xdut.xb.nb", "xdut.xb.xinner.mid"]


def test_netlist_defects_are_refused(tmp_path):
    with pytest.raises(NetlistError, match="no .subckt"):
        enumerate_mos([CASES / "esd_tone_cells.spice"], "top", ("a", "b", "c", "0"))
    with pytest.raises(NetlistError, match="ports"):
        enumerate_mos([CASES / "esd_tone_cells.spice", CASES / "esd_tone_top.spice"], "top", ("a", "b", "0"))
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt c a b\nXM1 a b 0 sg13_lv_nmos w=1u l=1u\n.ends\n")
    with pytest.raises(NetlistError, match="3 terminals"):
        enumerate_mos([bad], "c", ("a", "b"))
    bad.write_text(".subckt c a b\nXR a b rppd w=1u l=1u\n.ends\n")
    with pytest.raises(NetlistError, match="no MOS"):
        enumerate_mos([bad], "c", ("a", "b"))
    with pytest.raises(NetlistError, match="no .ends"):
        subckts(".subckt c a b\nR1 a b 1\n")


# Two devices on sines with a known answer. Device A: gate at 0.6 V DC, source swinging 0.9 V about 0, drain at
# 0.3 V with 0.5 V in phase: |Vgs| peaks at 1.5 V, |Vds| at 0.3 + 0.4 = 0.7 V, |Vgd| at 0.8 V, |Vgb| at 0.6 V.
# Device B: gate swinging 0.8 V about 0.2 V against a drain at 1.2 V DC: |Vgd| peaks at 1.8 V, the largest of all.
def waves(t, b_amp=0.8):
    return {"ga": 0.6 + 0 * t, "sa": 0.9 * np.sin(W * t), "da": 0.3 + 0.5 * np.sin(W * t),
            "gb": 0.2 + b_amp * np.sin(W * t), "db": 1.2 + 0 * t}


DEV_A = Mos("a", "sg13_lv_nmos", ("da", "ga", "sa", "0"))
DEV_B = Mos("b", "sg13_lv_pmos", ("db", "gb", "0", "ga"))        # bulk on a 0.6 V node: |Vgb| 1.2 V


def test_largest_terminal_voltage_of_known_waves():
    t = np.linspace(0, 10 / F, 4001)         # 400 points a period: the sampled peaks within 3e-5 of the true
    s = stress([DEV_A, DEV_B], waves(t))
    assert s["a"]["vgs"] == pytest.approx(1.5, abs=1e-3)
    assert s["a"]["vds"] == pytest.approx(0.7, abs=1e-3)
    assert s["a"]["vgd"] == pytest.approx(0.8, abs=1e-3)
    assert s["a"]["vgb"] == pytest.approx(0.6, abs=1e-3)
    assert s["b"]["vgd"] == pytest.approx(1.8, abs=1e-3)
    assert s["b"]["vgs"] == pytest.approx(1.0, abs=1e-3)
    assert worst(s) == (pytest.approx(1.8, abs=1e-3), "b", "vgd")


@pytest.mark.parametrize("order", [(DEV_A, DEV_B), (DEV_B, DEV_A)])
@pytest.mark.parametrize("b_amp,want", [(0.8, ("b", "vgd", 1.8)), (0.2, ("a", "vgs", 1.5))])
def test_worst_device_either_way_round(order, b_amp, want):
    t = np.linspace(0, 10 / F, 4001)
    v, dev, pair = worst(stress(list(order), waves(t, b_amp)))
    assert (dev, pair) == want[:2] and v == pytest.approx(want[2], abs=1e-3)


def test_missing_node_is_refused():
    t = np.linspace(0, 1 / F, 100)
    w = waves(t)
    del w["gb"]
    with pytest.raises(SweepError, match="gb"):
        stress([DEV_A, DEV_B], w)


def test_mean_over_whole_periods_on_an_uneven_grid():
    t = np.sort(np.concatenate((np.linspace(0, 20 / F, 3001), np.random.default_rng(1).uniform(0, 20 / F, 500))))
    y = 1e-3 + 20e-3 * np.sin(W * t + 0.3)
    assert mean(t, y, 5 / F, 15 / F) == pytest.approx(1e-3, abs=2e-6)


# Device C, far under the worst (1.8 V): its gate creeps up from 0.3 V by far_drift over the whole record.
DEV_C = Mos("c", "sg13_lv_nmos", ("0", "gc", "0", "0"))
NODES = ["da", "ga", "sa", "gb", "db", "gc"]


def record(tmp_path, drift=0.0, amp_drift=0.0, far_drift=0.0, periods=70, n_per=100):
    t = np.linspace(0, periods / F, periods * n_per + 1)
    w = waves(t)
    w["gb"] = 0.2 + (0.8 + amp_drift * t * F / periods) * np.sin(W * t)
    w["gc"] = 0.3 + far_drift * t * F / periods
    iin = 5e-3 * np.sin(W * t)
    idn = np.clip(2e-3 * np.sin(W * t), 0, None) * (1 + drift * t * F / periods)
    write_table(tmp_path / "i.dat", "time", t, iin=iin, idn=idn)
    write_table(tmp_path / "v.dat", "time", t, **{f"v({n})": v for n, v in w.items()})
    return [tmp_path / "i.dat", tmp_path / "v.dat"]


@pytest.mark.parametrize("far_drift", [0.0, 0.07])     # 30 mV a window: a far node's creep is let pass
def test_settled_record_gives_the_last_window(tmp_path, far_drift):
    files = record(tmp_path, far_drift=far_drift)
    t, volts, amps = read_record(files, NODES, ("iin", "idn"), F, 30)
    per_dev, means = settled_figures(t, volts, amps, [DEV_A, DEV_B, DEV_C], F, 30)
    assert worst(per_dev)[0] == pytest.approx(1.8, abs=1e-3)
    assert means["iin"] == pytest.approx(0, abs=1e-7)
    assert means["idn"] == pytest.approx(2e-3 / np.pi, rel=1e-3)   # a half-wave rectified sine's mean


def test_figures_are_the_last_windows_not_an_earlier_one(tmp_path):
    # 70 periods, windows of 30: only the last window (periods 40 to 70) steps, each within the settled bounds:
    # B's gate swing +3 mV (|Vgd| 1.803 V, near the worst: 5 mV allowed), C's gate +40 mV (far under: 50 mV),
    # idn +1.5 % (2 % allowed), and iin +1 uA of DC (2 uA allowed). Each steps where its sine crosses zero.
    files = record(tmp_path)
    t, volts, amps = read_record(files, NODES, ("iin", "idn"), F, 30)
    last = t > 40 / F
    volts["gb"] = 0.2 + np.where(last, 0.803, 0.8) * np.sin(W * t)
    volts["gc"] = np.where(last, 0.34, 0.30) + 0 * t
    amps["idn"] = np.clip(2e-3 * np.sin(W * t), 0, None) * np.where(last, 1.015, 1.0)
    amps["iin"] = 5e-3 * np.sin(W * t) + np.where(last, 1e-6, 0.0)
    per_dev, means = settled_figures(t, volts, amps, [DEV_A, DEV_B, DEV_C], F, 30)
    assert worst(per_dev) == (pytest.approx(1.803, abs=1e-4), "b", "vgd")
    assert per_dev["c"]["vgs"] == pytest.approx(0.34, abs=1e-9)
    assert per_dev["a"]["vgs"] == pytest.approx(1.5, abs=1e-4)
    assert means["idn"] == pytest.approx(1.015 * 2e-3 / np.pi, rel=1e-3)   # trapezoids, 100 a period: 3e-4
    assert means["iin"] == pytest.approx(1e-6, abs=1e-9)


@pytest.mark.parametrize("kw,msg", [(dict(drift=0.2), "mean idn"), (dict(amp_drift=0.1), "b vgs"),
                                    (dict(far_drift=0.14), "c vgs")])
def test_unsettled_record_is_refused(tmp_path, kw, msg):
    files = record(tmp_path, **kw)
    t, volts, amps = read_record(files, NODES, ("iin", "idn"), F, 30)
    with pytest.raises(NotSettledError, match=f"not settled: {msg}"):    # a SweepError, which the bench reruns
        settled_figures(t, volts, amps, [DEV_A, DEV_B, DEV_C], F, 30)


def test_too_few_points_is_no_settling_failure(tmp_path):
    # a record too coarse to read is refused as such, not run again for longer
    files = record(tmp_path, n_per=3)
    t, volts, amps = read_record(files, NODES, ("iin", "idn"), F, 30)
    with pytest.raises(SweepError) as e:
        settled_figures(t, volts, amps, [DEV_A, DEV_B, DEV_C], F, 30)
    assert not isinstance(e.value, NotSettledError)


def test_short_or_incomplete_record_is_refused(tmp_path):
    files = record(tmp_path, periods=50)
    with pytest.raises(SweepError, match="shorter"):
        read_record(files, NODES, ("iin", "idn"), F, 30)
    files = record(tmp_path)
    with pytest.raises(SweepError, match="v\\(xx\\)"):
        read_record(files, ["da", "xx"], ("iin",), F, 30)
    with pytest.raises(SweepError, match="idd"):
        read_record(files, ["da"], ("iin", "idd"), F, 30)
    files = record(tmp_path, n_per=3)
    t, volts, amps = read_record(files, NODES, ("iin", "idn"), F, 30)
    with pytest.raises(SweepError, match="4 points a period"):
        settled_figures(t, volts, amps, [DEV_A, DEV_B, DEV_C], F, 30)


def test_garbled_table_is_refused(tmp_path):
    files = record(tmp_path)
    lines = files[1].read_text().splitlines()
    lines[10] = lines[10] + " 1.0"
    files[1].write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="columns"):
        read_record(files, ["da"], ("iin",), F, 30)
