"""Tests of `make views` (python3 -m views) without its simulations: a missing input stops it before any run,
with its name; the netlist, the model's cards and copy, and the manifest carry the headers that name what made
them; the LEF, the netlist and the symbol must name the same pins."""
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

import views.__main__ as views
from plots.config import Corner
from views import netlist

ROOT = Path(__file__).resolve().parents[1]


def tree(tmp_path, gds=True, sym=True, osdi=True):
    """A project tree with what the views of lna_ip need, less what the flags leave out."""
    (tmp_path / "ip").mkdir()
    (tmp_path / "ip" / "lna_ip.spice").write_text(".subckt lna_ip rfin out pk en vdd vss\nXc rfin out leaf\n.ends\n")
    (tmp_path / "ip" / "lna.spice").write_text(".subckt lna rfin out en vdd vss\nXi rfin out pk en vdd vss lna_ip\n"
                                               ".ends lna\n")
    (tmp_path / "ip" / "leaf.spice").write_text(".subckt leaf a b\nR1 a b 1k\n.ends\n")
    (tmp_path / "model").mkdir()
    (tmp_path / "model" / "lna.va").write_text("// model\n")
    (tmp_path / "layout").mkdir()
    (tmp_path / "layout" / "lef.py").write_text("")
    (tmp_path / "build" / "gds").mkdir(parents=True)
    (tmp_path / "build" / "model").mkdir()
    if gds:
        (tmp_path / "build" / "gds" / "lna_ip.gds").write_bytes(b"\0")
    if osdi:
        (tmp_path / "build" / "model" / "lna.osdi").write_bytes(b"\0")
    if sym:
        (tmp_path / "xschem").mkdir()
        (tmp_path / "xschem" / "lna_ip.sym").write_text("v {xschem version=3.4.7 file_version=1.2\n}\n")
    return tmp_path


