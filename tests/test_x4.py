"""64 x 4 benches: programs, stimulus and figures on waveforms with known answers"""

import numpy as np
import pytest

from ciestor import march, waves, x4

VDD = 1.8
STEP = 0.02e-9


def ramp(ns, start, stop, low, high):
    return low + (high - low) * np.clip((ns - start) / (stop - start), 0.0, 1.0)


def test_column_and_place():
    assert x4.column(3, 3) == 15
    assert x4.column(2, 3) == 11
    assert x4.column(0, 1) == 1
    assert x4.place(63) == (15, 3)
    assert x4.place(x4.address(7, 2)) == (7, 2)


def test_unique_words_differ_from_every_neighbour_address():
    for word in range(x4.WORDS):
        for bit in range(x4.ADDRESS_BITS):
            assert x4.unique_word(word) != x4.unique_word(word ^ 1 << bit)


def test_unique_words_tell_every_pair_of_data_bits_apart():
    words = [x4.unique_word(word) for word in range(x4.WORDS)]
    for first in range(x4.BITS):
        for second in range(first + 1, x4.BITS):
            assert any((word >> first & 1) != (word >> second & 1) for word in words)


def test_unique_shows_a_write_driver_on_the_way_bit():
    """A write driver of column c on DIN[c mod 4] stores the way's bit in every bit of the word."""
    wrong = 0
    for word in range(x4.WORDS):
        _, way = x4.place(word)
        stored = x4.FULL if x4.unique_word(word) >> way & 1 else 0
        wrong += stored != x4.unique_word(word)
    assert wrong > 0


def test_checkerboard_words_are_all_zero_or_all_one():
    assert {x4.checkerboard(word) for word in range(x4.WORDS)} == {0, x4.FULL}


def test_programs_have_their_lengths():
    assert len(x4.unique()) == 128
    assert len(x4.march_full()) == 256
    assert len(x4.march_short()) == 32
    assert len(x4.power()) == 8


def test_timed_cycles_flip_then_read_zero():
    cycles = x4.march_short()
    write, read = x4.timed_cycles(cycles)
    assert cycles[write].address == cycles[read].address == 63
    assert cycles[write].word == 0 and cycles[read].word == 0
    assert x4.march_start(15, 15) == 1


def test_stimulus_drives_every_pin_and_holds_the_fine_grid():
    text = x4.stimulus("x4_march")
    for pin in ["sclk", "swe", "sre", *(f"sa{bit}" for bit in range(6)), *(f"sdin{bit}" for bit in range(4))]:
        assert f"vs{pin[1:]} {pin} 0 pwl(" in text
    assert "vfine fine 0 pwl(" in text
    assert "vfine" not in x4.stimulus("x4_unique")


def test_pin_levels_split_the_address():
    levels = x4.pin_levels([x4.Cycle("write", 0b101110, 0b1001)])
    assert [levels[f"A{bit}"][0] for bit in range(6)] == [0, 1, 1, 1, 0, 1]
    assert [levels[f"DIN{bit}"][0] for bit in range(4)] == [1, 0, 0, 1]


def test_expected_states_track_each_write():
    cycles = [x4.Cycle("write", x4.address(0, 1), 0b1010)]
    after = x4.expected_states("x4_march", cycles)[0]
    assert [after[(0, x4.column(bit, 1))] for bit in range(4)] == [0, 1, 0, 1]
    assert after[(0, 0)] == x4.march_start(0, 0)


def test_expected_states_keep_to_the_watched_rows():
    after = x4.expected_states("x4_march", [x4.Cycle("write", x4.address(1, 0), 0b1111)])[0]
    assert set(after) == set(x4.watched_cells("x4_march"))


