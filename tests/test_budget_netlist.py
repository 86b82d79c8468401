"""The budget reads its sizes from the netlists and fails loudly: missing devices, missing ngspice, missing values."""
import shutil
from pathlib import Path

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
    assert len(lines) - len(kept) == 8
    p.write_text("\n".join(kept) + "\n")
    with pytest.raises(NetlistError, match="XM1"):
        netlist.sizes(netlist.Design(d))


def test_cli_exits_nonzero_on_a_parse_failure(tmp_path, capsys):
    d = ip_copy(tmp_path)
    (d / "lna_cs.spice").write_text("* no subckt here\n")
    case = Path(__file__).parent / "cases" / "budget_sigma.csv"
    assert main(["--ip", str(d), "--corner", "tt", "--sigma-csv", str(case)]) != 0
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


def test_the_kits_mismatch_figures():
    k = spice.kit_mismatch()
    assert k["nmos"]["a_vt"] == pytest.approx(3.9e-9) and k["pmos"]["a_vt"] == pytest.approx(2.2e-9)    # V m
    assert k["nmos"]["a_mu"] == pytest.approx(5e-9) and k["pmos"]["a_mu"] == pytest.approx(3.3e-9)
    assert k["nmos"]["sigma_l"] == pytest.approx(2e-9) and k["nmos"]["sigma_w"] == pytest.approx(4e-9)


def test_the_kits_mismatch_library_missing_fails(monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models").mkdir(parents=True)
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib").write_text("* nokit\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SimulationError, match="mismatch library"):
        spice.kit_mismatch()


def test_mismatch_decks_take_the_mismatch_libraries_and_the_seed():
    c = {"name": "x", "process": "ff", "res": "bcs", "cap": "bcs", "temp": 105.0}
    h = spice.header("t", c, seed=7)
    assert "mos_ff_mismatch" in h and "res_bcs_mismatch" in h and "seed=7" in h
    assert "mismatch" not in spice.header("t", c)


def test_a_pmos_copy_at_its_in_circuit_voltages_takes_psps_signs():
    """PSP gives a PMOS's vgs, vds, vsb as source-referred magnitudes: the copy's gate and drain go below its
    source, its bulk above by vsb."""
    g = netlist.Design(netlist.IP).group("lna_bias", "XMP2")
    lines = spice.at_voltages(g, "q", "pmos", {"vgs": 0.6, "vds": 0.5, "vsb": 0.1}, dl=2e-9)
    assert lines[:3] == ["Vgq gq 0 -0.6", "Vdq dq 0 -0.5", "Vbq bq 0 0.1"]
    assert "l=2.002e-06" in lines[3] and " w=9.6e-05" in lines[3]
    n = spice.at_voltages(g, "q", "nmos", {"vgs": 0.6, "vds": 0.5, "vsb": 0.1})
    assert n[:3] == ["Vgq gq 0 0.6", "Vdq dq 0 0.5", "Vbq bq 0 -0.1"]


def test_schematic_draws_count_instances_not_fingers():
    from budget import corner
    d = netlist.Design(netlist.IP)
    ext, sch = corner.device_sizes(d, netlist.drawn_cells()), corner.device_sizes(d, [])
    assert ext["m1"]["n"] == 32 and sch["m1"]["n"] == 8
    assert ext["mni"]["n"] == 8 and sch["mni"]["n"] == 1
    assert ext["bmn1"]["n"] == sch["bmn1"]["n"] == 16                  # 16 units of one finger
    ext_bias = corner.device_sizes(d, netlist.drawn_cells() + ["lna_bias"])
    assert ext_bias["bmn2"]["n"] == 64 and sch["bmn2"]["n"] == 16       # lna_bias extracted: a draw a finger
    assert ext["bmn2"]["n"] == ("lna_bias" in netlist.drawn_cells() and 64 or 16)
    assert ext["m1"]["w"] == pytest.approx(128e-6) and ext["m1"]["l"] == pytest.approx(0.13e-6)


def test_supply_branches_add_up_and_refuse_a_reversed_stage():
    """Table 0's supply split: each bias branch from its device (sign dropped, as PMOS ids are negative), the rest
    as I(VDD) less every named branch, and a stage or supply current that is not positive refused."""
    from budget import corner, spice
    b = {f"br_{k}_ids": -1e-4 * (n + 1) for n, k in enumerate(spice.SUPPLY_BRANCHES)}
    named = sum(1e-4 * (n + 1) for n in range(len(spice.SUPPLY_BRANCHES)))
    b.update(i_ls1=2e-3, i_ld2=3.5e-3, v_out=0.8, i_vdd=2e-3 + 3.5e-3 + named + 7e-6)
    br = corner.supply_branches(b)
    assert br["sup_load"] == pytest.approx(0.4e-3)
    assert br["sup_rest"] == pytest.approx(7e-6, abs=1e-12)
    assert br["sup_ib2"] == pytest.approx(1e-4 * (list(spice.SUPPLY_BRANCHES).index("ib2") + 1))
    for key in ("i_ls1", "i_ld2", "i_vdd"):
        with pytest.raises(ValueError, match="not positive"):
            corner.supply_branches(dict(b, **{key: -b[key]}))


def test_wire_loads_are_read_through_an_include(tmp_path):
    """ip/lna.spice takes its wire loads from the included lna_wires.spice (generated by make wireloads): the
    budget reads them there, and a missing included file fails."""
    d = ip_copy(tmp_path)
    assert ".include lna_wires.spice" in (d / "lna.spice").read_text()
    (d / "lna_wires.spice").write_text("Cw_rfin rfin vss 4.1f ; estimate 1.5f\nCw_d1 d1 vss 1.5f\n"
                                       "Cw_out out vss 4.6f\nCw_pk pk vss 4.7f\nCw_d1_rfin d1 rfin 0.2f\n")
    s = netlist.sizes(netlist.Design(d))
    assert (s["Cw_rfin"], s["Cw_d1"], s["Cw_out"], s["Cw_pk"]) == pytest.approx((4.1e-15, 1.5e-15, 4.6e-15, 4.7e-15))
    (d / "lna_wires.spice").unlink()
    with pytest.raises(NetlistError, match="lna_wires"):
        netlist.Design(d)
