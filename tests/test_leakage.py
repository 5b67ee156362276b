"""Leakage budget and the idle macro's cell check"""

from pathlib import Path

import numpy as np
import pytest

from ciestor import leakage, march, waves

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
    for row in range(16):
        for column in range(16):
            bit = march.PRESETS["leakage"][1](row, column)
            q = np.full_like(time, VDD * bit)
            if (row, column) in flipped:
                q = np.where(time >= when_flipped, VDD * (1 - bit), q)
            for node, value in (("q", q), ("qb", VDD - q)):
                name = march.storage_node("leakage", row, column, node)
                if name != drop:
                    names.append(f"v({name})")
                    columns.append(value)
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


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
