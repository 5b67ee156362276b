"""Sleep benches: stimulus, wake, entry and sleep current on waveforms with known answers"""

from pathlib import Path

import numpy as np
import pytest

from ciestor import edges, march, sleep, waves

import storage_waves

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
T_WAKE, T_OH = 8.0, 1.5
STEP = 0.01e-9


def ramp(time, start, stop, low, high):
    """low before start, high after stop, a straight line between."""
    return low + (high - low) * np.clip((time - start) / (stop - start), 0.0, 1.0)


def pulse(time, start, stop, height):
    """0 outside the window, a triangle of the given height inside it."""
    middle = (start + stop) / 2
    return height * np.clip(1 - np.abs(time - middle) / (middle - start), 0.0, None)


def cells(columns, time, rows_after=(), flipped=()):
    """Storage nodes on the checkerboard; rows_after holds (row, word, from) writes, flipped (row, column, from)."""
    for row in range(march.ROWS):
        for column in range(march.COLUMNS):
            bit = np.full(time.size, float((row + column) & 1))
            for written_row, word, start in rows_after:
                if written_row == row:
                    bit = np.where(time >= start, float(word >> column & 1), bit)
            for flipped_row, flipped_column, start in flipped:
                if (flipped_row, flipped_column) == (row, column):
                    bit = np.where(time >= start, 1 - bit, bit)
            columns[f"xdut.xarray.xr{row}c{column}_q"] = VDD * bit
            columns[f"xdut.xarray.xr{row}c{column}_qb"] = VDD * (1 - bit)


def wake_columns(slow_column=15, slow_ns=2.0, bumps=(("xdut.wl7", 6.0, 0.05),), vddp_top=VDD,
                 misread=None, flipped=(), idle=3e-9):
    """A wake with known answers: t_wake 4.75 ns, 2 pC and 2 mA on wake, droops of 40 and 60 mV."""
    plan = sleep.Plan("wake", T_WAKE, T_OH)
    time = np.arange(0.0, plan.stop * 1e-9 + STEP / 2, STEP)
    ns = time * 1e9
    columns = {"time": time}

    # SLEEP falls at 3.1 ns at 50 %, CLK rises and falls at each cycle's edges
    columns["sleep"] = ramp(ns, 3.0, 3.2, VDD, 0.0)
    clock = np.zeros(time.size)
    for index in range(len(plan.cycles)):
        clock = np.maximum(clock, ramp(ns, plan.rising(index), plan.rising(index) + 0.1, 0, VDD)
                           - ramp(ns, plan.capture(index), plan.capture(index) + 0.1, 0, VDD))
    columns["clk"] = clock

    # VDDP from 0 at 3.1 ns to its top at 8.1 ns, with dips in the first read and in the write
    vddp = ramp(ns, 3.1, 8.1, 0.0, vddp_top)
    vddp -= pulse(ns, plan.rising(0) + 0.5, plan.rising(0) + 1.5, 0.040)
    vddp -= pulse(ns, plan.rising(2) + 0.5, plan.rising(2) + 1.5, 0.060)
    columns["xdut.xperiphery.vddp"] = vddp
    columns["vdd"] = np.full(time.size, VDD)

    # The supply gives its idle current and a 2 pC triangle of 2 mA from 3.1 to 5.1 ns
    columns["vmacro#branch"] = -(idle + pulse(ns, 3.1, 5.1, 2e-3))

    # Word lines: the accessed lines in their cycles, and the bumps
    for name in sleep.line_names():
        columns[name] = np.zeros(time.size)
    for index, cycle in enumerate(plan.cycles):
        name = f"xdut.{'wl' if cycle.kind == 'write' else 'rwl'}{cycle.address}"
        columns[name] = columns[name] + ramp(ns, plan.rising(index) + 0.3, plan.rising(index) + 0.4, 0, VDD) \
            - ramp(ns, plan.capture(index) + 0.1, plan.capture(index) + 0.2, 0, VDD)
    for name, when, share in bumps:
        columns[name] = columns[name] + pulse(ns, when - 0.5, when + 0.5, share * VDD)

    # DOUT falls for each 0 read, 50 % at CLK's 50 % plus the delay; the flip-flops hold it
    for column in range(march.COLUMNS):
        dout, flop = np.full(time.size, VDD), np.zeros(time.size)
        for index, cycle in enumerate(plan.cycles):
            if cycle.kind != "read":
                continue
            bit = cycle.word >> column & 1
            if misread == (index, column):
                bit = 1 - bit
            if not bit:
                delay = slow_ns if column == slow_column else 1.5
                middle = plan.rising(index) + 0.05 + delay
                dout = np.minimum(dout, ramp(ns, middle - 0.05, middle + 0.05, VDD, 0.0)
                                  + ramp(ns, plan.capture(index) + 0.5, plan.capture(index) + 0.6, 0.0, VDD))
            inside = (ns >= plan.capture(index) + 0.1) & (ns < plan.capture(index) + march.PERIOD_NS)
            flop[inside] = VDD * bit
        columns[f"dout{column}"], columns[f"q{column}"] = dout, flop

    cells(columns, time, [(sleep.WAKE_ROW, plan.cycles[2].word, (plan.rising(2) + 0.5) * 1e-9)], flipped)
    return columns, plan


