"""Tests of layout/lef.py, the LEF abstract writer, on a small GDS built here with klayout.db.

layout/lef.py runs in $PYTHON_EXE (the Python with the klayout module), as `make layout` runs it; so do the
GDS builders here, as subprocesses. The LEF that comes out is read back by a small parser of this file and
held to the drawing: SIZE and ORIGIN from the boundary, each pin on the metal under its label with its
DIRECTION and USE, all other metal under OBS, and nothing twice. A missing klayout module fails the tests.
"""
import os
import re
import subprocess
import sys
import textwrap

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEF_PY = os.path.join(ROOT, "layout", "lef.py")
PY = os.environ.get("PYTHON_EXE") or "python3"
LAYERS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# A block of 20 x 10 um whose boundary's lower left is at (-1, -2) um, in dbu of 1 nm:
#   vss: a Metal1 rail along the bottom, labelled on Metal1's pin layer (8/2) with its pin box
#   vdd: a Metal3 rail along the top, labelled on Metal3's text layer (30/25) only
#   out: an L of Metal2 with a box overlapping its arm (one merged polygon), labelled on 10/2
#   rfin: an octagon of TopMetal2 (a pad), labelled on 134/2: POLYGON pieces
#   inner wires: a Metal2 box, and a Metal1 box inside a subcell with a label "x" of its own (no pin: not top)
BLOCK = textwrap.dedent("""
    import sys
    import klayout.db as db
    ly = db.Layout(); ly.dbu = 0.001
    top = ly.create_cell("blk"); sub = ly.create_cell("sub")
    L = lambda n, p=0: ly.layer(n, p)
    top.shapes(L(189, 4)).insert(db.Box(-1000, -2000, 19000, 8000))
    top.shapes(L(8)).insert(db.Box(-1000, -2000, 19000, -1000))
    top.shapes(L(8, 2)).insert(db.Box(-1000, -2000, 1000, -1000))
    top.shapes(L(8, 2)).insert(db.Text("vss", db.Trans(0, -1500)))
    top.shapes(L(30)).insert(db.Box(-1000, 7000, 19000, 8000))
    top.shapes(L(30, 25)).insert(db.Text("vdd", db.Trans(0, 7500)))
    pts = [(10000, 0), (12000, 0), (12000, 4000), (15000, 4000), (15000, 5000), (10000, 5000)]
    top.shapes(L(10)).insert(db.Polygon([db.Point(x, y) for x, y in pts]))
    top.shapes(L(10)).insert(db.Box(14000, 4000, 16000, 4500))
    top.shapes(L(10, 2)).insert(db.Text("out", db.Trans(11000, 1000)))
    top.shapes(L(10)).insert(db.Box(1000, 1000, 3000, 2000))
    octo = [(2000, 3000), (4000, 3000), (5000, 4000), (5000, 6000), (4000, 7000), (2000, 7000), (1000, 6000),
            (1000, 4000)]
    top.shapes(L(134)).insert(db.Polygon([db.Point(x, y) for x, y in octo]))
    top.shapes(L(134, 2)).insert(db.Text("rfin", db.Trans(3000, 5000)))
    sub.shapes(L(8)).insert(db.Box(5000, 3000, 6000, 4000))
    sub.shapes(L(8, 2)).insert(db.Text("x", db.Trans(5500, 3500)))
    top.insert(db.CellInstArray(sub.cell_index(), db.Trans(1000, 0)))
    EXTRA
    ly.write(sys.argv[1])
""")

# um2 of each layer's drawn metal, merged (the L and its overlapping box: 2x4 + 3x1 + 1x0.5 beyond it)
AREA = {"Metal1": 20 * 1 + 1 * 1, "Metal2": (2 * 4 + 5 * 1 + 1 * 0.5) + 2 * 1, "Metal3": 20 * 1,
        "TopMetal2": 4 * 4 - 4 * 0.5}


def tech_lef(path, names=LAYERS):
    body = "".join(f"LAYER {n}\n  TYPE ROUTING ;\n  DIRECTION HORIZONTAL ;\nEND {n}\n\n" for n in names)
    path.write_text("VERSION 5.8 ;\nLAYER Via1\n  TYPE CUT ;\nEND Via1\n\n" + body + "END LIBRARY\n")
    return str(path)


def build_gds(tmp_path, extra=""):
    gds = tmp_path / "blk.gds"
    script = tmp_path / "make_gds.py"
    script.write_text(BLOCK.replace("EXTRA", extra))
    r = subprocess.run([PY, str(script), str(gds)], capture_output=True, text=True)
    assert r.returncode == 0, f"{PY} could not build the test GDS (klayout module missing?): {r.stderr}"
    return gds


