"""Readback, supply current and access figures on synthetic waveforms"""

import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from ciestor import access, march, readback, supply, waves

VDD = 1.8
ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def flop_columns(cycles, words):
    """Flip-flop outputs that show each read cycle's word from its capture to the next one."""
    time = np.arange(0, march.stop_ns(cycles) + 1, 0.1) * 1e-9
    columns = {"time": time}
    for bit in range(march.COLUMNS):
        level = np.full(time.size, VDD)
        for index, word in words.items():
            inside = (time >= march.capture_ns(index) * 1e-9) & (time < (march.capture_ns(index) + march.PERIOD_NS) * 1e-9)
            level[inside] = VDD * (word >> bit & 1)
        columns[f"q{bit}"] = level
    return columns


# March order and unique words
def test_march_order_and_counts():
    cycles = march.march()
    assert len(cycles) == 64 and sum(cycle.kind == "read" for cycle in cycles) == 32
    assert [cycle.address for cycle in cycles[48:]] == list(range(15, -1, -1))
    assert cycles[17] == march.Cycle("write", 0, march.checkerboard(0) ^ march.FULL)
    assert march.checkerboard(0) == 0xAAAA and march.checkerboard(1) == 0x5555


def test_unique_words_differ_by_row_and_by_column():
    words = march.UNIQUE_WORDS
    columns = {tuple(word >> column & 1 for word in words) for column in range(march.COLUMNS)}
    assert len(set(words)) == 16 and len(columns) == 16


def test_inputs_change_mid_low_phase():
    assert march.change_ns(3) == pytest.approx(march.rising_ns(3) - 5.0)
    assert march.capture_ns(3) == pytest.approx(march.rising_ns(3) + 10.0)


# Time step
def fine_times(name):
    text = march.stimulus(name)
    if "vfine" not in text:
        return []
    grid = text[text.index("vfine"):text.index("rfine")]
    return [float(time) for time in re.findall(r"([0-9.e+-]+)n 0", grid)]


def test_every_macro_bench_lifts_the_step_cap():
    for name in march.PROGRAMS:
        line = next(line for line in march.stimulus(name).splitlines() if line.startswith(".tran"))
        start = " uic" if march.TRANSIENT[name].preset else ""
        assert line == f".tran 100p {march.stop_ns(march.PROGRAMS[name]()):g}n 0 {march.TRANSIENT[name].max_step_ns:g}n{start}"
        assert march.TRANSIENT[name].max_step_ns >= march.MAX_STEP_NS


def test_only_the_preset_extracted_benches_skip_the_operating_point():
    assert {name for name in march.PROGRAMS if march.TRANSIENT[name].preset} == {"access", "power"}
    assert set(march.PRESETS) >= {"access", "power"}


READBACK_OPTIONS = [".option reltol=0.01", ".option method=gear maxord=2"]


@pytest.mark.parametrize("name, options", [("function", READBACK_OPTIONS), ("unique", READBACK_OPTIONS),
                                           ("access", []), ("power", [])])
def test_readback_benches_alone_loosen_the_tolerance_and_integrate_by_gear(name, options):
    found = [line for line in march.stimulus(name).splitlines() if line.startswith(".option")]
    print(f"{name}: {found}")
    assert found == options


def test_access_holds_the_fine_step_through_the_fall_and_return_of_dout():
    print("checking that both edges of every read of the access bench have a fine window")
    reads = [index for index, cycle in enumerate(march.access()) if cycle.kind == "read"]
    assert len(reads) == 2
    for index in reads:
        assert {march.rising_ns(index), march.capture_ns(index)} <= set(march.timed_edges("access"))
    assert max(fine_times("access")) == pytest.approx(march.capture_ns(reads[-1]) + march.FINE_WINDOW_NS)


def test_model_stimulus_keeps_its_setting():
    text = march.stimulus("model")
    assert f".tran 100p {march.stop_ns(march.model()):g}n 0 1n" in text and ".option" not in text


@pytest.mark.parametrize("name", ["access", "model"])
def test_fine_grid_covers_each_timed_edge(name):
    times = fine_times(name)
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    for edge in march.timed_edges(name):
        inside = [time for time in times if edge <= time <= edge + march.FINE_WINDOW_NS]
        assert inside[0] == pytest.approx(edge) and inside[-1] == pytest.approx(edge + march.FINE_WINDOW_NS)
        assert max(np.diff(inside)) == pytest.approx(march.FINE_GRID_NS)


