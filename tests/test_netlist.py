"""Which array a bench simulated."""

from pathlib import Path

import pytest

from ciestor import netlist

CASES = Path(__file__).parent / "cases"


def test_schematic_array_is_told_apart():
    assert netlist.array_source(CASES / "cells_schematic.spice") == "schematic"


def test_extracted_array_is_told_apart():
    assert netlist.array_source(CASES / "cells_extracted.spice") == "extracted"


def test_mark_above_another_subcircuit_does_not_count():
    assert netlist.array_source(CASES / "cells_mark_elsewhere.spice") == "schematic"


def test_netlist_without_the_array_fails():
    with pytest.raises(ValueError):
        netlist.array_source(CASES / "cells_no_array.spice")


def test_missing_netlist_fails():
    with pytest.raises(ValueError):
        netlist.array_source(CASES / "no_such_cells.spice")


def test_schematic_figures_of_extracted_rows_are_renamed():
    figures = {"read_ns": 1.2, "rbl1_margin_v": 0.4, "sense_trip_v": 1.0}
    names = ("read_ns", "rbl1_margin_v")
    assert netlist.extracted_names(figures, names, "schematic") == {
        "read_ns_schematic": 1.2, "rbl1_margin_v_schematic": 0.4, "sense_trip_v": 1.0}
    assert netlist.extracted_names(figures, names, "extracted") == figures
