"""Which array a bench simulated."""

from pathlib import Path

import pytest

from ciestor import netlist

CASES = Path(__file__).parent / "cases"


def test_schematic_deck_is_told_apart():
    assert netlist.array_source(CASES / "deck_schematic.sp") == "schematic"


def test_extracted_deck_is_told_apart():
    assert netlist.array_source(CASES / "deck_extracted.sp") == "extracted"


def test_missing_deck_fails():
    with pytest.raises(ValueError):
        netlist.array_source(CASES / "no_such_deck.sp")


def test_schematic_figures_of_extracted_rows_are_renamed():
    figures = {"read_ns": 1.2, "rbl1_margin_v": 0.4}
    assert netlist.extracted_names(figures, ("read_ns",), "schematic") == {"read_ns_schematic": 1.2, "rbl1_margin_v": 0.4}
    assert netlist.extracted_names(figures, ("read_ns",), "extracted") == figures
