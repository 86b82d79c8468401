"""The budget reads a device drawn as several parallel instances (XM1a..XM1f) as one group: total width and
fingers at one length, in-circuit probes summed; a missing group or a group of unequal lengths fails."""
import shutil

import pytest

from budget import netlist, spice
from budget.errors import NetlistError

CELL = """* a test cell
.subckt t d g s b
XM1a d g s b sg13_lv_nmos w=16u l=0.13u ng=4
XM1b d g s b sg13_lv_nmos w=16u l=0.13u ng=4
XM1c d g s b sg13_lv_nmos w=16u l=0.13u ng=4
XM1Ra g g s b sg13_lv_nmos w=4u l=0.13u ng=1
XM1Rb g g s b sg13_lv_nmos w=4u l=0.13u ng=1
XM9 d g s b sg13_lv_nmos w=2u l=0.5u
.ends t
"""


def body(text=CELL):
    return netlist.subckt(text, "t")


def test_split_group_is_one_device_of_the_total_width():
    g = netlist.group(body(), "XM1")
    assert g.names() == ["XM1a", "XM1b", "XM1c"]                  # not the replica XM1Ra, XM1Rb
    assert g.total("w") == pytest.approx(48e-6)
    e = g.equivalent()
    assert netlist.si(e.params["w"]) == pytest.approx(48e-6) and netlist.si(e.params["ng"]) == 12
    assert e.params["l"] == "0.13u"
    assert g.spice("Xe", ["1", "2", "3", "4"]).split()[:5] == ["Xe", "1", "2", "3", "4"]
    r = netlist.group(body(), "XM1R")
    assert r.names() == ["XM1Ra", "XM1Rb"]
    assert netlist.ratio(g, r) == pytest.approx(6.0)               # 48 um against 8 um
    assert netlist.ratio(r, g) == pytest.approx(1 / 6.0)


def test_a_bare_instance_is_a_group_of_one():
    g = netlist.group(body(), "XM9")
    assert g.names() == ["XM9"] and g.total("w") == pytest.approx(2e-6)
    assert netlist.si(g.equivalent().params["ng"]) == 1


def test_missing_group_fails():
    with pytest.raises(NetlistError, match="no instance XM2"):
        netlist.group(body(), "XM2")


@pytest.mark.parametrize("which", ["XM1a", "XM1c"])
def test_unequal_length_fails_in_either_member(which):
    text = CELL.replace(f"{which} d g s b sg13_lv_nmos w=16u l=0.13u", f"{which} d g s b sg13_lv_nmos w=16u l=0.16u")
    with pytest.raises(NetlistError, match="unequal lengths"):
        netlist.group(body(text), "XM1")


def test_a_member_off_the_group_nodes_fails():
    with pytest.raises(NetlistError, match="not in parallel"):
        netlist.group(body(CELL.replace("XM1b d g s b", "XM1b d g x b")), "XM1")


def test_a_gap_in_the_letters_fails():
    with pytest.raises(NetlistError, match="not a run from a"):
        netlist.group(body(CELL.replace("XM1b ", "XM1e ")), "XM1")


def test_bare_and_lettered_together_fail():
    with pytest.raises(NetlistError, match="both"):
        netlist.group(body(CELL.replace("XM9 ", "XM1 ")), "XM1")


def test_probes_of_a_group_sum_currents_and_keep_voltages():
    lets = spice.probes("m1", ["a", "b"], ("ids", "gm", "vdss"))
    assert lets[0] == "let m1_ids = @a[ids] + @b[ids]"
    assert lets[1] == "let m1_gm = @a[gm] + @b[gm]"
    assert lets[2] == "let m1_vdss = @a[vdss]"
    assert spice.probes("m1", "a", ("ids",)) == ["let m1_ids = @a[ids]"]
    with pytest.raises(NetlistError):
        spice.probes("m1", [], ("ids",))


def test_the_sixth_build_groups():
    """This build's netlist: N1 = M1 : M1R = 4, N2 = M2 : M2R = 2.5, K = MN2 : MN1 widths = 4, M = MP1 : MP2 = 4;
    MN1 in 16 instances, M1R in eight, M2R and M3R in 12."""
    d = netlist.Design(netlist.IP)
    assert len(d.group("lna_cg", "XM1").members) == 8
    assert len(d.group("lna_bias", "XMN1").members) == 16 and len(d.group("lna_bias", "XMN2").members) == 16
    s = netlist.sizes(d)
    assert s["N1"] == pytest.approx(4) and s["N2"] == pytest.approx(2.5)
    assert s["K"] == pytest.approx(4) and s["M"] == pytest.approx(4)
    assert s["instances"]["M1R"] == 8 and s["instances"]["M2R"] == 12 and s["instances"]["M3R"] == 12
    assert "lna_decap" in netlist.CELLS


def test_draws_per_finger_in_a_drawn_cell_per_instance_in_a_schematic_one():
    g = netlist.group(body(), "XM1")                               # three instances of four fingers
    assert netlist.draws(g, "t", drawn=["t"]) == 12
    assert netlist.draws(g, "t", drawn=["other"]) == 3
    assert netlist.drawn_cells() == ["lna_cg", "lna_cs", "lna_mirror", "lna_decap", "lna_esd"]   # lna_bias: pending


def test_the_off_rows_condition():
    c, bar = netlist.off_condition(netlist.corners())
    assert (c["process"], c["vdd"], c["temp"], c["res"]) == ("ff", 1.32, 105.0, "bcs")
    assert bar == pytest.approx(1e-6)
    with pytest.raises(NetlistError, match="no \\[\\[spec\\]\\] nokit_row"):
        netlist.off_condition(netlist.corners(), row="nokit_row")


def test_unequal_length_in_the_netlist_fails_the_sizes(tmp_path):
    ip = tmp_path / "ip"
    shutil.copytree(netlist.IP, ip)
    p = ip / "lna_cs.spice"
    text = p.read_text()
    old = "XM2c  x   g2  vss vss sg13_lv_nmos w=20u l=0.13u"
    assert old in text
    p.write_text(text.replace(old, old.replace("l=0.13u", "l=0.15u")))
    with pytest.raises(NetlistError, match="XM2c"):
        netlist.sizes(netlist.Design(ip))


def test_missing_decap_netlist_fails(tmp_path):
    ip = tmp_path / "ip"
    shutil.copytree(netlist.IP, ip)
    (ip / "lna_decap.spice").unlink()
    with pytest.raises(NetlistError, match="lna_decap"):
        netlist.Design(ip)