def entry_columns(stuck=None, bumps=(("xdut.wl3", 15.0, 0.08),)):
    """An entry with known answers: DOUT below 10 % 0.95 ns after SLEEP at 50 %."""
    plan = sleep.Plan("entry", T_WAKE, T_OH)
    time = np.arange(0.0, plan.stop * 1e-9 + STEP / 2, STEP)
    ns = time * 1e9
    rise = plan.capture(0) + T_OH
    columns = {"time": time, "clk": ramp(ns, 2.0, 2.1, 0, VDD) - ramp(ns, 12.0, 12.1, 0, VDD),
               "sleep": ramp(ns, rise, rise + 0.1, 0.0, VDD), "xdut.xperiphery.vddp": np.full(time.size, VDD)}
    for name in sleep.line_names():
        columns[name] = np.zeros(time.size)
    columns["xdut.rwl15"] = ramp(ns, 2.3, 2.4, 0, VDD) - ramp(ns, 12.1, 12.2, 0, VDD)
    for name, when, share in bumps:
        columns[name] = columns[name] + pulse(ns, when - 0.5, when + 0.5, share * VDD)

    # Zeros fall in the read and rise after it, then every DOUT falls to 0 from 0.05 ns after SLEEP at 50 %
    word = plan.cycles[0].word
    for column in range(march.COLUMNS):
        dout = np.full(time.size, VDD)
        if not word >> column & 1:
            dout = ramp(ns, 3.5, 3.6, VDD, 0.0) + ramp(ns, 13.0, 13.4, 0.0, VDD)
        dout = np.minimum(dout, ramp(ns, rise + 0.1, rise + 1.1, VDD, 0.0))
        if column == stuck:
            dout = np.maximum(dout, 0.6 * VDD * (ns > rise))
        columns[f"dout{column}"] = dout
        columns[f"q{column}"] = VDD * (word >> column & 1) * (ns >= 12.1)
    cells(columns, time)
    return columns, plan


# Timing from the committed parameters
PARAMS = CASES / "model_params.svh"


def test_corner_timing_reads_both_figures():
    assert sleep.corner_timing(PARAMS) == (6.93, 0.561)


def edited_params(folder, old, new):
    text = PARAMS.read_text()
    assert old in text
    path = folder / "params.svh"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("localparam real T_WAKE_NS = 6.93;", "// no wake time", "has no t_wake_ns"),
    ("localparam real T_WAKE_NS = 6.93;", "localparam real T_WAKE_NS = 6.93;\nlocalparam real T_WAKE_NS = 7.0;", "twice"),
    ("localparam real T_WAKE_NS = 6.93;", "localparam real T_WAKE_NS = 0;", "outside"),
])
def test_missing_or_bad_timing_fails(tmp_path, old, new, message):
    print(f"checking that a parameter file with {new!r} fails")
    with pytest.raises(sleep.SleepError, match=message):
        sleep.corner_timing(edited_params(tmp_path, old, new))


def test_absent_parameter_file_fails(tmp_path):
    with pytest.raises(sleep.SleepError, match="no parameter file"):
        sleep.corner_timing(tmp_path / "absent.svh")


# Stimulus
def source(lines, name):
    return next(line for line in lines if line.startswith(f"{name} "))


def test_wake_starts_from_a_collapsed_vddp_and_clocks_t_wake_after_sleep():
    lines = sleep.Plan("wake", T_WAKE, T_OH).stimulus()
    assert ".ic v(xdut.xperiphery.vddp)=0" in lines
    assert "3n {vdd} 3.1n 0" in source(lines, "vssleep")
    assert f"{sleep.SLEEP_EDGE_NS + T_WAKE:g}n 0 {sleep.SLEEP_EDGE_NS + T_WAKE + 0.1:g}n {{vdd}}" in source(lines, "vsclk")

    # The first read's address and enable stand from the start
    assert source(lines, "vsre").startswith("vsre sre 0 pwl(0n {vdd}")
    assert source(lines, "vsa3").startswith("vsa3 sa3 0 pwl(0n {vdd}")


