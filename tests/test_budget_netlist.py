"""The budget reads its sizes from the netlists and fails loudly: missing devices, missing ngspice, missing values."""
import shutil

import pytest

from budget import netlist, spice
from budget.__main__ import main
from budget.errors import NetlistError, SimulationError


def ip_copy(tmp_path, edit=None):
    d = tmp_path / "ip"
    shutil.copytree(netlist.IP, d)
    if edit:
        cell, old, new = edit
        p = d / f"{cell}.spice"
        text = p.read_text()
        assert old in text
        p.write_text(text.replace(old, new))
    return d


def test_si_numbers():
    assert netlist.si("96u") == pytest.approx(96e-6)
    assert netlist.si("1.5meg") == pytest.approx(1.5e6)
    assert netlist.si("20f") == pytest.approx(20e-15)
    assert netlist.si("18n") == pytest.approx(18e-9)
    with pytest.raises(NetlistError):
        netlist.si("w=1u")


def test_missing_xm1_raises(tmp_path):
    """Every instance of the M1 group taken out (XM1a..XM1f; the replica XM1R.. stays): sizes must fail on XM1."""
    d = ip_copy(tmp_path)
    p = d / "lna_cg.spice"
    lines = p.read_text().splitlines()
    kept = [l for l in lines if not (l.upper().startswith("XM1") and l.split()[0][3:4].islower()
                                     and not l.upper().startswith("XM1R"))]
    assert len(lines) - len(kept) == 6
    p.write_text("\n".join(kept) + "\n")
    with pytest.raises(NetlistError, match="XM1"):
        netlist.sizes(netlist.Design(d))


def test_cli_exits_nonzero_on_a_parse_failure(tmp_path, capsys):
    d = ip_copy(tmp_path)
    (d / "lna_cs.spice").write_text("* no subckt here\n")
    assert main(["--ip", str(d), "--corner", "tt"]) != 0
    assert "lna_cs" in capsys.readouterr().err


def test_sizes_follow_the_netlist(tmp_path):
    """Halving every M1 instance's width (fingers kept) halves N1."""
    m1 = netlist.Design(netlist.IP).group("lna_cg", "XM1").members[0]
    half = f"w={netlist.si(m1.params['w']) / 2 * 1e6:g}u l={m1.params['l']} ng={m1.params['ng']}"
    d = ip_copy(tmp_path, ("lna_cg", f"w={m1.params['w']} l={m1.params['l']} ng={m1.params['ng']}", half))
    s = netlist.sizes(netlist.Design(d))
    assert s["N1"] == pytest.approx(netlist.sizes(netlist.Design(netlist.IP))["N1"] / 2)


def test_locked_corners_and_limits():
    names = [c["name"] for c in netlist.corners()]
    assert names == ["tt", "ss_hot", "ss_hot_bcs", "ss_cold", "ff_cold"]
    assert netlist.corners()[0]["res"] == "typ"
    assert set(netlist.limits()) == {"s11_max", "gain_min", "nf_max", "spread_max"}


def test_missing_ngspice_raises(monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(SimulationError, match="ngspice"):
        spice.run("* x\n.end\n", ["a"])


def test_a_value_ngspice_did_not_print_raises():
    deck = "* one resistor\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet v_a = v(a)\nprint v_a\n.endc\n.end\n"
    assert spice.run(deck, ["v_a"]) == {"v_a": pytest.approx(1.0)}
    with pytest.raises(SimulationError, match="missing"):
        spice.run(deck, ["v_a", "v_b"])