@pytest.fixture
def tools(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    monkeypatch.setattr(views.shutil, "which", lambda t: f"/bin/{t}")


def test_nothing_is_missing_from_a_whole_tree(tmp_path, tools):
    assert views.missing_inputs(tree(tmp_path), "lna_ip") == []


def test_each_missing_input_is_named_with_what_makes_it(tmp_path, tools):
    root = tree(tmp_path, gds=False, sym=False, osdi=False)
    (root / "ip" / "lna_ip.spice").unlink()
    got = "\n".join(views.missing_inputs(root, "lna_ip"))
    assert "build/gds/lna_ip.gds is missing: lna_ip is not drawn yet" in got
    assert "no subcircuit lna_ip in ip/*.spice" in got
    assert "xschem/lna_ip.sym is missing" in got
    assert "build/model/lna.osdi is missing" in got and "make model" in got


def test_a_missing_tool_or_kit_is_named(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.setattr(views.shutil, "which", lambda t: None if t == "openvaf" else f"/bin/{t}")
    got = "\n".join(views.missing_inputs(tree(tmp_path), "lna_ip"))
    assert "PDK_ROOT is not set" in got and "the tool openvaf is not on PATH" in got


def test_a_missing_input_stops_the_run_before_any_simulation(monkeypatch, capsys):
    def refuse(*a, **k):
        raise AssertionError("a simulation or tool ran")
    monkeypatch.setattr(views.runs, "simulate", refuse)
    monkeypatch.setattr(views.subprocess, "run", refuse)
    monkeypatch.setattr(views.touchstone, "main", refuse)
    assert views.main(["--cell", "no_such_cell", "--out", "build/views-test-none"]) == 1
    err = capsys.readouterr().err
    assert "cannot build the views of no_such_cell" in err
    assert "build/gds/no_such_cell.gds is missing" in err and "no subcircuit no_such_cell" in err
    assert not (ROOT / "build" / "views-test-none").exists()


def test_the_netlist_has_its_top_first_every_subcircuit_once_and_the_kits_devices_named(tmp_path):
    (tmp_path / "a.spice").write_text("* the leaf\n.subckt leaf a b\nXm a b b b sg13_lv_nmos w=1u l=0.13u\n"
                                      "XR a b rppd w=1u l=2u\n.ends leaf\n")
    (tmp_path / "b.spice").write_text(".include a.spice\n* header of mid\n* reasons\n.subckt mid x y\nX1 x y leaf\n"
                                      "X2 y x\n+ leaf\n.ends\n")
    (tmp_path / "c.spice").write_text(".subckt top p q\nXa p q mid\nXb q p leaf\n.ends top\n")
    text, written, kit = netlist.flatten(tmp_path, ["top"], lambda subs, devs: ["made here", f"kit {devs}"])
    assert [s.name for s in written] == ["top", "mid", "leaf"]
    assert kit == ["sg13_lv_nmos", "rppd"]
    lines = text.splitlines()
    assert lines[0] == "* made here" and lines[1].startswith("* kit ")
    assert [l.split()[1] for l in lines if l.startswith(".subckt")] == ["top", "mid", "leaf"]
    assert ".include a.spice" not in text and ".end" not in lines
    assert "* header of mid" in lines and "+ leaf" in lines      # comments above a block and continuations kept


@pytest.mark.parametrize("files, match", [
    ({"a.spice": ".subckt s a\n.ends\n", "b.spice": ".subckt S b\n.ends\n"}, "defined in a.spice and in b.spice"),
    ({"a.spice": ".subckt s a\nR1 a 0 1\n"}, "has no .ends"),
    ({"a.spice": ".subckt s a\n.ends\n"}, "no subcircuit top"),
])
def test_a_netlist_that_cannot_be_put_together_fails(tmp_path, files, match):
    for name, text in files.items():
        (tmp_path / name).write_text(text)
    with pytest.raises(netlist.NetlistError, match=match):
        netlist.flatten(tmp_path, ["top"], lambda s, d: [])


def test_the_ip_netlist_of_a_drawn_cell_names_its_revision_and_holds_the_application_top(tmp_path):
    path, written = views.write_netlist(ROOT, "lna_esd", tmp_path, "abc1234", "2026-12-24")
    text = path.read_text()
    head = [l for l in text.splitlines()[:8]]
    assert all(l.startswith("*") for l in head[:6])
    assert "generated by python3 -m views" in head[0] and "git abc1234" in head[0]
    subs = [l.split()[1] for l in text.splitlines() if l.lower().startswith(".subckt")]
    assert subs[0] == "lna_esd" and subs[1] == "lna" and len(subs) == len(set(subs))
    assert {"lna_bias", "lna_mirror", "lna_cg", "lna_cs", "lna_decap", "lna_ind"} <= set(subs)
    assert any("The kit's devices used" in l and "diodevdd_2kv" in l and "sg13_lv_nmos" in l for l in head)


def test_the_card_keeps_the_model_line_under_a_header_naming_corner_and_revision():
    lib = ("* model/lna.va card fitted at corner tt\n.model lnam lna_model gin=0.02 cin=2.7e-13\n"
           "+ a0=-9.3\n.param vdd=1.2\n.options reltol=1e-7\n")
    line = views.card_lines(lib, "model.lib")
    assert line == ".model lnam lna_model gin=0.02 cin=2.7e-13 a0=-9.3"
    run = SimpleNamespace(figures={"gain_3g_model_db": 20.4, "gain_3g_ext_db": 19.6, "iip3_dbm": -4.4})
    corner = Corner("ss_hot", "ss", 1.08, 125.0, "wcs", "wcs", "wcs")
    text = views.card_text(corner, line, run, "abc1234", "2026-12-24", "extracted core (lna_cg)", ["model_gain"])
    lines = text.splitlines()
    assert lines[-1] == line and all(l.startswith("* ") for l in lines[:-1])
    assert "corner ss_hot" in lines[0] and "1.08 V" in lines[0] and "125 C" in lines[0]
    assert any("git abc1234" in l and "python3 -m views" in l for l in lines)
    assert any("model_gain" in l for l in lines)
    assert not [l for l in lines if l.startswith((".param", ".options"))]


@pytest.mark.parametrize("lib", ["* nothing\n", ".model lnam lna_model a=1\n.model lnam lna_model a=2\n",
                                 ".model other lna_model a=1\n"])
def test_a_card_without_one_model_line_of_lnam_fails(lib):
    with pytest.raises(views.ViewsError, match="one '.model lnam lna_model"):
        views.card_lines(lib, "model.lib")


def test_the_model_copy_has_its_header_and_compiles(tmp_path):
    (tmp_path / "model").mkdir()
    (tmp_path / "model" / "lna.va").write_text((ROOT / "model" / "lna.va").read_text())
    out = tmp_path / "views"
    out.mkdir()
    path = views.write_va(tmp_path, out, "abc1234", "2026-12-24")
    text = path.read_text()
    assert text.startswith("// ") and "git abc1234" in text.splitlines()[0]
    assert text.endswith((ROOT / "model" / "lna.va").read_text())
    assert (tmp_path / views.RUNS / "lna.osdi").is_file()


def test_pins_must_agree_between_lef_netlist_and_symbol(tmp_path):
    lef = tmp_path / "c.lef"
    lef.write_text("MACRO c\n  PIN vdd\n  END vdd\n  PIN rfin\n  END rfin\nEND c\n")
    assert views.lef_pins(lef) == ["vdd", "rfin"]
    views.check_pins("c", lef, ["rfin", "vdd"], ["rfin", "vdd"])
    with pytest.raises(views.ViewsError, match="the LEF's pins"):
        views.check_pins("c", lef, ["rfin", "vdd", "out"], None)
    with pytest.raises(views.ViewsError, match="the symbol's pins"):
        views.check_pins("c", lef, ["rfin", "vdd"], ["vdd", "rfin"])


def test_the_manifest_lists_each_file_with_its_size(tmp_path):
    a, b = tmp_path / "x.lef", tmp_path / "x.gds"
    a.write_text("# lef\n")
    b.write_bytes(b"\0" * 10)
    text = views.readme("x", [(a, "the abstract"), (b, "the layout")], "abc1234", "2026-12-24", 12.3, "make views")
    assert text.startswith("# Views of x")
    assert "Generated by `make views`" in text and "git abc1234" in text
    assert "| x.lef | 6 |" in text and "| x.gds | 10 |" in text and "the layout |" in text


def test_make_views_fails_on_a_missing_cell_naming_it():
    r = subprocess.run(["make", "-n", "views", "CELL=no_such_cell"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0 and "-m views --cell no_such_cell" in r.stdout


def test_the_ip_netlist_simulates_with_the_kits_models(tmp_path):
    """The written netlist is whole: ngspice finds every subcircuit and device model in it and the kit (op at
    tt, the application top lna powered as in the benches), and the supply current is the LNA's (8.7 mA at
    tt, 10.4 mW at 1.2 V in the budget)."""
    import os
    import shutil
    pdk = os.environ.get("PDK_ROOT")
    assert pdk and shutil.which("ngspice"), "PDK_ROOT or ngspice missing"
    path, _ = views.write_netlist(ROOT, "lna_esd", tmp_path, "abc1234", "2026-12-24")
    models = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    shutil.copyfile(Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", tmp_path / ".spiceinit")
    libs = "".join(f".lib {models / f} {s}\n" for f, s in (("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"),
                   ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"), ("cornerDIO.lib", "dio_tt")))
    (tmp_path / "op.sp").write_text(f"* views netlist at tt\n{libs}.temp 27\n.include {path}\nVdd vdd 0 1.2\n"
                                    "Ren vdd en 1k\nXl rfin out en vdd 0 lna\nRl out 0 2k\n.control\nop\n"
                                    "print -i(vdd)\n.endc\n.end\n")
    r = subprocess.run(["ngspice", "-b", "op.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                       env=dict(os.environ, PDK="ihp-sg13g2"))
    got = [l for l in r.stdout.splitlines() if l.strip().startswith("-i(vdd) =")]
    assert r.returncode == 0 and got, r.stdout[-1500:] + r.stderr[-800:]
    assert 7e-3 < float(got[0].split("=")[1]) < 10.5e-3
