"""Leakage budget and the idle macro's cell check"""

from pathlib import Path

import numpy as np
import pytest

from ciestor import blockrun, leakage, march, waves

import storage_waves

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.98


def test_error_in_both_directions():
    assert leakage.error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert leakage.error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert leakage.error_pct(100.0, 90.0) == pytest.approx(100 / 9)
    with pytest.raises(leakage.LeakageError):
        leakage.error_pct(100.0, 0.0)


def macro_file(path, flipped=(), drop=None, when_flipped=40e-9):
    """A wrdata file of the idle macro with every cell on the checkerboard, some flipped late."""
    time = np.linspace(0.0, 40e-9, 9)
    names = ["time", "time", "i(varray)", "v(vdd_array)"]
    columns = [time, time, np.full_like(time, -1e-9), np.full_like(time, VDD)]
    return storage_waves.write_with_cells(path, names, columns, "leakage", march.PRESETS["leakage"][1], VDD,
                                          flipped, when_flipped, drop)


def test_checkerboard_holds(tmp_path):
    print("checking a macro run whose cells all hold")
    columns = waves.read(macro_file(tmp_path / "macro.txt"))
    assert leakage.check_cells(columns) == []


def test_flipped_cell_at_the_window_end_is_found(tmp_path):
    print("checking that a cell flipped at the end of the window is reported")
    columns = waves.read(macro_file(tmp_path / "macro.txt", flipped=[(15, 15)]))
    problems = leakage.check_cells(columns)
    assert len(problems) == 1 and "15,15" in problems[0] and "40 ns" in problems[0]


def test_missing_node_fails(tmp_path):
    columns = waves.read(macro_file(tmp_path / "macro.txt", drop="xarray.xr3c4_qb"))
    with pytest.raises(waves.WaveError, match="xr3c4"):
        leakage.check_cells(columns)


def test_run_shorter_than_the_window_fails(tmp_path):
    columns = waves.read(macro_file(tmp_path / "macro.txt"))
    columns = {name: values[:-2] for name, values in columns.items()}
    with pytest.raises(leakage.LeakageError, match="does not reach 40 ns"):
        leakage.check_cells(columns)


def test_preset_names_every_cell_once_by_its_flat_name():
    lines = march.preset("leakage").splitlines()
    presets = [line for line in lines if line.startswith(".ic")]
    assert len(presets) == 256
    assert ".ic v(xarray.xr0c0_qb)={vdd} v(xarray.xr0c0_q)=0" in presets
    assert ".ic v(xarray.xr0c1_q)={vdd} v(xarray.xr0c1_qb)=0" in presets
    assert "i(vground_array)" in march.saves("leakage")


def test_cell_share_known_answer():
    print("256 cells of 0.01 nA against an array ground of 2.56 and 2.8 nA")
    assert leakage.cell_error_pct(0.01, 2.56) == pytest.approx(0.0, abs=1e-9)
    assert leakage.cell_error_pct(0.01, 2.8) == pytest.approx(100 * 0.24 / 2.8)


def test_cell_share_in_both_directions():
    assert leakage.cell_error_pct(0.011, 2.56) == pytest.approx(10.0)
    assert leakage.cell_error_pct(0.009, 2.56) == pytest.approx(10.0)
    assert leakage.cell_error_pct(0.01, 2.56 * 1.1) == pytest.approx(100 * 0.1 / 1.1)


def test_cell_share_of_a_single_cell_is_caught():
    # One cell's current in place of the array's is off by a factor of 256
    assert leakage.cell_error_pct(0.01 / 256, 2.56) == pytest.approx(100 * 255 / 256)


def test_cell_share_against_no_array_current_fails():
    with pytest.raises(leakage.LeakageError):
        leakage.cell_error_pct(0.01, 0.0)
    with pytest.raises(leakage.LeakageError):
        leakage.cell_error_pct(0.01, float("nan"))


def test_idle_bench_fails_outside_the_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert leakage.main() == 1
    assert "ERROR" in capsys.readouterr().out


def test_idle_macro_refuses_the_schematic_array(tmp_path):
    with pytest.raises(leakage.LeakageError, match="no extracted"):
        leakage.run_macro(tmp_path / "header.spice", CASES / "cells_schematic.spice", tmp_path)


# Sleep terms
SLEEP_BLOCKS = {"i_cell_na": 0.002, "i_column_na": 0.003, "i_row_idle_na": 0.004, "i_row_na": 0.005,
                "i_predecoder_na": 0.006, "i_clock_gen_na": 0.007, "i_column_sleep_na": 0.05, "i_row_sleep_na": 0.0001,
                "i_predecoder_sleep_na": 0.0003, "i_clock_gen_sleep_na": 0.0011, "i_header_na": 0.04}


def test_sleep_sum_known_answer():
    blocks = {"i_cell_na": 0.001, "i_column_sleep_na": 0.01, "i_row_sleep_na": 0.0001, "i_clock_sleep_na": 0.002,
              "i_header_na": 0.03}
    print("256 cells of 1 pA, 16 columns of 10 pA, 16 row drivers of 0.1 pA, 2 pA of clock and 30 pA of header")
    assert leakage.sleep_sum(blocks) == pytest.approx(0.256 + 0.16 + 0.0016 + 0.002 + 0.03)


def test_sleep_sum_leaves_out_the_awake_terms():
    blocks = {**SLEEP_BLOCKS, "i_clock_sleep_na": 0.0017}
    awake = {**blocks, "i_column_na": 100.0, "i_row_na": 100.0, "i_clock_na": 100.0}
    assert leakage.sleep_sum(awake) == pytest.approx(leakage.sleep_sum(blocks))


def test_sleep_sum_without_a_term_fails():
    blocks = {**SLEEP_BLOCKS, "i_clock_sleep_na": 0.0017}
    del blocks["i_header_na"]
    with pytest.raises(KeyError):
        leakage.sleep_sum(blocks)


def test_blocks_count_the_clock_and_the_sleep_current(tmp_path, monkeypatch):
    print("checking the sums that the block run adds to the deck's figures")
    monkeypatch.setattr(blockrun, "run", lambda deck, place: dict(SLEEP_BLOCKS))
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    found = leakage.run_blocks(header, CASES / "cells_extracted.spice", tmp_path)
    assert found["i_clock_na"] == pytest.approx(0.007 + 2 * 0.006)
    assert found["i_clock_sleep_na"] == pytest.approx(0.0011 + 2 * 0.0003)
    assert found["i_sleep_na"] == pytest.approx(256 * 0.002 + 16 * 0.05 + 16 * 0.0001 + 0.0017 + 0.04)
    assert set(leakage.PARAMETERS) <= set(found)


@pytest.mark.parametrize("figure", leakage.SLEEP_FIGURES)
def test_blocks_without_a_sleep_figure_fail(tmp_path, monkeypatch, figure):
    blocks = {name: value for name, value in SLEEP_BLOCKS.items() if name != figure}
    monkeypatch.setattr(blockrun, "run", lambda deck, place: blocks)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    with pytest.raises(blockrun.BlockRunError, match=figure):
        leakage.run_blocks(header, CASES / "cells_extracted.spice", tmp_path)


def test_block_deck_prints_every_sleep_figure():
    printed = " ".join(line for line in (leakage.BENCHES / "leakage_blocks.sp").read_text().splitlines()
                       if line.startswith("print "))
    assert all(f" {figure}" in printed for figure in leakage.SLEEP_FIGURES + leakage.BLOCK_FIGURES)
