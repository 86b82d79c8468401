"""Tests of layout/rules.py (LU.b and TM2.bR as the kit's rule table words them) on small GDS built here.

layout/rules.py runs in $PYTHON_EXE (the Python with the klayout module), as `make rules-check` runs it; so do the
GDS builders here, as subprocesses. Each case is a few boxes in um on the kit's layers: Activ 1/0, pSD 14/0,
NWell 31/0, TopMetal2 134/0, IND 27/0. A missing klayout module fails the tests.
"""
import os
import subprocess
import textwrap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RULES_PY = os.path.join(ROOT, "layout", "rules.py")
PY = os.environ.get("PYTHON_EXE") or "python3"

BUILD = textwrap.dedent("""
    import sys
    import klayout.db as db
    ly = db.Layout(); ly.dbu = 0.001
    top = ly.create_cell("t")
    for (l, d, x1, y1, x2, y2) in BOXES:
        top.shapes(ly.layer(l, d)).insert(db.DBox(x1, y1, x2, y2))
    ly.write(sys.argv[1])
""")
ACT, PSD, NWELL, TM2, IND = (1, 0), (14, 0), (31, 0), (134, 0), (27, 0)


def run(tmp_path, boxes):
    """layout/rules.py on a cell 't' of the given boxes ((layer, datatype), x1, y1, x2, y2); its exit code and
    its findings (the lines naming a rule)."""
    gds = tmp_path / "t.gds"
    script = tmp_path / "build.py"
    flat = [(ld[0], ld[1], *b) for ld, *b in boxes]
    script.write_text(BUILD.replace("BOXES", repr(flat)))
    r = subprocess.run([PY, str(script), str(gds)], capture_output=True, text=True)
    assert r.returncode == 0, f"{PY} could not build the test GDS (klayout module missing?): {r.stderr}"
    r = subprocess.run([PY, RULES_PY, "t", "--gds", str(tmp_path / "{cell}.gds")], capture_output=True, text=True)
    assert "Traceback" not in r.stderr, r.stderr
    found = [line for line in r.stdout.splitlines() if ":drc:" in line]
    return r.returncode, found


def tie(x1, y1, x2, y2):
    return [(ACT, x1, y1, x2, y2), (PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)]


# --- LU.b -------------------------------------------------------------------------------------------------------

def test_lu_b_cases(tmp_path):
    # a 40 um N+ Activ whose left end is 1 um from a tie: its right part lies beyond the tie's 20 um (the kit
    # deck's not_interacting form passes it, as the Activ touches the grown tie)
    rc, found = run(tmp_path, [(ACT, 0, 0, 40, 4)] + tie(-2, 0, -1, 4))
    assert rc == 1 and len(found) == 1 and "t:drc:t/LU.b" in found[0], found
    rc, found = run(tmp_path, [(ACT, 0, 0, 40, 4)] + tie(0, 5, 40, 5.6))       # a tie along its whole length
    assert rc == 0 and not found, found
    rc, found = run(tmp_path, [(ACT, 0, 0, 36, 4)] + tie(-2, 0, -1, 4) + tie(37, 0, 38, 4))   # one at each end
    assert rc == 0 and not found, found
    rc, found = run(tmp_path, [(ACT, 0, 0, 40, 4), (NWELL, -1, -1, 41, 5)] + tie(-40, 0, -39, 4))   # in NWell
    assert rc == 0 and not found, found
    rc, found = run(tmp_path, [(ACT, 0, 0, 4, 4)])                               # no tie in the cell at all
    assert rc == 1 and len(found) == 1 and "LU.b" in found[0], found


# --- TM2.bR -----------------------------------------------------------------------------------------------------

def u_shape(gap, run, w1=6.0, w2=6.0):
    """Two TopMetal2 arms w1 and w2 wide, gap apart over run um, joined by a bar at the bottom (one polygon)."""
    return [(TM2, 0, 0, w1, run + 10), (TM2, w1 + gap, 0, w1 + gap + w2, run + 10), (TM2, 0, 0, w1 + gap + w2, 10)]


def test_tm2_br_cases(tmp_path):
    rc, found = run(tmp_path, u_shape(3.0, 60.0))                    # a notch of one polygon, 3 um over 60 um
    assert rc == 1 and len(found) == 1 and "t:drc:t/TM2.bR" in found[0] and "3.00 um" in found[0], found
    rc, found = run(tmp_path, u_shape(5.0, 60.0))                    # 5 um: met
    assert rc == 0 and not found, found
    rc, found = run(tmp_path, u_shape(3.0, 40.0))                    # a run of 40 um: not the rule's
    assert rc == 0 and not found, found
    rc, found = run(tmp_path, [(TM2, 0, 0, 6, 70), (TM2, 9, 0, 11, 70)])  # two polygons, one wide: a space
    assert rc == 1 and len(found) == 1 and "TM2.bR" in found[0], found
    rc, found = run(tmp_path, [(TM2, 0, 0, 4.5, 70), (TM2, 7.5, 0, 12, 70)])   # both 4.5 um: narrow lines
    assert rc == 0 and not found, found
    rc, found = run(tmp_path, u_shape(3.0, 60.0) + [(IND, -1, -1, 16, 71)])    # within IND
    assert rc == 0 and not found, found


def test_missing_gds_fails(tmp_path):
    r = subprocess.run([PY, RULES_PY, "t", "--gds", str(tmp_path / "{cell}.gds")], capture_output=True, text=True)
    assert r.returncode == 1 and "no GDS" in r.stdout
