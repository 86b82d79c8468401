"""Tests of layout/extract_ip.py's pure parts on made-up netlists: Magic's capacitors under lna_ip's names, what
lna_ip's own drawing adds to its two cells, and the flat netlist put together from lna_core's and lna_esd's
extractions (the tools themselves run in `make extract-ip`, not here)."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import extract_ip as ex  # noqa: E402

F = 1e-15

CORE = """* lna_core, extracted by Magic
.subckt lna_core rfin out pk en vdd vss
X0 d1 xcg_g1 rfin vss sg13_lv_nmos w=4u l=0.13u
+ pre_layout=0
X1 xbias_pbc vdd cap_cmim l=70u w=70u
Rfloat0 net_0_41 0 1e15
Cw0 rfin vss 4.0f
Cw1 d1 rfin 0.5f
.ends
"""
ESD = """* lna_esd, extracted
.subckt lna_esd rfin vdd vss
XDP vdd rfin vss diodevdd_2kv
XDN vdd rfin vss diodevss_2kv
Cw0 rfin vdd 14.5f
Cw1 rfin vss 52.8f
.ends lna_esd
"""


def test_magic_caps_names_inner_nets_under_the_instance_and_skips_devices():
    text = """.subckt lna_core en vss out pk vdd rfin
X0 a b c d sg13_lv_nmos w=1u l=0.13u
C0 RFIN vss 2.5f
C1 vss rfin 500a
C2 lna_cg_0/g1 rfin 1e-16
C3 a a 3f
.ends"""
    caps = ex.magic_caps(text, "lna_core_0/")
    assert caps == {("rfin", "vss"): pytest.approx(3.0 * F),
                    ("lna_core_0/lna_cg_0/g1", "rfin"): pytest.approx(0.1 * F)}


def test_added_is_the_cell_less_its_parts_between_ports_and_to_vss_from_inner_nets():
    ip = {("rfin", "vss"): 60.4 * F, ("rfin", "vdd"): 15.1 * F, ("en", "vss"): 39.4 * F,
          ("lna_core_0/x", "vdd"): 0.3 * F, ("lna_core_0/y", "vss"): 2.0 * F}
    core = {("rfin", "vss"): 5.0 * F, ("en", "vss"): 9.3 * F, ("lna_core_0/y", "vss"): 2.0 * F}
    esd = {("rfin", "vss"): 52.8 * F, ("rfin", "vdd"): 14.5 * F}
    ports, inner = ex.added(ip, [core, esd])
    assert ports[("rfin", "vss")] == pytest.approx(2.6 * F)
    assert ports[("rfin", "vdd")] == pytest.approx(0.6 * F)
    assert ports[("en", "vss")] == pytest.approx(30.1 * F)
    # a port to an inner net: the inner net is not a node of the netlist under Magic's name, so to VSS
    assert ports[("vdd", "vss")] == pytest.approx(0.3 * F)
    assert inner["lna_core_0/x"] == pytest.approx(0.3 * F)
    assert inner["lna_core_0/y"] == pytest.approx(0.0, abs=1e-20)


def test_names_exchanged_between_two_extractions_cancel():
    # Magic named a resistor's two ends r0 and r2 the other way round in lna_ip: each inner net's net change is small
    ip = {("lna_core_0/r0", "vss"): 0.9 * F, ("lna_core_0/r2", "vss"): 0.7 * F}
    core = {("lna_core_0/r0", "vss"): 0.7 * F, ("lna_core_0/r2", "vss"): 0.9 * F}
    ports, inner = ex.added(ip, [core])
    assert ports == {}
    assert inner["lna_core_0/r0"] == pytest.approx(0.2 * F)


def test_an_inner_net_loaded_by_the_new_wiring_fails():
    # the pad's link left unconnected: the core's RFIN is an inner net of lna_ip, carrying the link
    ip = {("lna_core_0/rfin", "vss"): 27.0 * F}
    with pytest.raises(ex.ExtractError, match="inner net"):
        ex.added(ip, [{}])


def test_a_net_of_lna_ip_own_that_is_no_port_fails():
    with pytest.raises(ex.ExtractError, match="neither a port"):
        ex.added({("a_100_200#", "vss"): 1.0 * F}, [{}])


def test_a_port_pair_that_loses_capacitance_fails():
    with pytest.raises(ex.ExtractError, match="less"):
        ex.added({("rfin", "vss"): 1.0 * F}, [{("rfin", "vss"): 2.0 * F}])


def test_merge_puts_the_core_the_esd_and_the_added_capacitors_under_lna_ip():
    text = ex.merge(CORE, ESD, {("rfin", "vss"): 2.6 * F, ("rfin", "vdd"): 0.6 * F})
    lines = text.splitlines()
    assert ".subckt lna_ip rfin out pk en vdd vss" in lines
    assert lines[-1] == ".ends lna_ip"
    assert "X0 d1 xcg_g1 rfin vss sg13_lv_nmos w=4u l=0.13u" in lines
    assert "+ pre_layout=0" in lines                    # continuation lines kept in place
    assert "Rfloat0 net_0_41 0 1e15" in lines
    assert "XDP vdd rfin vss diodevdd_2kv" in lines and "XDN vdd rfin vss diodevss_2kv" in lines
    assert "Cesdw0 rfin vdd 14.5f" in lines and "Cesdw1 rfin vss 52.8f" in lines
    assert "Cip0 rfin vdd 0.6f" in lines and "Cip1 rfin vss 2.6f" in lines
    assert sum(l.lower().startswith(".subckt") for l in lines) == 1


@pytest.mark.parametrize("core, esd, match", [
    (CORE.replace("rfin out pk en vdd vss", "rfin out pk vdd vss"), ESD, "ports"),      # a port lost
    (CORE.replace(".subckt lna_core", ".subckt lna_cor"), ESD, "no subcircuit"),
    (CORE, ESD.replace("Cw0 rfin vdd", "Cip0 rfin vdd").replace("Cw1", "Cip1"), None),   # renamed Cesd..: no clash
    (CORE.replace("Cw1 d1", "Cesdw0 d1"), ESD, "collide"),
])
def test_merge_checks_ports_subcircuits_and_names(core, esd, match):
    if match is None:
        ex.merge(core, esd, {})
        return
    with pytest.raises(ex.ExtractError, match=match):
        ex.merge(core, esd, {("rfin", "vss"): 1.0 * F})