def test_entry_raises_sleep_toh_after_the_falling_edge_and_starts_awake():
    plan = sleep.Plan("entry", T_WAKE, T_OH)
    lines = plan.stimulus()
    assert not any(line.startswith(".ic") or line.startswith("vfine") for line in lines)
    rise = plan.capture(0) + T_OH
    assert f"{rise:g}n 0 {rise + 0.1:g}n {{vdd}}" in source(lines, "vssleep")


def test_wake_grid_covers_the_peak_and_the_first_read():
    plan = sleep.Plan("wake", T_WAKE, T_OH)
    grid = np.array(plan.grid())
    near_read = grid[(grid >= plan.first_rise) & (grid <= plan.first_rise + sleep.READ_GRID[0])]
    assert np.diff(near_read).max() == pytest.approx(sleep.READ_GRID[1])
    assert grid.min() == pytest.approx(sleep.SLEEP_EDGE_NS)
    assert np.diff(grid).max() <= sleep.WAKE_GRID_NS + 1e-9


def test_unknown_case_fails():
    with pytest.raises(sleep.SleepError):
        sleep.Plan("doze", T_WAKE, T_OH)


# Wake
def test_wake_known_answers():
    print("checking the wake figures on a waveform with known answers")
    columns, plan = wake_columns()
    figures, wrong = sleep.measure_wake(columns, plan, VDD)
    assert wrong == set() and figures["cells_wrong"] == 0
    assert figures["t_wake_ns"] == pytest.approx(4.75, abs=0.01)
    assert figures["wake_gap_ns"] == pytest.approx(T_WAKE - 0.05, abs=0.01)
    assert figures["wake_edge_vddp_share"] == pytest.approx(1.0, abs=1e-6)
    assert figures["wordline_max_share"] == pytest.approx(0.05, abs=1e-3)
    assert figures["wake_read_ns"] == pytest.approx(2.0, abs=0.01)
    assert figures["wake_peak_ma"] == pytest.approx(2.0, rel=1e-3)
    assert figures["wake_charge_pc"] == pytest.approx(2.0, rel=1e-3)
    assert figures["wake_energy_pj"] == pytest.approx(2.0 * VDD, rel=1e-3)
    assert figures["droop_read_mv"] == pytest.approx(40.0, abs=0.5)
    assert figures["droop_write_mv"] == pytest.approx(60.0, abs=0.5)


def test_wake_charge_leaves_out_the_idle_current():
    columns, plan = wake_columns(idle=2e-6)
    figures = sleep.measure_wake(columns, plan, VDD)[0]
    assert figures["wake_charge_pc"] == pytest.approx(2.0, rel=1e-3)
    assert figures["wake_peak_ma"] == pytest.approx(2.002, rel=1e-3)


@pytest.mark.parametrize("column, delay", [(15, 2.0), (1, 2.6)])
def test_wake_read_takes_the_slowest_zero(column, delay):
    columns, plan = wake_columns(slow_column=column, slow_ns=delay)
    assert sleep.measure_wake(columns, plan, VDD)[0]["wake_read_ns"] == pytest.approx(delay, abs=0.01)


@pytest.mark.parametrize("bumps, expected", [((("xdut.wl7", 6.0, 0.05), ("xdut.rwl9", 8.0, 0.12)), 0.12),
                                             ((("xdut.wl7", 6.0, 0.12), ("xdut.rwl9", 8.0, 0.05)), 0.12)])
def test_highest_line_in_either_order(bumps, expected):
    columns, plan = wake_columns(bumps=bumps)
    assert sleep.measure_wake(columns, plan, VDD)[0]["wordline_max_share"] == pytest.approx(expected, abs=1e-3)


def test_access_after_the_first_edge_is_no_glitch():
    columns, plan = wake_columns(bumps=(("xdut.wl7", 60.0, 0.5),))
    assert sleep.measure_wake(columns, plan, VDD)[0]["wordline_max_share"] < 1e-3


def test_flipped_cell_and_misread_are_counted_once_each():
    print("checking that a flipped cell and a bit read wrong are counted")
    columns, plan = wake_columns(flipped=[(3, 4, 20e-9)], misread=(1, 2))
    figures, wrong = sleep.measure_wake(columns, plan, VDD)
    assert wrong == {(3, 4), (0, 2)} and figures["cells_wrong"] == 2


