"""make sigma's netlist masking: which kit devices draw their mismatch for a group (sigma/__main__.py)."""
from pathlib import Path

import pytest

from sigma.__main__ import GROUPS, masked

CELLS = (Path(__file__).parent / "cases" / "sigma_cells.spice").read_text()


def drawing(text):
    """Instance names (cell, name) that draw mismatch: kit devices without mm_ok=0."""
    out, cell = set(), None
    for line in text.splitlines():
        t = line.split()
        if t and t[0] == ".subckt":
            cell = t[1]
        elif t and t[0][0] in "xX" and "mm_ok=0" not in t:
            out.add((cell, t[0]))
    return out


@pytest.mark.parametrize("group, devices", [
    ("m3", {("lna_cs", "X0")}),
    ("m2", {("lna_cs", "X1")}),
    ("m2r", {("lna_cs", "X2")}),
    ("m3r", {("lna_cs", "X3")}),
    ("mg3", {("lna_cs", "X4")}),
    ("switches", {("lna_cs", "X5")}),
    ("bias_rest", {("lna_bias", "XMPEN"), ("lna_bias", "X23")}),
    ("passives", {("lna_cs", "X6"), ("lna_cs", "X7"), ("lna_bias", "XRCH")}),
    ("bias_mn1", {("lna_bias", "XMN1a"), ("lna_bias", "X20")}),
    ("bias_mn2", {("lna_bias", "XMN2a"), ("lna_bias", "X21")}),
    ("bias_pmos", {("lna_bias", "XMP1"), ("lna_bias", "X22")}),
])
def test_only_the_group_draws(group, devices):
    assert drawing(masked(CELLS, group)) == devices


def test_all_draws_every_device_and_keeps_other_lines():
    out = masked(CELLS, "all")
    assert "mm_ok=0" not in out
    assert "C0 out vss 1f" in out


def test_every_other_kit_device_is_masked_once():
    out = masked(CELLS, "m2r")
    assert out.count("mm_ok=0") == 16          # 17 kit devices, one of them the group's
    assert "C0 out vss 1f mm_ok=0" not in out


def test_a_group_with_no_device_fails():
    assert "mirror_nmos" in GROUPS
    with pytest.raises(SystemExit, match="mirror_nmos"):
        masked(CELLS, "mirror_nmos")
