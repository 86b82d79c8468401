"""The IP's xschem symbol (xschem/lna_ip.sym): its pins against the deliverable's subcircuit, and xschem itself
netlisting a small top level that holds it beside one of the kit's symbols (headless: xschem -x -q -n -s).

The deliverable lna_ip (lna_core beside lna_esd) has ports rfin out pk en vdd vss (architecture section 13; the
LEF writer and the datasheet's pin map use the same names). While ip/ holds no subcircuit lna_ip yet, the
symbol is held to that list and to the ports of the top level ip/lna.spice, which must all be among them; once
ip/ defines lna_ip, the symbol is held to its ports, in order.
"""
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from views import netlist, xschem

ROOT = Path(__file__).resolve().parents[1]
SYM = ROOT / "xschem" / "lna_ip.sym"
DELIVERABLE_PORTS = ["rfin", "out", "pk", "en", "vdd", "vss"]
DIRS = {"rfin": "in", "en": "in", "out": "out", "pk": "inout", "vdd": "inout", "vss": "inout"}


def ports_of(name):
    subs = netlist.read_folder(ROOT / "ip")
    return subs[name].ports if name in subs else None


def test_the_symbol_is_a_subcircuit_named_for_the_ip():
    sym = xschem.read(SYM)
    k = sym["K"]
    assert k["type"] == "subcircuit"
    assert k["format"].split() == ["@name", "@pinlist", "@symname"]     # X line: name, nets in pin order, lna_ip
    assert k["template"].startswith("name=x")
    assert "lna_ip.spice" in k["spice_sym_def"]                          # the views' netlist, beside the symbol


def test_the_symbols_pins_are_the_deliverables_ports_in_order():
    pins = xschem.read(SYM)["pins"]
    ports = ports_of("lna_ip")
    want = ports if ports is not None else DELIVERABLE_PORTS
    assert [p.lower() for p, _ in pins] == [p.lower() for p in want]
    assert {p: d for p, d in pins} == {p: DIRS[p] for p, _ in pins}


def test_the_top_levels_ports_are_among_the_symbols_pins():
    top = ports_of("lna")
    assert top is not None, "ip/ holds no subcircuit lna"
    assert set(top) <= {p for p, _ in xschem.read(SYM)["pins"]}


def test_the_reader_takes_the_kits_symbols():
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    sym = xschem.read(Path(pdk) / "ihp-sg13g2" / "libs.tech" / "xschem" / "sg13g2_pr" / "diodevdd_2kv.sym")
    assert sym["K"]["type"] == "diode"
    assert sym["pins"] == [("vdd", "inout"), ("pad", "inout"), ("vss", "inout")]


def test_a_pin_with_no_name_or_a_file_that_is_no_symbol_fails(tmp_path):
    bad = tmp_path / "bad.sym"
    bad.write_text("v {xschem version=3.4.7 file_version=1.2\n}\nK {type=subcircuit}\nB 5 0 0 5 5 {dir=in}\n")
    with pytest.raises(xschem.SymbolError, match="no name"):
        xschem.read(bad)
    bad.write_text("not a symbol\n")
    with pytest.raises(xschem.SymbolError, match="no xschem header"):
        xschem.read(bad)


TOP = """v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {lna_ip.sym} 0 0 0 0 {name=x1}
C {ipin.sym} -100 -20 0 0 {name=p1 lab=A_IN}
C {ipin.sym} -100 20 0 0 {name=p2 lab=A_EN}
C {opin.sym} 100 -20 0 0 {name=p3 lab=A_OUT}
C {iopin.sym} 100 20 0 0 {name=p4 lab=A_PK}
C {iopin.sym} 0 -80 0 0 {name=p5 lab=A_VDD}
C {iopin.sym} 0 80 0 0 {name=p6 lab=A_VSS}
C {sg13g2_pr/diodevdd_2kv.sym} 300 0 0 0 {name=D1 model=diodevdd_2kv m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=p7 lab=A_VDD}
C {lab_pin.sym} 300 30 0 0 {name=p8 lab=A_IN}
C {lab_pin.sym} 270 0 0 0 {name=p9 lab=A_VSS}
"""


def test_xschem_netlists_a_top_level_holding_the_symbol(tmp_path):
    exe = shutil.which("xschem")
    assert exe, "xschem is not on PATH"
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    (tmp_path / "top.sch").write_text(TOP)
    # the kit's xschemrc (its symbol library), then this project's symbols
    (tmp_path / "xschemrc").write_text(f"source {pdk}/ihp-sg13g2/libs.tech/xschem/xschemrc\n"
                                       f"append XSCHEM_LIBRARY_PATH :{ROOT / 'xschem'}\n")
    # The kit's xschemrc sources its DRC script from $PDK_ROOT/$PDK: a PDK naming another kit stops the rc
    # file there, before the append, and the symbol is then "MISSING".
    env = dict(os.environ, PDK="ihp-sg13g2")
    log = tmp_path / "xschem.log"
    r = subprocess.run([exe, "-x", "-q", "-n", "-s", "--rcfile", str(tmp_path / "xschemrc"), "-l", str(log),
                        "-o", str(tmp_path), str(tmp_path / "top.sch")], cwd=tmp_path, env=env, capture_output=True,
                       text=True, timeout=120)
    out = tmp_path / "top.spice"
    text = log.read_text() if log.is_file() else ""
    # exit status 0: the netlister's own checks (an undriven input is status 10) found nothing
    assert r.returncode == 0 and out.is_file(), f"xschem exit {r.returncode}: {text[-800:]} {r.stderr[-400:]}"
    assert "Error" not in text and "not found" not in text, text
    lines = [l.strip() for l in out.read_text().splitlines()]
    assert not [l for l in lines if "MISSING" in l], out.read_text()
    assert "x1 A_IN A_OUT A_PK A_EN A_VDD A_VSS lna_ip" in lines, out.read_text()
    assert any(l.startswith("XD1 A_VDD A_IN A_VSS diodevdd_2kv") for l in lines), out.read_text()
    inc = [l for l in lines if l.startswith(".include")]
    assert inc == [f".include {ROOT / 'xschem' / 'lna_ip.spice'}"]       # beside the symbol, as in build/views