def march_waves(cycles, read_delay_ns=1.5, write_delay_ns=0.2, flip=None, misread=None):
    """The short march as a perfect macro would run it, with known delays and an optional fault."""
    stop = march.stop_ns(cycles)
    time = np.arange(0.0, stop * 1e-9 + STEP / 2, STEP)
    ns = time * 1e9
    columns = {"time": time}
    clock = np.zeros(time.size)
    for index in range(len(cycles)):
        clock = np.maximum(clock, ramp(ns, march.rising_ns(index), march.rising_ns(index) + 0.1, 0, VDD)
                           - ramp(ns, march.capture_ns(index), march.capture_ns(index) + 0.1, 0, VDD))
    columns["clk"] = clock

    # Cells take each write half way through its high phase, or at the timed delay after WL15
    write, read = x4.timed_cycles(cycles)
    wl_rise = march.rising_ns(write) + 0.5
    columns["xdut.wl15"] = ramp(ns, wl_rise - 0.05, wl_rise + 0.05, 0, VDD) - ramp(ns, march.capture_ns(write), march.capture_ns(write) + 0.1, 0, VDD)
    states = {cell: np.full(time.size, float(x4.march_start(*cell))) for cell in x4.watched_cells("x4_march")}
    for index, cycle in enumerate(cycles):
        if cycle.kind != "write":
            continue
        row, way = x4.place(cycle.address)
        when = wl_rise + write_delay_ns if index == write else march.rising_ns(index) + 2.0
        for bit in range(4):
            cell = (row, x4.column(bit, way))
            states[cell] = np.where(ns >= when, float(cycle.word >> bit & 1), states[cell])
    if flip:
        row, col, when = flip
        states[(row, col)] = np.where(ns >= when, 1 - states[(row, col)], states[(row, col)])
    for (row, col), bit in states.items():
        columns[f"xdut.xarray.xr{row}c{col}_q"] = VDD * bit
        columns[f"xdut.xarray.xr{row}c{col}_qb"] = VDD * (1 - bit)

    # DOUT falls for a read of 0 at the read delay after CLK at 50 %, flip-flops hold the word
    douts = [np.full(time.size, VDD) for _ in range(4)]
    flops = [np.zeros(time.size) for _ in range(4)]
    for index, cycle in enumerate(cycles):
        if cycle.kind != "read":
            continue
        word = cycle.word if misread is None or misread[0] != index else cycle.word ^ 1 << misread[1]
        edge = march.rising_ns(index) + 0.05
        for bit in range(4):
            if not word >> bit & 1:
                douts[bit] = np.minimum(douts[bit], VDD - ramp(ns, edge + read_delay_ns - 0.05, edge + read_delay_ns + 0.05, 0, VDD)
                                        + ramp(ns, march.capture_ns(index) + 0.5, march.capture_ns(index) + 0.6, 0, VDD))
            flops[bit] = np.where((ns >= march.capture_ns(index)) & (ns < march.capture_ns(index) + march.PERIOD_NS),
                                  VDD * (word >> bit & 1), flops[bit])
    for bit in range(4):
        columns[f"dout{bit}"] = douts[bit]
        columns[f"q{bit}"] = flops[bit]
    return columns


def test_march_figures_of_a_good_macro():
    figures, wrong = x4.march_figures(march_waves(x4.march_short()), VDD)
    assert wrong == []
    assert figures["errors"] == 0 and figures["bits"] == 64 and figures["cells_wrong"] == 0
    assert figures["write_ns"] == pytest.approx(0.2, abs=0.03)
    assert figures["read_ns"] == pytest.approx(1.5, abs=0.03)


def test_march_counts_a_half_selected_cell_that_flips():
    cycles = x4.march_short()
    figures, wrong = x4.march_figures(march_waves(cycles, flip=(0, 1, march.rising_ns(0) + 3.0)), VDD)
    assert figures["cells_wrong"] > 0
    assert wrong[0].startswith("cycle 0: cell 0,1")


def test_march_counts_a_wrong_read():
    cycles = x4.march_short()
    read = next(index for index, cycle in enumerate(cycles) if cycle.kind == "read")
    figures, _ = x4.march_figures(march_waves(cycles, misread=(read, 2)), VDD)
    assert figures["errors"] == 1


def test_leakage_figures_sum_the_supplies(tmp_path):
    time = np.linspace(0, 20e-9, 81)
    columns = {"time": time, "i(vperiphery)": np.full(81, -3e-9), "i(varray)": np.full(81, -2e-9),
               "i(vground_array)": np.full(81, 1.5e-9), "xperiphery.vddp": np.full(81, 0.01)}
    for row in range(16):
        for col in range(16):
            bit = (row + col) & 1
            columns[f"xarray.xr{row}c{col}_q"] = np.full(81, VDD * bit)
            columns[f"xarray.xr{row}c{col}_qb"] = np.full(81, VDD * (1 - bit))
    figures, problems = x4.leakage_figures(columns, "x4_sleep", VDD)
    assert problems == []
    assert figures["cells_wrong"] == 0
    assert figures["macro_na"] == pytest.approx(5.0)
    assert figures["array_na"] == pytest.approx(1.5)
    assert figures["periphery_na"] == pytest.approx(3.5)
    assert figures["vddp_max_mv"] == pytest.approx(10.0)
    columns["xarray.xr3c5_q"] = np.full(81, VDD)
    columns["xarray.xr3c5_qb"] = np.zeros(81)
    figures, problems = x4.leakage_figures(columns, "x4_idle", VDD)
    assert figures == {"cells_wrong": 2}
    assert len(problems) == 2


def test_missing_storage_node_is_an_error():
    columns = march_waves(x4.march_short())
    del columns["xdut.xarray.xr0c0_q"]
    with pytest.raises(waves.WaveError):
        x4.march_figures(columns, VDD)