def run_lef(tmp_path, gds, tech=None, cell="blk", schematic=None):
    tech = tech or tech_lef(tmp_path / "tech.lef")
    return subprocess.run([PY, LEF_PY, cell, "--gds", str(gds), "--out", str(tmp_path / "lef"), "--tech-lef", tech,
                           "--schematic", str(schematic or tmp_path / "none.spice")], capture_output=True, text=True)


def parse(text):
    """{'size', 'origin', 'class', 'pins': {name: {'direction', 'use', 'shapes': [(layer, pts)]}},
    'obs': [(layer, pts)]} of the one MACRO of a LEF text (pts: a rectangle's two corners or a polygon's)."""
    words = re.sub(r"#.*", " ", text).replace(";", " ; ").split()
    out = {"pins": {}, "obs": []}
    i, pin, shapes, layer = words.index("MACRO") + 2, None, None, None
    while True:
        w = words[i]
        if w == "END" and shapes is not None:
            shapes, i = None, i + 1
        elif w == "END" and pin is not None:
            pin, i = None, i + 2
        elif w == "END":
            break
        elif w == "PIN":
            pin = out["pins"].setdefault(words[i + 1], {"shapes": []})
            i += 2
        elif w in ("PORT", "OBS"):
            shapes = pin["shapes"] if w == "PORT" else out["obs"]
            i += 1
        else:
            end = words.index(";", i)
            rest = words[i + 1:end]
            i = end + 1
            if w == "LAYER":
                layer = rest[0]
            elif w in ("RECT", "POLYGON"):
                v = [float(x) for x in rest]
                shapes.append((layer, list(zip(v[::2], v[1::2]))))
            elif w == "SIZE":
                out["size"] = (float(rest[0]), float(rest[2]))
            elif w == "ORIGIN":
                out["origin"] = (float(rest[0]), float(rest[1]))
            elif w == "CLASS":
                out["class"] = rest[0]
            elif w in ("DIRECTION", "USE") and pin is not None:
                pin[w.lower()] = rest[0]
    return out


def area(pts):
    if len(pts) == 2:
        (x1, y1), (x2, y2) = pts
        return abs(x2 - x1) * abs(y2 - y1)
    return abs(sum(x1 * y2 - x2 * y1 for (x1, y1), (x2, y2) in zip(pts, pts[1:] + pts[:1]))) / 2


def inside(pts, box):
    x1, y1, x2, y2 = box
    return all(x1 - 1e-9 <= x <= x2 + 1e-9 and y1 - 1e-9 <= y <= y2 + 1e-9 for x, y in pts)


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("lef")
    r = run_lef(tmp, build_gds(tmp))
    assert r.returncode == 0, r.stderr
    text = (tmp / "lef" / "blk.lef").read_text()
    return text, parse(text)


def test_size_and_origin_come_from_the_boundary(written):
    _, lef = written
    assert lef["class"] == "BLOCK"
    assert lef["size"] == (20.0, 10.0)
    assert lef["origin"] == (1.0, 2.0)        # the boundary's lower left (-1, -2) moved to 0 0


def test_each_label_of_the_top_cell_is_a_pin_with_its_direction_and_use(written):
    _, lef = written
    pins = lef["pins"]
    assert set(pins) == {"vss", "vdd", "out", "rfin"}     # the subcell's "x" is no pin
    assert (pins["vdd"]["direction"], pins["vdd"]["use"]) == ("INOUT", "POWER")
    assert (pins["vss"]["direction"], pins["vss"]["use"]) == ("INOUT", "GROUND")
    assert (pins["rfin"]["direction"], pins["rfin"]["use"]) == ("INPUT", "ANALOG")
    assert (pins["out"]["direction"], pins["out"]["use"]) == ("OUTPUT", "ANALOG")


def test_pins_lie_on_the_metal_of_their_label(written):
    _, lef = written
    pins = lef["pins"]
    assert {l for l, _ in pins["vss"]["shapes"]} == {"Metal1"}
    assert {l for l, _ in pins["vdd"]["shapes"]} == {"Metal3"}
    assert {l for l, _ in pins["out"]["shapes"]} == {"Metal2"}
    assert {l for l, _ in pins["rfin"]["shapes"]} == {"TopMetal2"}
    # the whole polygon under the label, not just the pin box: the rail, the L with the box merged, the octagon
    assert sum(area(p) for _, p in pins["vss"]["shapes"]) == pytest.approx(20.0)
    assert sum(area(p) for _, p in pins["vdd"]["shapes"]) == pytest.approx(20.0)
    assert sum(area(p) for _, p in pins["out"]["shapes"]) == pytest.approx(13.5)
    assert sum(area(p) for _, p in pins["rfin"]["shapes"]) == pytest.approx(AREA["TopMetal2"])
    assert any(len(p) > 2 for _, p in pins["rfin"]["shapes"])     # the octagon's corners as POLYGON
    assert all(inside(p, (10, 0, 16, 5)) for _, p in pins["out"]["shapes"])
    assert all(inside(p, (1, 3, 5, 7)) for _, p in pins["rfin"]["shapes"])