def test_cell_flipped_before_the_first_access_is_found_even_if_later_written():
    columns, plan = wake_columns(flipped=[(15, 0, 5e-9)])
    columns["xdut.xarray.xr15c0_q"] = np.where(columns["time"] >= (plan.rising(2) + 0.5) * 1e-9,
                                               VDD * (plan.cycles[2].word & 1), columns["xdut.xarray.xr15c0_q"])
    columns["xdut.xarray.xr15c0_qb"] = VDD - columns["xdut.xarray.xr15c0_q"]
    assert (15, 0) in sleep.measure_wake(columns, plan, VDD)[1]


def test_vddp_at_the_first_edge():
    columns, plan = wake_columns(vddp_top=0.97 * VDD)
    assert sleep.measure_wake(columns, plan, VDD)[0]["wake_edge_vddp_share"] == pytest.approx(0.97, abs=1e-6)


def test_vddp_that_never_wakes_fails():
    columns, plan = wake_columns(vddp_top=0.9 * VDD)
    with pytest.raises(edges.EdgeError):
        sleep.measure_wake(columns, plan, VDD)


def test_missing_dout_fails():
    columns, plan = wake_columns()
    del columns["dout5"]
    with pytest.raises(waves.WaveError, match="dout5"):
        sleep.measure_wake(columns, plan, VDD)


# Entry
def test_entry_known_answers():
    print("checking the entry figures on a waveform with known answers")
    columns, plan = entry_columns()
    figures, wrong = sleep.measure_entry(columns, plan, VDD)
    assert wrong == set() and figures["cells_wrong"] == 0
    assert figures["entry_gap_ns"] == pytest.approx(T_OH, abs=0.01)
    assert figures["wordline_max_share"] == pytest.approx(0.08, abs=1e-3)
    assert figures["dout_low_ns"] == pytest.approx(0.95, abs=0.02)
    assert figures["dout_sleep_max_share"] == pytest.approx(0.0, abs=1e-9)
    assert figures["vddp_end_share"] == pytest.approx(1.0)


def test_entry_read_line_before_sleep_is_no_glitch():
    columns, plan = entry_columns(bumps=())
    assert sleep.measure_entry(columns, plan, VDD)[0]["wordline_max_share"] == pytest.approx(0.0, abs=1e-9)


def test_dout_left_high_in_sleep_is_found():
    columns, plan = entry_columns(stuck=6)
    figures = sleep.measure_entry(columns, plan, VDD)[0]
    assert figures["dout_sleep_max_share"] == pytest.approx(0.6, abs=1e-3)
    assert figures["dout_low_ns"] == pytest.approx((plan.stop - plan.capture(0) - T_OH - 0.05), abs=0.02)


# Sleep current
def current_file(path, flipped=(), drop=None):
    """A sleep-current run: 2 nA into the array, 1 nA into the periphery, 2.5 nA out of the array's ground."""
    time = np.linspace(0.0, 40e-9, 9)
    names = ["time", "time", "i(varray)", "i(vperiphery)", "i(vground_array)", "v(xperiphery.vddp)"]
    values = [time, time, np.full(9, -2e-9), np.full(9, -1e-9), np.full(9, 2.5e-9), np.linspace(0, 0.002, 9)]
    return storage_waves.write_with_cells(path, names, values, "sleep_current", lambda row, column: (row + column) & 1,
                                          VDD, flipped, 40e-9, drop)


def test_sleep_current_known_answers(tmp_path):
    figures = sleep.measure_current(waves.read(current_file(tmp_path / "current.txt")), VDD)
    assert figures["macro_na"] == pytest.approx(3.0)
    assert figures["array_na"] == pytest.approx(2.5)
    assert figures["periphery_na"] == pytest.approx(0.5)
    assert figures["vddp_max_mv"] == pytest.approx(2.0)


def test_sleep_current_with_a_flipped_cell_fails(tmp_path):
    with pytest.raises(sleep.SleepError, match="15,15"):
        sleep.measure_current(waves.read(current_file(tmp_path / "current.txt", flipped=[(15, 15)])), VDD)


def test_sleep_current_with_a_missing_node_fails(tmp_path):
    with pytest.raises(waves.WaveError, match="xr2c9"):
        sleep.measure_current(waves.read(current_file(tmp_path / "current.txt", drop="xarray.xr2c9_qb")), VDD)


def test_sleep_presets_set_q_alone_by_flat_names():
    for name, prefix in (("sleep", "xdut.xarray"), ("sleep_current", "xarray")):
        presets = [line for line in march.preset(name).splitlines() if line.startswith(".ic")]
        assert len(presets) == 256
        assert f".ic v({prefix}.xr0c0_q)=0" in presets and f".ic v({prefix}.xr0c1_q)={{vdd}}" in presets
