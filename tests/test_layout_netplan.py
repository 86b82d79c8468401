"""Tests of layout/netplan.py: lna_decap's tiles split into undamped ones and damped ones with their resistor."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import netplan  # noqa: E402
import plan  # noqa: E402

TILE = {"w": "70u", "l": "70u"}
RES = {"w": "12u", "l": "0.5u"}


def small():
    return {"XC0a": (["vdd", "vss"], "cap_cmim", TILE), "XC0b": (["vdd", "vss"], "cap_cmim", TILE),
            "XCd2": (["vdd", "n2"], "cap_cmim", TILE), "XRd2": (["n2", "vss", "vss"], "rppd", RES),
            "XCd1": (["vdd", "n1"], "cap_cmim", TILE), "XRd1": (["n1", "vss", "vss"], "rppd", RES)}


def test_splits_a_small_decap():
    und, damped = netplan.decap_tiles(small())
    assert und == ["XC0a", "XC0b"]
    assert damped == [("XCd1", "XRd1", "n1"), ("XCd2", "XRd2", "n2")]


def test_the_project_decap():
    devs = plan.read_devices(os.path.join(ROOT, "ip", "lna_decap.spice"), "lna_decap")
    und, damped = netplan.decap_tiles(devs)
    assert len(und) == 3 and len(damped) == 4
    assert len({n for t, r, n in damped}) == 4


@pytest.mark.parametrize("change", [
    ("XCd1", (["n1", "vdd"], "cap_cmim", TILE)),            # plates swapped
    ("XRd1", (["n1", "vdd", "vss"], "rppd", RES)),          # resistor to vdd
    ("XRd1", (["n3", "vss", "vss"], "rppd", RES)),          # resistor on no tile's node
    ("XM1", (["a", "b", "c", "d"], "sg13_lv_nmos", {})),    # a device that is neither
])
def test_garbled_decap_fails(change):
    d = small()
    d[change[0]] = change[1]
    with pytest.raises(ValueError):
        netplan.decap_tiles(d)


def test_two_resistors_on_one_node_fail():
    d = small()
    d["XRd3"] = (["n1", "vss", "vss"], "rppd", RES)
    with pytest.raises(ValueError):
        netplan.decap_tiles(d)


def test_no_damped_tile_fails():
    d = {k: v for k, v in small().items() if k.startswith("XC0")}
    with pytest.raises(ValueError):
        netplan.decap_tiles(d)