def test_untimed_benches_have_no_fine_grid():
    assert [name for name in march.PROGRAMS if fine_times(name)] == ["access", "model"]


@pytest.mark.parametrize("name", list(march.PROGRAMS))
def test_every_input_edge_keeps_its_width(name):
    for line in march.stimulus(name).splitlines():
        if line.startswith("vs"):
            times = [float(time) for time in re.findall(r"([0-9.]+)n ", line)]
            print(f"checking {len(times)} corners of {line.split()[0]} in {name}")
            assert all(later - earlier >= march.EDGE_NS - 1e-9 for earlier, later in zip(times, times[1:]))


def test_pwl_keeps_a_tenth_of_a_nanosecond_past_1000():
    assert march.pwl([(1290.0, 0), (1290.1, 1)]) == "pwl(1290n 0 1290.1n {vdd})"


# Readback
def test_clean_readback_counts_every_bit():
    cycles = march.march()
    reads = {index: cycle.word for index, cycle in enumerate(cycles) if cycle.kind == "read"}
    found = readback.read_words(flop_columns(cycles, reads), cycles, VDD)
    assert readback.count(found) == (0, 512)


def test_readback_counts_wrong_bits():
    cycles = march.unique()
    reads = {index: cycle.word for index, cycle in enumerate(cycles) if cycle.kind == "read"}
    reads[16] ^= 0b1011                   # three bits of the first read
    reads[31] = reads[30]                 # last read returns its neighbour's word
    errors, bits = readback.count(readback.read_words(flop_columns(cycles, reads), cycles, VDD))
    assert bits == 256
    assert errors == 3 + bin(march.UNIQUE_WORDS[14] ^ march.UNIQUE_WORDS[15]).count("1")


def test_undecided_level_is_an_error():
    cycles = march.unique()
    reads = {index: cycle.word for index, cycle in enumerate(cycles) if cycle.kind == "read"}
    columns = flop_columns(cycles, reads)
    columns["q0"] = np.full(columns["time"].size, VDD / 2)
    errors, _ = readback.count(readback.read_words(columns, cycles, VDD))
    assert errors == 16


def test_readback_without_a_flop_column_fails():
    cycles = march.unique()
    columns = flop_columns(cycles, {})
    del columns["q7"]
    with pytest.raises(waves.WaveError):
        readback.read_words(columns, cycles, VDD)


def test_readback_main_fails_on_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert readback.main(["function"]) == 1
    assert capsys.readouterr().out.startswith("ERROR:")


# Mean supply current
def test_mean_current_of_a_square_wave():
    time = np.linspace(0, 20e-9, 2001)
    current = -np.where(time % 10e-9 < 2.5e-9, 400e-6, 0.0)    # 400 uA a quarter of the time
    assert supply.mean_current(time, current, 0, 20e-9) == pytest.approx(100e-6, rel=2e-3)


def test_mean_current_keeps_its_sign():
    time = np.linspace(0, 1e-6, 11)
    assert supply.mean_current(time, np.full(11, -2e-6), 0, 1e-6) == pytest.approx(2e-6)
    assert supply.mean_current(time, np.full(11, 2e-6), 0, 1e-6) == pytest.approx(-2e-6)


def test_mean_current_outside_the_run_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(waves.WaveError):
        supply.mean_current(time, np.zeros(11), 0.5e-6, 2e-6)


def test_standby_finds_a_cell_out_of_state():
    time = np.array([0.0, 50e-9, 100e-9])
    columns = {"time": time, "i(vsupply)": np.full(3, -1e-6)}
    for row in range(16):
        for column in range(16):
            bit = (row + column) & 1
            columns[f"xarray.xr{row}c{column}.q"] = np.full(3, VDD * bit)
            columns[f"xarray.xr{row}c{column}.qb"] = np.full(3, VDD * (1 - bit))
    assert supply.wrong_cells(columns, "standby", VDD, 75e-9) == []
    columns["xarray.xr3c4.q"] = np.full(3, VDD * 0.5)
    assert supply.wrong_cells(columns, "standby", VDD, 75e-9) == ["3,4"]


# Access figures
def falling(ns, when, width=0.1):
    """1 before `when`, 0 from `when` + width, a linear fall between (ns)."""
    return np.clip((when + width - ns) / width, 0, 1)


