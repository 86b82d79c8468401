"""How the generated records name their netlists (plots.runs.netlist_words)."""
import pytest

from plots import runs


def test_every_leaf_extracted():
    assert runs.netlist_words(["lna_bias", "lna_cg"], []) == "extracted leaves, all of them (lna_bias, lna_cg)"


def test_extracted_and_schematic_rest():
    assert runs.netlist_words(["lna_cg"], ["lna_bias", "lna_decap"]) == \
        "extracted core (lna_cg), schematic lna_bias and lna_decap"
    assert runs.netlist_words(["lna_cg"], ["lna_bias"]) == "extracted core (lna_cg), schematic lna_bias"


def test_nothing_drawn_fails():
    with pytest.raises(runs.RunError):
        runs.netlist_words([], ["lna_bias"])
