"""The power-down current's grouping by path, its sum against the IP's own current, its spread over samples,
and the flags of table 8 (no simulator)."""
import pytest

from budget import netlist, off, report


def test_a_lettered_run_is_one_device():
    assert off.stem("XMN1a") == "XMN1" and off.stem("XM1Ra") == "XM1R"
    assert off.stem("XMPEN") == "XMPEN" and off.stem("XMP1") == "XMP1"


def test_the_ips_devices_as_drawn():
    devs = off.devices(netlist.Design(netlist.IP))
    names = {(c, n): insts for c, n, insts, _, _ in devs}
    assert len(names[("lna_bias", "XMN1")]) == 16 and len(names[("lna_cg", "XM1")]) == 8
    assert ("lna_cs", "XM3") in names and ("lna_mirror", "XMTS") in names
    assert {k for _, _, _, k, _ in devs} == {"nmos", "pmos"}


# (cell, device, instances, kind, nodes d g s b)
DEVS = [("lna_cg", "XMHD", ["XMHD"], "pmos", ["vd1", "enb", "vdd", "vdd"]),
        ("lna_cg", "XM1", ["XM1a"], "nmos", ["d1", "g1", "rfin", "vss"]),
        ("lna_cs", "XM3", ["XM3a"], "nmos", ["out", "ibc", "x", "vss"]),
        ("lna_cs", "XM2", ["XM2a"], "nmos", ["x", "g2", "vss", "vss"]),
        ("lna_bias", "XMP1", ["XMP1"], "pmos", ["nb", "pb", "vdd", "vdd"]),
        ("lna_mirror", "XMP2", ["XMP2"], "pmos", ["ib2", "pg", "vdd", "vdd"]),
        ("lna_mirror", "XMA1", ["XMA1"], "nmos", ["vdd", "pd", "tl", "vss"]),
        ("lna_bias", "XMNEN", ["XMNEN"], "nmos", ["nb", "enbl", "vss", "vss"]),
        ("lna_bias", "XMIP", ["XMIP"], "pmos", ["enbl", "en", "vdd", "vdd"])]
IDS = {("lna_cg", "XMHD"): 250e-9, ("lna_cg", "XM1"): 250e-9, ("lna_cs", "XM3"): 130e-9, ("lna_cs", "XM2"): -130e-9,
       ("lna_bias", "XMP1"): 115e-9, ("lna_mirror", "XMP2"): 58e-9, ("lna_mirror", "XMA1"): 9e-9,
       ("lna_bias", "XMNEN"): 115e-9, ("lna_bias", "XMIP"): 0.5e-9}


def test_paths_add_the_devices_at_vdd_and_list_the_ones_below():
    g = off.paths(DEVS, IDS)
    p = off.PATHS
    assert g[p[0]]["sum"] == pytest.approx(250e-9) and g[p[1]]["sum"] == pytest.approx(130e-9)
    assert g[p[2]]["sum"] == pytest.approx(115e-9) and g[p[3]]["sum"] == pytest.approx(58e-9)
    assert g[p[4]]["sum"] == pytest.approx(9.5e-9)                          # MA1 (drain on VDD) and MIP
    assert g[p[4]]["listed"] == [("lna_mirror", "XMA1", pytest.approx(9e-9))]
    assert g[p[4]]["small"] == [1, pytest.approx(0.5e-9)]                   # MIP under 1 nA
    below = [n for _, n, _ in g[off.SERIES]["listed"]]
    assert sorted(below) == ["XM1", "XM2", "XMNEN"]                         # |ids|, not added
    assert off.counted(g) == pytest.approx(250e-9 + 130e-9 + 115e-9 + 58e-9 + 9.5e-9)


def test_the_ips_own_current_leaves_out_the_load():
    assert off.ip_current(631.5e-6, 630.5e-6) == pytest.approx(1.0e-6)


def test_spread_of_known_samples():
    s = off.spread([1e-6, 2e-6, 3e-6])
    assert s["least"] == pytest.approx(1e-6) and s["greatest"] == pytest.approx(3e-6)
    assert s["sigma"] == pytest.approx(1e-6) and s["n"] == 3                  # n - 1 in the sigma
    for bad in ([1e-6], [1e-6, float("nan")]):
        with pytest.raises(ValueError):
            off.spread(bad)


def table(ip, greatest):
    g = off.paths(DEVS, IDS)
    c = {"process": "ff", "vdd": 1.32, "temp": 105.0, "res": "bcs", "name": "x"}
    return report.off_current({"condition": c, "bar": 1e-6, "row": "idd_off_hot", "groups": g,
                               "counted": off.counted(g), "ip": ip, "seeds": off.SEEDS,
                               "spread": {"least": 0.9e-6, "greatest": greatest, "sigma": 0.01e-6, "n": 10}})


@pytest.mark.parametrize("ip, greatest, n_flags", [(0.97e-6, 0.999e-6, 0), (0.97e-6, 1.0e-6, 1), (1.0e-6, 1.01e-6, 2)])
def test_off_table_flags_a_sample_that_reaches_the_bar(ip, greatest, n_flags):
    text = table(ip, greatest)
    assert len(report.flags(text)) == n_flags
    assert "lna_cg XM1" in text and "the rest, junctions and gates" in text
