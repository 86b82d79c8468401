"""The arrangement of the configurations that review J5 asks for: signoff/lna.toml keeps the six leaves listed,
each with its layout, so that every locked row's bench holds the leaf it names (a listed parent would hide its
children's layouts); the placed and wired core and the deliverable are judged in configurations of their own,
each at the locked corners; make test runs every configuration."""
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LEAVES = ["lna_bias", "lna_mirror", "lna_cg", "lna_cs", "lna_decap", "lna_esd"]
OWN = {"lna_cg": "lna_cg", "lna_cs": "lna_cs", "lna_mirror": "lna_mirror", "lna_esd": "lna_esd",
       "lna_bias": "lna_bias", "lna_decap": "lna_decap", "lna_core": "lna_core", "lna_ip": "lna_ip"}


def conf(name):
    return tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())


def cells_of(entry):
    c = entry.get("cell", [])
    return [c] if isinstance(c, str) else list(c)


def test_the_whole_amplifier_lists_the_six_leaves_each_drawn():
    c = conf("lna")
    assert c["library"]["cells"] == LEAVES
    drawn = {e["name"]: e for e in c["cell"]}
    # lna_bias is simulated from its schematic only while signoff/pending says why (bias-extracted)
    pending = (ROOT / "signoff" / "pending").read_text()
    expected = [x for x in LEAVES if x != "lna_bias" or "\nbias-extracted " not in "\n" + pending]
    assert sorted(drawn) == sorted(expected)
    for leaf in expected:
        assert drawn[leaf]["layout"] == f"build/gds/{leaf}.gds"
    assert drawn["lna_esd"]["extracted"] == "build/extracted/lna_esd.spice"   # Magic can't extract its devices


def test_every_bench_and_row_names_only_listed_leaves():
    c = conf("lna")
    for entry in c.get("bench", []):
        assert cells_of(entry) and set(cells_of(entry)) <= set(LEAVES), entry["name"]
    for entry in c.get("spec", []):                      # a row names the leaf its bench must hold, or none
        assert set(cells_of(entry)) <= set(LEAVES), entry["name"]
    assert "lna_core" not in str(c["library"]) and "lna_ip" not in str(c["library"])


def test_each_drawn_cell_has_its_own_configuration_at_the_locked_corners():
    for name, cell in OWN.items():
        c = conf(name)
        assert c["kind"] == "analog" and c["library"]["cells"] == [cell], name
        assert c["include"] == "signoff/corners.toml", name
        assert c.get("spec"), f"{name}: no row on the block"


def test_make_test_runs_every_configuration():
    make = (ROOT / "Makefile").read_text()
    configs = re.search(r"^CONFIGS := (.*?)\n(?!\s)", make, re.S | re.M).group(1).replace("\\\n", " ").split()
    assert sorted(configs) == sorted(["signoff/lna.toml"] + [f"signoff/{n}.toml" for n in OWN])
