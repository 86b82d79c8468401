"""Tests of layout/plan.py: the schematic reader that sizes the drawing, the mirror's common-centroid order,
and the inter-block wire-load arithmetic."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import plan  # noqa: E402


def test_reads_the_cg_stage_sizes():
    d = plan.read_devices(os.path.join(ROOT, "ip", "lna_cg.spice"), "lna_cg")
    nets, model, p = d["XM1a"]
    assert model == "sg13_lv_nmos" and len(nets) == 4
    assert p["l"] == "0.13u" and int(p["ng"]) >= 1 and p["w"].endswith("u")
    assert d["XCB1"][1] == "cap_cmim" and len(d["XCB1"][0]) == 2
    assert d["XRD1"][1] == "rppd" and d["XRD1"][0][2] == "vss"


def test_missing_file_or_cell_fails(tmp_path):
    with pytest.raises(OSError):
        plan.read_devices(str(tmp_path / "none.spice"), "lna_cg")
    with pytest.raises(ValueError):
        plan.read_devices(os.path.join(ROOT, "ip", "lna_cg.spice"), "lna_nothing")


@pytest.mark.parametrize("line", ["XM1 d g s sg13_lv_nmos w=1u l=0.13u",      # a net missing
                                  "XM1 d g s b sg13_lv_nmos w=1u",              # no l
                                  "XM1 d g s b nmos_typo w=1u l=0.13u"])        # unknown model
def test_garbled_device_fails(tmp_path, line):
    f = tmp_path / "bad.spice"
    f.write_text(".subckt bad d g s b\n%s\n.ends bad\n" % line)
    with pytest.raises(ValueError):
        plan.read_devices(str(f), "bad")


def test_common_centroid_order():
    pairs = {"A": 8, "B": 8, "P": 2, "C": 1}
    seq = plan.cc_sequence(pairs)
    assert seq == seq[::-1]                                   # mirror-symmetric
    assert {k: seq.count(k) for k in pairs} == pairs
    mid = (len(seq) - 1) / 2
    for k in pairs:                                           # every member's centroid on the centre
        pos = [i for i, x in enumerate(seq) if x == k]
        assert sum(pos) / len(pos) == pytest.approx(mid)
    assert seq[len(seq) // 2] == "C" and seq[0] == "A"


def _centred(seq):
    mid = (len(seq) - 1) / 2
    for k in set(seq):
        pos = [i for i, x in enumerate(seq) if x == k]
        assert sum(pos) / len(pos) == pytest.approx(mid), k


def test_common_centroid_order_two_to_one():
    # the fifth build's mirror: MP1 16 fingers, MP2 32, MPD 4, MPC 2
    pairs = {"A": 8, "B": 16, "P": 2, "C": 1}
    seq = plan.cc_sequence(pairs)
    assert seq == seq[::-1]
    assert {k: seq.count(k) for k in pairs} == pairs
    _centred(seq)
    assert "".join(seq[:12]) == "ABBABBABBABB"               # A spread evenly among B, starting at the end
    assert seq[12] == "P" and seq[13] == "C"


@pytest.mark.parametrize("na,nb", [(4, 8), (8, 4)])
def test_interleave_spreads_the_fewer_either_way(na, nb):
    row = plan.interleave(na, nb)
    few = "A" if na < nb else "B"
    assert row.count("A") == na and row.count("B") == nb and row[0] == few
    pos = [i for i, x in enumerate(row) if x == few]
    assert [b - a for a, b in zip(pos, pos[1:])] == [3, 3, 3]  # evenly spaced, never two together
    assert plan.interleave(2, 2) == ["A", "B", "B", "A"]
    with pytest.raises(ValueError):
        plan.interleave(-1, 2)


def test_common_centroid_pair():
    seq = plan.cc_pair(4, 4)
    assert "".join(seq) == "IOOIIOOI"
    _centred(seq)
    seq = plan.cc_pair(2, 4)
    assert seq == seq[::-1] and seq.count("I") == 2 and seq.count("O") == 4
    _centred(seq)
    for na, nb in ((3, 4), (4, 3), (0, 4)):
        with pytest.raises(ValueError):
            plan.cc_pair(na, nb)


def test_common_centroid_refuses_odd_halves():
    with pytest.raises(ValueError):
        plan.cc_sequence({"A": 7, "B": 8, "P": 2, "C": 1})
    with pytest.raises(ValueError):
        plan.cc_sequence({"A": 8, "B": 8, "P": 3, "C": 1})


def test_wire_cap_known_answer():
    # Metal5, 2 um: 7.136 aF/um^2 * 2 um + 2 * 27.527 aF/um = 69.33 aF/um
    assert plan.cap_per_um("M5", 2.0) == pytest.approx(0.06933, abs=2e-5)
    # Metal3, 0.4 um: 11.994 * 0.4 + 2 * 31.352 = 67.50 aF/um; wider is more
    assert plan.cap_per_um("M3", 0.4) == pytest.approx(0.06750, abs=2e-5)
    assert plan.cap_per_um("M3", 0.8) > plan.cap_per_um("M3", 0.4)
    with pytest.raises(KeyError):
        plan.cap_per_um("M9", 1.0)
    with pytest.raises(ValueError):
        plan.cap_per_um("M3", 0)


def test_route_lengths():
    assert plan.l_length((0, 0), (3, -4)) == pytest.approx(7)
    assert plan.l_length((3, -4), (0, 0)) == pytest.approx(7)
    assert plan.trunk_length([(0, 0), (10, 0), (0, 5)]) == pytest.approx(15)
    with pytest.raises(ValueError):
        plan.trunk_length([(0, 0)])


def _dev(w="4u", ng="1", model="sg13_lv_nmos"):
    return (["d", "g", "s", "b"], model, {"w": w, "l": "0.13u", "ng": ng})


def test_units_of_a_matched_device():
    devs = {"XM1b": _dev(), "XM1a": _dev(), "XM1Ra": _dev(), "XM1Rb": _dev(), "XM10": _dev(), "XMEN": _dev()}
    assert plan.units(devs, "XM1") == ["XM1a", "XM1b"]          # in order; not XM1Ra, XM10 or XMEN
    assert plan.units(devs, "XM1R") == ["XM1Ra", "XM1Rb"]


def test_units_missing_or_unequal_fail():
    with pytest.raises(ValueError):
        plan.units({"XM1": _dev()}, "XM1")                      # one instance, no units
    for a, b in ((_dev(), _dev(ng="2")), (_dev(ng="2"), _dev())):  # either order
        with pytest.raises(ValueError):
            plan.units({"XM2a": a, "XM2b": b}, "XM2")
    with pytest.raises(ValueError):
        plan.units({"XM2a": _dev(), "XM2b": _dev(model="sg13_lv_pmos")}, "XM2")


def test_units_of_the_drawn_cells():
    cg = plan.read_devices(os.path.join(ROOT, "ip", "lna_cg.spice"), "lna_cg")
    cs = plan.read_devices(os.path.join(ROOT, "ip", "lna_cs.spice"), "lna_cs")
    assert len(plan.units(cg, "XM1")) == 8 and len(plan.units(cg, "XM1R")) == 8
    assert len(plan.units(cs, "XM2")) == 6 and len(plan.units(cs, "XM3")) == 6
    assert len(plan.units(cs, "XM2R")) == 12 and len(plan.units(cs, "XM3R")) == 12


def test_reads_the_esd_devices_without_sizes():
    d = plan.read_devices(os.path.join(ROOT, "ip", "lna_esd.spice"), "lna_esd")
    assert d["XDP"][:2] == (["vdd", "rfin", "vss"], "diodevdd_2kv")
    assert d["XDN"][:2] == (["vdd", "rfin", "vss"], "diodevss_2kv")


def test_an_esd_device_with_a_terminal_missing_fails(tmp_path):
    p = tmp_path / "x.spice"
    p.write_text(".subckt lna_esd rfin vdd vss\nXDP vdd rfin diodevdd_2kv\n.ends\n")
    with pytest.raises(ValueError):
        plan.read_devices(str(p), "lna_esd")


def test_the_bias_core_row_is_common_centroid():
    # layout/draw_bias.py: MN1's 16 units (A) and MN2's 16 instances (B) in one row, plan.cc_pair
    d = plan.read_devices(os.path.join(ROOT, "ip", "lna_bias.spice"), "lna_bias")
    a, b = plan.units(d, "XMN1"), plan.units(d, "XMN2")
    assert len(a) == len(b) == 16
    seq = plan.cc_pair(len(a), len(b), "A", "B")
    assert seq == seq[::-1] and seq.count("A") == 16 and seq.count("B") == 16
    _centred(seq)
    assert "AAA" not in "".join(seq) and "BBB" not in "".join(seq)   # never more than two alike together


def test_the_bias_pmos_rows_are_common_centroid():
    # layout/draw_bias.py: MP1, MP2, MP3 as finger pairs, half of each in each of two rows, plan.cc_sequence with
    # no C; MP3's pairs in the middle
    d = plan.read_devices(os.path.join(ROOT, "ip", "lna_bias.spice"), "lna_bias")
    pairs = {k: int(d[inst][2]["ng"]) // 4 for k, inst in (("A", "XMP1"), ("B", "XMP2"), ("P", "XMP3"))}
    assert pairs == {"A": 16, "B": 4, "P": 2}
    seq = plan.cc_sequence(dict(pairs, C=0))
    assert seq == seq[::-1] and len(seq) == 22
    assert {k: seq.count(k) for k in pairs} == pairs
    _centred(seq)
    assert seq[10:12] == ["P", "P"] and seq[0] == "B"
