"""Tests of layout/extract_esd.py's pure parts: the KLayout deck's ESD devices, Magic's capacitors and the netlist
put together from them (the tools themselves run in `make extract-esd`, not here)."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import extract_esd as ex  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def read(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def test_the_recorded_extractions_give_the_schematic_devices_and_magic_caps():
    text = ex.merge(ex.parse_klayout(read("esd_klayout.cir")), ex.parse_magic(read("esd_magic.spice")))
    lines = text.splitlines()
    assert ".subckt lna_esd rfin vdd vss" in lines
    # the kit's subcircuits take VDD PAD VSS: both devices on vdd rfin vss, as in ip/lna_esd.spice
    assert "XDP vdd rfin vss diodevdd_2kv" in lines
    assert "XDN vdd rfin vss diodevss_2kv" in lines
    caps = {tuple(l.split()[1:3]): float(l.split()[3].rstrip("f")) for l in lines if l.startswith("Cw")}
    assert caps == {("rfin", "vdd"): pytest.approx(14.49165), ("rfin", "vss"): pytest.approx(52.80639),
                    ("vdd", "vss"): pytest.approx(52.41277)}


def test_terminal_order_of_each_device_class():
    # C B E: diodevdd's C is VSS and B VDD, diodevss's the other way round
    devs = ex.parse_klayout("D$1 vss vdd rfin diodevdd_2kv m=1\nD$2 vdd vss rfin diodevss_2kv m=1\n")
    assert devs == [("diodevdd_2kv", ["vss", "vdd", "rfin"]), ("diodevss_2kv", ["vdd", "vss", "rfin"])]
    caps = {("rfin", "vss"): 1e-15}
    assert "XDP vdd rfin vss diodevdd_2kv" in ex.merge(devs, caps)


@pytest.mark.parametrize("cir", [
    "D$1 vdd vss rfin diodevdd_2kv m=1\nD$2 vdd vss rfin diodevss_2kv m=1\n",   # diodevdd's rails swapped
    "D$1 vss vdd rfin diodevdd_2kv m=1\nD$2 vss vdd rfin diodevss_2kv m=1\n",   # diodevss's rails swapped
    "D$1 vss rfin vdd diodevdd_2kv m=1\nD$2 vdd vss rfin diodevss_2kv m=1\n",   # pad on the well
    "D$1 vss vdd rfin diodevdd_2kv m=1\n",                                      # diodevss missing
    "D$1 vss vdd rfin diodevdd_2kv m=1\nD$2 vss vdd rfin diodevdd_2kv m=1\n"    # diodevdd twice
    "D$3 vdd vss rfin diodevss_2kv m=1\n",
])
def test_a_device_off_its_nets_missing_or_doubled_fails(cir):
    with pytest.raises(ex.ExtractError):
        ex.merge(ex.parse_klayout(cir), {("rfin", "vss"): 1e-15})


@pytest.mark.parametrize("cir", ["D$1 vss vdd rfin dantenna m=1\n",            # not an ESD device
                                 "D$1 vss vdd diodevdd_2kv m=1\n",             # a terminal missing
                                 "D$1 vss vdd rfin diodevdd_2kv m=2\n"])       # a multiplier
def test_garbled_klayout_lines_fail(cir):
    with pytest.raises(ex.ExtractError):
        ex.parse_klayout(cir)


def test_capacitor_values_and_sums():
    caps = ex.parse_magic("C0 rfin vss 1.5p\nC1 vss rfin 500f\nC2 vdd rfin 3e-15\nC3 rfin vdd 250a\n")
    assert caps[("rfin", "vss")] == pytest.approx(2.0e-12)
    assert caps[("rfin", "vdd")] == pytest.approx(3.25e-15)


@pytest.mark.parametrize("mag", ["C0 rfin sub 25.4f\n",                  # a net that is not a port
                                 "C0 vdd vss 52f\n",                     # nothing on rfin
                                 "",                                    # no capacitor at all
                                 "C0 rfin vss 0f\n",                     # a zero
                                 "C0 rfin rfin 3f\n"])                   # on one net
def test_magic_caps_off_the_ports_or_missing_fail(mag):
    devs = ex.parse_klayout(read("esd_klayout.cir"))
    with pytest.raises(ex.ExtractError):
        ex.merge(devs, ex.parse_magic(mag))


@pytest.mark.parametrize("mag", ["C0 rfin vss 14.4x\n", "C0 rfin vss\n", "D0 rfin vss dantenna\n",
                                 "R0 rfin vss 10\n", "C0 rfin vss abc\n"])
def test_garbled_magic_lines_fail(mag):
    with pytest.raises(ex.ExtractError):
        ex.parse_magic(mag)