def access_columns(write_delay=0.8, read_delay=2.0, inner_read_delay=1.5, far_dip=1.5, inner_dip=1.4,
                   wl_off=0.6, wclk_off=0.3, pchb_on=0.9):
    """Row 15 waveforms with known write and read times, read-1 dips, and the ends of the write
    of 0 after its falling clock edge, in ns and V. Every other RBL and DOUT stays at VDD."""
    cycles = march.access()
    time = np.arange(0, march.stop_ns(cycles) + 1, 0.05) * 1e-9
    ns = time * 1e9
    clock = np.zeros(time.size)
    for index in range(len(cycles)):
        clock += VDD * np.clip((ns - march.rising_ns(index)) / 0.1, 0, 1) * (ns < march.capture_ns(index))
    columns = {"time": time, "clk": clock}
    write_rise = march.rising_ns(1) + 0.5
    end = march.capture_ns(1)
    columns["xdut.wl15"] = VDD * np.clip((ns - write_rise) / 0.2 + 0.5, 0, 1) * (ns < end + 1) * falling(ns, end + wl_off)
    columns["xdut.xperiphery.wclk15"] = VDD * (ns > march.rising_ns(1) + 0.3) * falling(ns, end + wclk_off)
    columns["xdut.xperiphery.pchb15"] = VDD * (ns > march.rising_ns(1)) * falling(ns, end + pchb_on)

    # Cell states follow the written words; the far cell flips write_delay after WL at 50%
    changes = [(march.rising_ns(index) + 1, cycle.word) for index, cycle in enumerate(cycles) if cycle.kind == "write"]
    changes[1] = (write_rise + write_delay, changes[1][1])
    for column in (15, 14, 9, 8, 7):
        q = np.zeros(time.size)
        for when, word in changes:
            q = np.where(ns >= when, VDD * (word >> column & 1), q)
        columns[f"xdut.xarray.xr15c{column}.q"] = q
        columns[f"xdut.xarray.xr15c{column}.qb"] = VDD - q
    columns["xdut.xarray.xr15c15.q"] = np.where(np.abs(ns - write_rise - write_delay) < 0.05, VDD / 2, columns["xdut.xarray.xr15c15.q"])
    columns["xdut.xarray.xr15c15.qb"] = VDD - columns["xdut.xarray.xr15c15.q"]

    # Quiet RBL and DOUT of every column
    for column in range(march.COLUMNS):
        columns[f"dout{column}"] = np.full(time.size, VDD)
        columns[f"xdut.rbl{column}"] = np.full(time.size, VDD)

    # DOUT of the far and inner columns falls read_delay after the read-0 edge
    edge = march.rising_ns(2) + 0.05
    for column, delay in ((15, read_delay), (8, inner_read_delay)):
        dout = np.full(time.size, VDD)
        dout[(ns >= edge + delay) & (ns < march.capture_ns(2) + 1)] = 0
        columns[f"dout{column}"] = dout

    # The neighbours read 0 in the read of 1, from 1 ns after its edge to the falling edge
    low = (ns >= march.rising_ns(4) + 1) & (ns < march.capture_ns(4) + 1)
    for column in (14, 9, 7):
        columns[f"dout{column}"] = np.where(low, 0.0, VDD)

    # Read-1 dips of RBL in the high phase of cycle 4
    middle = march.rising_ns(4) + 3
    for column, dip in ((15, far_dip), (8, inner_dip)):
        columns[f"xdut.rbl{column}"] = VDD - (VDD - dip) * np.exp(-((ns - middle) / 0.5) ** 2)
    return columns


TRIP = {"trip_rbl": np.linspace(0, VDD, 181), "trip_so": VDD * (np.linspace(0, VDD, 181) < 1.1)}


def test_access_times_known_answers():
    figures, problems = access.measure(access_columns(write_delay=0.8, read_delay=2.0), TRIP, VDD)
    assert problems == []
    assert figures["write_ns"] == pytest.approx(0.8, abs=0.06)
    assert figures["read_ns"] == pytest.approx(2.0, abs=0.06)
    assert figures["sense_trip_v"] == pytest.approx(1.1, abs=0.011)


# Lines off at 10% (0.9 of the 0.1 ns fall) and precharge on at 90% (0.1 of it): the later line
# sets the gap, whichever of WL and WCLK it is
@pytest.mark.parametrize("wl_off, wclk_off", [(0.6, 0.3), (0.3, 0.6)])
def test_precharge_gap_takes_the_later_line(wl_off, wclk_off):
    figures, problems = access.measure(access_columns(wl_off=wl_off, wclk_off=wclk_off, pchb_on=0.9), TRIP, VDD)
    assert problems == []
    assert figures["precharge_gap_ns"] == pytest.approx(0.9 + 0.01 - 0.6 - 0.09, abs=0.01)