def test_obs_covers_all_other_metal_and_nothing_twice(written):
    _, lef = written
    obs = lef["obs"]
    by_layer = {}
    for layer, p in obs:
        by_layer[layer] = by_layer.get(layer, 0) + area(p)
    assert set(by_layer) == {"Metal1", "Metal2"}             # Metal3 and TopMetal2 hold pins only
    assert by_layer["Metal2"] == pytest.approx(2.0)          # the inner wire
    assert by_layer["Metal1"] == pytest.approx(1.0)          # the subcell's box, at its placed position
    assert any(inside(p, (6, 3, 7, 4)) for layer, p in obs if layer == "Metal1")
    # pins and OBS together are the drawn metal, layer by layer, with no overlap (areas add up exactly)
    total = dict(by_layer)
    for pin in lef["pins"].values():
        for layer, p in pin["shapes"]:
            total[layer] = total.get(layer, 0) + area(p)
    assert total == pytest.approx(AREA)


def test_the_header_names_its_gds_and_generator(written):
    text, _ = written
    head = [l for l in text.splitlines() if l.startswith("#")]
    assert head and text.startswith("#")
    assert "layout/lef.py" in head[0] and "blk.gds" in head[0] and "cell blk" in head[0]
    assert any("git revision" in l for l in head)
    assert text.rstrip().endswith("END LIBRARY")


def pin_names(text):
    return [l.split()[1] for l in text.splitlines() if l.startswith("  PIN ")]


def test_pins_follow_the_schematics_port_order_or_else_the_kinds(tmp_path, written):
    assert pin_names(written[0]) == ["vdd", "vss", "rfin", "out"]      # no schematic: vdd, vss, rfin, out, pk, en
    sch = tmp_path / "blk.spice"
    sch.write_text("* blk\n.subckt blk out rfin\n+ vss vdd w=1\nR1 out rfin 1k\n.ends\n")
    r = run_lef(tmp_path, build_gds(tmp_path), schematic=sch)
    assert r.returncode == 0, r.stderr
    assert pin_names((tmp_path / "lef" / "blk.lef").read_text()) == ["out", "rfin", "vss", "vdd"]


def test_without_a_boundary_the_size_is_the_cells_bounding_box(tmp_path):
    gds = build_gds(tmp_path, "top.shapes(L(189, 4)).clear()")
    r = run_lef(tmp_path, gds)
    assert r.returncode == 0, r.stderr
    lef = parse((tmp_path / "lef" / "blk.lef").read_text())
    assert lef["size"] == (20.0, 10.0) and lef["origin"] == (1.0, 2.0)   # the rails span the same box


def test_a_label_over_no_metal_fails(tmp_path):
    gds = build_gds(tmp_path, 'top.shapes(L(50, 2)).insert(db.Text("pk", db.Trans(9000, 9000)))')
    r = run_lef(tmp_path, gds)
    assert r.returncode == 1
    assert "label pk on Metal4" in r.stderr and "over no Metal4" in r.stderr
    assert not (tmp_path / "lef" / "blk.lef").exists()


def test_metal_outside_the_drawn_boundary_fails(tmp_path):
    gds = build_gds(tmp_path, "top.shapes(L(30)).insert(db.Box(19000, 0, 21000, 1000))")
    r = run_lef(tmp_path, gds)
    assert r.returncode == 1 and "Metal3 lies outside the drawn boundary" in r.stderr


def test_a_missing_gds_or_cell_fails_with_its_name(tmp_path):
    r = run_lef(tmp_path, tmp_path / "none.gds")
    assert r.returncode == 1 and "none.gds is missing" in r.stderr
    gds = build_gds(tmp_path)
    r = run_lef(tmp_path, gds, cell="other")
    assert r.returncode == 1 and "holds no cell other" in r.stderr


def test_a_tech_lef_without_the_kits_layer_names_fails(tmp_path):
    gds = build_gds(tmp_path)
    r = run_lef(tmp_path, gds, tech=tech_lef(tmp_path / "t.lef", LAYERS[:-1]))
    assert r.returncode == 1 and "no ROUTING layer TopMetal2" in r.stderr


def test_the_kits_tech_lef_has_the_layer_names():
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set: the kit's technology LEF can't be read"
    tech = os.path.join(pdk, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
    r = subprocess.run([PY, "-c", f"import sys; sys.path.insert(0, {os.path.dirname(LEF_PY)!r}); import lef; "
                        f"print(' '.join(lef.kit_routing_layers({tech!r}))); lef.check_layer_names({tech!r})"],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert r.stdout.split() == LAYERS
