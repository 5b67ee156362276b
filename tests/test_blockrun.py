"""Deck composition and figure parsing of the block runs"""

from pathlib import Path

import pytest

from ciestor import blockrun, modelparams

CASES = Path(__file__).parent / "cases"


def test_figures_known_lines():
    text = "Circuit: x\nread_ns = 1.234e+00\n  t_wl = -5e-10\nnote: a = b\nwidth = 3\n"
    assert blockrun.figures(text) == {"read_ns": 1.234, "t_wl": -5e-10, "width": 3.0}


def test_figures_garbled_number_is_not_a_figure():
    assert blockrun.figures("read_ns = 1.2.3\nread_ns = abc\n") == {}


def test_require_names_the_missing_figure():
    with pytest.raises(blockrun.BlockRunError, match="t_sense_ns"):
        blockrun.require({"t_bitline_ns": 1.0}, ["t_bitline_ns", "t_sense_ns"], "deck")


def test_compose_places_header_and_netlist_after_title(tmp_path):
    deck = tmp_path / "benches" / "block.sp"
    deck.parent.mkdir()
    (deck.parent / "part.sp").write_text("* part\n")
    deck.write_text("Block title\n.include part.sp\nv1 a 0 1\n.end\n")
    out = blockrun.compose(deck, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run" / "block.sp",
                           extra=[".param x=1"])
    lines = out.read_text().splitlines()
    assert lines[0] == "Block title"
    assert lines[1].endswith("header.spice") and lines[2].endswith("cells.spice")
    assert lines[3] == ".param x=1"
    assert lines[4] == f".include {(deck.parent / 'part.sp').resolve()}"


def test_compose_fails_on_a_missing_include(tmp_path):
    deck = tmp_path / "block.sp"
    deck.write_text("Block title\n.include nowhere.sp\n")
    with pytest.raises(blockrun.BlockRunError, match="nowhere.sp"):
        blockrun.compose(deck, "h", "n", tmp_path / "out.sp")


def test_signoff_files_fail_outside_the_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(blockrun.BlockRunError, match="SIGNOFF_HEADER"):
        blockrun.signoff_files()


def values(scale=1.0):
    """Distinct made-up values: the model's above 0, the search's boundaries a little below it."""
    found = {name: scale * (index + 1) for index, (name, _, _) in enumerate(modelparams.PARAMETERS)}
    found.update({name: -0.01 * scale * (index + 1) for index, (name, _, _) in enumerate(modelparams.BOUNDARIES)})
    return found


def test_parameters_round_trip(tmp_path):
    path = modelparams.write(tmp_path / "tt.svh", "tt", values(0.5), "written by a test")
    assert modelparams.read(path) == values(0.5)
    assert "localparam real T_WORDLINE_NS = 0.5;" in path.read_text()


def test_parameters_refuse_a_missing_or_negative_value(tmp_path):
    partial = values()
    del partial["t_oh_ns"]
    with pytest.raises(modelparams.ParameterError, match="t_oh_ns"):
        modelparams.write(tmp_path / "a.svh", "tt", partial, "test")
    negative = values()
    negative["i_row_na"] = -1.0
    with pytest.raises(modelparams.ParameterError, match="i_row_na"):
        modelparams.write(tmp_path / "b.svh", "tt", negative, "test")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("= 2;", "= 2x;"), "not a parameter line"),
    (lambda text: text + "localparam real T_SU_NS = 1;\n", "given twice"),
    (lambda text: "\n".join(line for line in text.splitlines() if "I_CLOCK_NA" not in line), "i_clock_na"),
    (lambda text: "\n".join(line for line in text.splitlines() if "BOUNDARY_DATA_WE_HOLD_NS" not in line),
     "boundary_data_we_hold_ns"),
    (lambda text: text.replace("BOUNDARY_ADDRESS_A_SETUP_NS = -0.01;", "BOUNDARY_ADDRESS_A_SETUP_NS = -0.0.1;"),
     "not a parameter line"),
])
def test_parameters_garbled_file_fails(tmp_path, change, message):
    path = modelparams.write(tmp_path / "tt.svh", "tt", values(), "test")
    path.write_text(change(path.read_text()))
    with pytest.raises(modelparams.ParameterError, match=message):
        modelparams.read(path)


def test_parameters_allow_zero_setup_and_hold_only(tmp_path):
    zero = values()
    zero["t_su_ns"] = zero["t_h_ns"] = 0.0
    assert modelparams.read(modelparams.write(tmp_path / "a.svh", "tt", zero, "test"))["t_h_ns"] == 0.0
    zero["t_oh_ns"] = 0.0
    with pytest.raises(modelparams.ParameterError, match="t_oh_ns"):
        modelparams.write(tmp_path / "b.svh", "tt", zero, "test")