def test_precharge_before_the_lines_are_off_is_negative():
    figures, _ = access.measure(access_columns(wl_off=0.8, wclk_off=0.3, pchb_on=0.5), TRIP, VDD)
    assert figures["precharge_gap_ns"] == pytest.approx(0.5 + 0.01 - 0.8 - 0.09, abs=0.01)


def test_read1_margin_takes_the_worse_column_either_way():
    first, _ = access.measure(access_columns(far_dip=1.5, inner_dip=1.3), TRIP, VDD)
    second, _ = access.measure(access_columns(far_dip=1.3, inner_dip=1.5), TRIP, VDD)
    assert first["rbl1_margin_v"] == pytest.approx(0.2, abs=0.02)
    assert second["rbl1_margin_v"] == pytest.approx(0.2, abs=0.02)
    assert first["rbl1_min_v"] == pytest.approx(1.5, abs=0.01) and second["rbl1_min_v"] == pytest.approx(1.3, abs=0.01)


def test_wrong_start_state_is_reported():
    columns = access_columns()
    columns["xdut.xarray.xr15c15.q"] = np.zeros(columns["time"].size)
    columns["xdut.xarray.xr15c15.qb"] = np.full(columns["time"].size, VDD)
    figures, problems = access.measure(columns, TRIP, VDD)
    assert figures == {} and any("cell 15,15" in problem for problem in problems)


@pytest.mark.parametrize("column", [14, 9, 7])
def test_neighbour_that_reads_1_is_reported(column):
    columns = access_columns()
    columns[f"dout{column}"] = np.full(columns["time"].size, VDD)
    figures, problems = access.measure(columns, TRIP, VDD)
    assert figures == {} and any(f"DOUT{column}" in problem for problem in problems)


def test_dout_share_takes_the_worse_column_either_way():
    for far, inner in ((1.7, 1.6), (1.6, 1.7)):
        columns = access_columns()
        middle = (march.rising_ns(4) + 3) * 1e-9
        dip = np.exp(-((columns["time"] - middle) / 0.5e-9) ** 2)
        columns["dout15"] = np.where(columns["time"] > march.rising_ns(3) * 1e-9, VDD - (VDD - far) * dip, columns["dout15"])
        columns["dout8"] = np.where(columns["time"] > march.rising_ns(3) * 1e-9, VDD - (VDD - inner) * dip, columns["dout8"])
        figures, problems = access.measure(columns, TRIP, VDD)
        assert problems == []
        assert figures["dout1_min_share"] == pytest.approx(1.6 / VDD, abs=0.005)


def test_read_without_a_dout_edge_fails():
    columns = access_columns()
    columns["dout15"] = np.full(columns["time"].size, VDD)
    with pytest.raises(ValueError):
        access.measure(columns, TRIP, VDD)


# Read of 0 at the far and inner columns
@pytest.mark.parametrize("far, inner", [(2.0, 1.5), (1.5, 2.0)])
def test_read_takes_the_slower_column_either_way(far, inner):
    figures, problems = access.measure(access_columns(read_delay=far, inner_read_delay=inner), TRIP, VDD)
    assert problems == []
    assert figures["read_far_ns"] == pytest.approx(far, abs=0.06)
    assert figures["read_inner_ns"] == pytest.approx(inner, abs=0.06)
    assert figures["read_ns"] == pytest.approx(2.0, abs=0.06)


def test_inner_read_without_a_dout_edge_fails():
    columns = access_columns()
    columns["dout8"] = np.full(columns["time"].size, VDD)
    with pytest.raises(ValueError):
        access.measure(columns, TRIP, VDD)


def test_inner_column_holding_1_before_the_read_of_0_is_reported():
    columns = access_columns()
    columns["xdut.xarray.xr15c8.q"] = np.full(columns["time"].size, VDD)
    columns["xdut.xarray.xr15c8.qb"] = np.zeros(columns["time"].size)
    figures, problems = access.measure(columns, TRIP, VDD)
    assert figures == {} and any("cell 15,8" in problem for problem in problems)


# Neighbours of a column written to 0
def dip(columns, name, cycle, level, middle_ns=4.0):
    """Pull one waveform down to `level`, middle_ns into the high phase of a cycle."""
    ns = columns["time"] * 1e9
    middle = march.rising_ns(cycle) + middle_ns
    columns[name] = np.minimum(columns[name], VDD - (VDD - level) * np.exp(-((ns - middle) / 0.5) ** 2))


