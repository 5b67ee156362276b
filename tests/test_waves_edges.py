"""Waveform reading and edge times"""

from pathlib import Path

import numpy as np
import pytest

from ciestor import edges, waves

CASES = Path(__file__).parent / "cases"


# Read a wrdata file
def test_reads_columns_by_name():
    columns = waves.read(CASES / "two_columns.txt")
    assert list(columns) == ["time", "out", "in"]
    assert columns["out"][2] == 0.0 and columns["in"][2] == 1.8


def test_scale_written_twice_is_read_once():
    columns = waves.read(CASES / "scale_twice.txt")
    assert list(columns) == ["time", "a"]
    assert columns["a"][1] == 1.5


def test_scale_written_again_among_the_vectors_is_read_once():
    columns = waves.read(CASES / "scale_later.txt")
    assert list(columns) == ["time", "a", "b"]
    assert columns["b"][1] == 0.4


@pytest.mark.parametrize("name", ["garbled_number.txt", "short_line.txt", "absent.txt", "scale_twice_differs.txt",
                                  "scale_later_differs.txt"])
def test_bad_files_fail(name):
    with pytest.raises(waves.WaveError):
        waves.read(CASES / name)


def test_missing_column_fails():
    with pytest.raises(waves.WaveError):
        waves.column(waves.read(CASES / "two_columns.txt"), "dout")


# Crossings of a ramp with a known answer
TIME = np.linspace(0, 10e-9, 101)
RAMP = np.clip((TIME - 2e-9) / 4e-9, 0, 1) * 1.8     # 0 at 2 ns, 1.8 V at 6 ns


def test_rising_crossing_of_a_ramp():
    assert edges.crossing(TIME, RAMP, 0.9, 1) == pytest.approx(4e-9, abs=1e-13)
    assert edges.crossing(TIME, RAMP, 0.45, 1) == pytest.approx(3e-9, abs=1e-13)


def test_falling_crossing_is_not_a_rising_one():
    with pytest.raises(edges.EdgeError):
        edges.crossing(TIME, RAMP, 0.9, -1)
    assert edges.crossing(TIME, 1.8 - RAMP, 0.9, -1) == pytest.approx(4e-9, abs=1e-13)


def test_window_starts_after_an_edge():
    pulse = np.where((TIME > 2e-9) & (TIME < 5e-9), 1.8, 0.0)
    with pytest.raises(edges.EdgeError):
        edges.crossing(TIME, pulse, 0.9, 1, after=6e-9)


def test_delay_between_two_ramps():
    later = np.clip((TIME - 5e-9) / 2e-9, 0, 1) * 1.8   # 50% at 6 ns
    assert edges.delay(TIME, RAMP, 1.8 - later, 0.9, 0.9, 1, -1) == pytest.approx(2e-9, abs=1e-13)
    # swapped cause and effect finds no crossing after the cause
    with pytest.raises(edges.EdgeError):
        edges.delay(TIME, later, RAMP, 0.9, 0.9, 1, 1)


def test_meeting_of_two_nodes():
    falling = 1.8 - RAMP
    assert edges.meeting(TIME, falling, RAMP) == pytest.approx(4e-9, abs=1e-13)
    assert edges.meeting(TIME, RAMP, falling) == pytest.approx(4e-9, abs=1e-13)


def test_meeting_needs_a_crossing():
    with pytest.raises(edges.EdgeError):
        edges.meeting(TIME, RAMP + 0.1, RAMP)


def test_lowest_in_window():
    dip = 1.8 - 0.5 * np.exp(-((TIME - 5e-9) / 1e-9) ** 2)
    assert edges.lowest(TIME, dip, 3e-9, 7e-9) == pytest.approx(1.3, abs=1e-3)
    assert edges.lowest(TIME, dip, 7e-9, 9e-9) > 1.79


def test_lowest_outside_the_run_fails():
    with pytest.raises(edges.EdgeError):
        edges.lowest(TIME, RAMP, 8e-9, 12e-9)


# Nodes inside an extracted cell
def test_flat_names_from_the_node_upward():
    assert waves.flat_names("v(xdut.xarray.xr15c15.q)") == [
        "xdut.xarray.xr15c15.q", "xdut.xarray.xr15c15_q", "xdut.xarray_xr15c15_q", "xdut_xarray_xr15c15_q"]


def test_column_finds_the_flattened_node():
    columns = {"time": [0, 1], "xarray.xr0c0_q": [0.0, 1.8], "xarray.xr0c1.q": [1.8, 0.0]}
    assert list(waves.column(columns, "xarray.xr0c0.q")) == [0.0, 1.8]
    assert list(waves.column(columns, "xarray.xr0c1.q")) == [1.8, 0.0]


def test_column_with_two_flattened_matches_fails():
    columns = {"xarray.xr0c0_q": [0.0], "xarray_xr0c0_q": [1.0]}
    with pytest.raises(waves.WaveError):
        waves.column(columns, "xarray.xr0c0.q")


def test_column_that_is_not_there_fails():
    with pytest.raises(waves.WaveError):
        waves.column({"time": [0, 1]}, "xarray.xr0c0.q")
