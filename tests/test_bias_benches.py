"""The bias benches' replicas follow ip/: benches/bias_gm.sp (lna_bias's own row) loads IREF with a diode of the
mirror input's size and measures a replica of two MN1 units and of RS; benches/startup.sp reads MS4, MS2 and MP2
through copies of the schematic's size, held at the real devices' nets."""
import re
from pathlib import Path

import pytest

import decklines

ROOT = Path(__file__).resolve().parents[1]
BIAS = ROOT / "ip" / "lna_bias.spice"
MIRROR = ROOT / "ip" / "lna_mirror.spice"
GM = ROOT / "benches" / "bias_gm.sp"
STARTUP = ROOT / "benches" / "startup.sp"


def instance(path, name):
    return decklines.instance(path, name).split()


def size(path, name):
    """{w, l, ng} of an instance, in um (ng 1 when absent)."""
    words = instance(path, name)
    par = dict(w.split("=", 1) for w in words if "=" in w)
    return {k: float(par[k].rstrip("u")) for k in ("w", "l")} | {"ng": int(par.get("ng", "1"))}


def test_iref_load_is_the_mirror_input():
    assert size(GM, "xlr") == size(MIRROR, "xmni")
    assert instance(GM, "xlr")[1:5] == ["irefm", "irefm", "0", "0"]                   # a diode
    assert instance(GM, "vm")[1:3] == ["iref", "irefm"]                                # IREF through the meter
    assert instance(GM, "xdut")[1:5] == ["en", "iref", "vdd", "0"] and instance(GM, "xdut")[-1] == "lna_bias"


def test_the_replica_is_two_mn1_units_fed_one_to_one():
    unit = size(BIAS, "xmn1a")
    rep = size(GM, "xgr")
    assert unit["ng"] == 1
    assert rep == {"w": pytest.approx(2 * unit["w"]), "l": unit["l"], "ng": 2}
    assert instance(GM, "xgr")[1:5] == ["gr", "gr", "0", "0"]
    assert instance(GM, "fcp")[1:5] == ["0", "gr", "vm", "1"]                       # the meter's current, 1:1
    assert re.search(r"gm_unit_ms = .*\[gm\]/2\b", "\n".join(decklines.lines(GM)))               # per unit: over two


def test_the_resistor_replica_is_rs():
    rs, rep = instance(BIAS, "xrs"), instance(GM, "xrr")
    assert rs[-3:] == rep[-3:] and rs[-3] == "rppd"


@pytest.mark.parametrize("copy, device", [("xms4m", "xms4"), ("xms2m", "xms2"), ("xmp2m", "xmp2")])
def test_startup_copies_are_the_schematics_devices(copy, device):
    assert size(STARTUP, copy) == size(BIAS, device)
    assert instance(STARTUP, copy)[5] == instance(BIAS, device)[5]                     # model


@pytest.mark.parametrize("source, net", [("esx", "sx"), ("esu", "su"), ("epb", "pb"), ("end", "nd")])
def test_startup_copies_hold_the_real_nets(source, net):
    assert instance(STARTUP, source)[2:] == ["0", f"xdut.xbias.{net}", "0", "1"]


def test_startup_copies_terminals():
    # each copy on its device's nets: (d g s b) with the real source and bulk, the rest from the unit-gain sources
    assert instance(STARTUP, "xms4m")[1:5] == ["sx_m", "en", "0", "0"]
    assert instance(STARTUP, "xms2m")[1:5] == ["su_m", "0", "vdd", "vdd"]
    assert instance(STARTUP, "xmp2m")[1:5] == ["nd_m", "pb_m", "vdd", "vdd"]
    bias = {n: instance(BIAS, n)[1:5] for n in ("xms4", "xms2", "xmp2")}
    assert bias == {"xms4": ["sx", "en", "vss", "vss"], "xms2": ["su", "vss", "vdd", "vdd"],
                    "xmp2": ["nd", "pb", "vdd", "vdd"]}