def test_neighbour_rbl_known_answer():
    columns = access_columns()
    dip(columns, "xdut.rbl3", 1, 1.3)
    figures, problems = access.measure(columns, TRIP, VDD)
    assert problems == []
    assert figures["neighbour_rbl_min_v"] == pytest.approx(1.3, abs=0.01)
    assert figures["neighbour_rbl_margin_v"] == pytest.approx(0.2, abs=0.02)
    assert figures["neighbour_dout_min_share"] == pytest.approx(1.0)
    assert access.neighbour_lows(columns, march.access())["rbl"][1:] == (3, 1)


@pytest.mark.parametrize("first, second", [(1.2, 1.4), (1.4, 1.2)])
def test_neighbour_rbl_takes_the_lower_either_way(first, second):
    columns = access_columns()
    dip(columns, "xdut.rbl8", 1, first)
    dip(columns, "xdut.rbl2", 3, second)
    figures, _ = access.measure(columns, TRIP, VDD)
    assert figures["neighbour_rbl_min_v"] == pytest.approx(1.2, abs=0.01)


@pytest.mark.parametrize("first, second", [(1.0, 1.5), (1.5, 1.0)])
def test_neighbour_dout_takes_the_lower_either_way(first, second):
    columns = access_columns()
    dip(columns, "dout0", 1, first)
    dip(columns, "dout12", 3, second)
    figures, _ = access.measure(columns, TRIP, VDD)
    assert figures["neighbour_dout_min_v"] == pytest.approx(1.0, abs=0.01)
    assert figures["neighbour_dout_min_share"] == pytest.approx(1.0 / VDD, abs=0.005)


# Column 15 has no column beside its RBL, column 14 is beside a 1 in the write of cycle 3, and
# cycle 4 is a read: none of these is a neighbour of a write of 0
@pytest.mark.parametrize("name, cycle", [("xdut.rbl15", 1), ("xdut.rbl14", 3), ("xdut.rbl3", 4), ("xdut.rbl3", 0)])
def test_dip_outside_a_write_beside_0_does_not_count(name, cycle):
    columns = access_columns()
    dip(columns, name, cycle, 0.5)
    figures, _ = access.measure(columns, TRIP, VDD)
    assert figures["neighbour_rbl_min_v"] == pytest.approx(VDD)


def test_dip_after_the_falling_edge_does_not_count():
    columns = access_columns()
    dip(columns, "xdut.rbl3", 1, 0.5, middle_ns=13.0)
    figures, _ = access.measure(columns, TRIP, VDD)
    assert figures["neighbour_rbl_min_v"] == pytest.approx(VDD, abs=0.01)


def test_missing_neighbour_rbl_fails():
    columns = access_columns()
    del columns["xdut.rbl4"]
    with pytest.raises(waves.WaveError):
        access.measure(columns, TRIP, VDD)


# Figures withheld on the schematic array
def write_wrdata(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def row_figures(bench):
    """Figures of a bench that rows of the configuration or its locked limits hold."""
    names = set()
    for path in (ROOT / "signoff" / "ciestor.toml", ROOT / "signoff" / "ciestor.limits.toml"):
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
        names |= {row["figure"].split(".", 1)[1] for row in rows if row["figure"].startswith(f"{bench}.")}
    return sorted(names)


def access_folder(tmp_path, cells):
    columns = access_columns()
    columns["trip_rbl"] = VDD * columns["time"] / columns["time"][-1]
    columns["trip_so"] = VDD * (columns["trip_rbl"] < 1.1)
    write_wrdata(tmp_path / "access.txt", columns)
    (tmp_path / "cells.spice").write_text((CASES / cells).read_text())
    return tmp_path


def run_main(module, arguments, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    status = module.main(*arguments)
    printed = capsys.readouterr().out
    print(printed)
    return status, dict(re.findall(r"^(\w+) = (\S+)$", printed, re.MULTILINE))


def test_access_withholds_every_array_figure_on_the_schematic(tmp_path, monkeypatch, capsys):
    status, figures = run_main(access, [], access_folder(tmp_path, "cells_schematic.spice"), monkeypatch, capsys)
    assert status == 0
    assert "sense_trip_v" in figures
    for name in row_figures("access"):
        assert name not in figures and f"{name}_schematic" in figures


def test_access_names_every_row_figure_on_the_extracted_array(tmp_path, monkeypatch, capsys):
    status, figures = run_main(access, [], access_folder(tmp_path, "cells_extracted.spice"), monkeypatch, capsys)
    assert status == 0
    assert all(name in figures for name in row_figures("access"))
    assert not any(name.endswith("_schematic") for name in figures)


def test_access_without_a_cell_netlist_fails(tmp_path, monkeypatch, capsys):
    folder = access_folder(tmp_path, "cells_extracted.spice")
    (folder / "cells.spice").unlink()
    status, figures = run_main(access, [], folder, monkeypatch, capsys)
    assert status == 1 and figures == {}


def power_folder(tmp_path, cells):
    cycles = march.power()
    columns = flop_columns(cycles, {index: cycle.word for index, cycle in enumerate(cycles) if cycle.kind == "read"})
    columns["i(vmacro)"] = np.full(columns["time"].size, -70e-6)
    write_wrdata(tmp_path / "power.txt", columns)
    (tmp_path / "cells.spice").write_text((CASES / cells).read_text())
    return tmp_path


@pytest.mark.parametrize("cells, name", [("cells_schematic.spice", "idd_ua_schematic"), ("cells_extracted.spice", "idd_ua")])
def test_power_names_idd_only_on_the_extracted_array(tmp_path, monkeypatch, capsys, cells, name):
    status, figures = run_main(supply, [["power"]], power_folder(tmp_path, cells), monkeypatch, capsys)
    assert status == 0
    assert list(figures) == [name] and float(figures[name]) == pytest.approx(70.0, rel=1e-3)


def test_power_without_a_cell_netlist_fails(tmp_path, monkeypatch, capsys):
    folder = power_folder(tmp_path, "cells_extracted.spice")
    (folder / "cells.spice").unlink()
    status, figures = run_main(supply, [["power"]], folder, monkeypatch, capsys)
    assert status == 1 and figures == {}


def test_every_supply_row_figure_is_withheld_on_the_schematic():
    assert row_figures("power") == ["idd_ua"] and row_figures("standby") == ["array_ua"]


# Column bench cycles
def column_source(name):
    """Level of one PWL source of the column bench as a function of time in ns, VDD as 1."""
    line = next(line for line in (ROOT / "benches" / "column.sp").read_text().splitlines() if line.startswith(name + " "))
    words = line[line.index("pwl(") + 4:line.rindex(")")].split()
    times = [float(word.rstrip("n")) * (1 if word.endswith("n") else 1e9) for word in words[0::2]]
    levels = [1.0 if word == "{vdd}" else float(word) for word in words[1::2]]
    return lambda ns: float(np.interp(ns, times, levels))


@pytest.mark.parametrize("ns, wclk, wl, rwl, din", [
    (35, 1, 1, 0, 0), (55, 0, 0, 1, 0), (75, 1, 1, 0, 1), (95, 0, 0, 1, 1), (115, 1, 1, 1, 0), (135, 1, 1, 1, 1)])
def test_column_cycles_raise_the_right_lines(ns, wclk, wl, rwl, din):
    print(f"checking the column bench at {ns} ns")
    found = [column_source(name)(ns) for name in ("vwclk", "vwl", "vrwl", "vdin")]
    assert found == [wclk, wl, rwl, din]


def test_column_lines_are_low_in_every_low_phase():
    for ns in (25, 45, 65, 85, 105, 125, 143):
        assert [column_source(name)(ns) for name in ("vwclk", "vwl", "vrwl")] == [0, 0, 0]


# Cell names in the decks
def test_macro_benches_name_the_flat_extracted_cell():
    assert march.storage_node("access", 15, 15, "q") == "xdut.xarray.xr15c15_q"
    assert march.storage_node("power", 0, 3, "qb") == "xdut.xarray.xr0c3_qb"


def test_standby_names_the_cell_through_the_sign_off():
    assert march.storage_node("standby", 15, 15, "q") == "xarray.xr15c15.q"


def test_preset_sets_both_nodes_of_every_cell():
    lines = [line for line in march.preset("standby").splitlines() if line.startswith(".ic")]
    assert len(lines) == march.ROWS * march.COLUMNS
    assert lines[0] == ".ic v(xarray.xr0c0.qb)={vdd} v(xarray.xr0c0.q)=0"
    assert lines[1] == ".ic v(xarray.xr0c1.q)={vdd} v(xarray.xr0c1.qb)=0"


def test_cell_name_of_an_unknown_bench_fails():
    with pytest.raises(KeyError):
        march.storage_node("function", 0, 0, "q")
