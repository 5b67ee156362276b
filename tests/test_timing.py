"""Setup, hold and output hold from the timing benches"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ciestor import timing

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
STEP = 5e-12
RAMP = 20e-12


def ramp(time, changes, first):
    """A waveform that starts at first and moves to each (time_ns, value) of changes, centred on it."""
    value = np.full_like(time, VDD * first)
    level = first
    for when, new in changes:
        centre = when * 1e-9
        share = np.clip((time - centre) / RAMP + 0.5, 0.0, 1.0)
        moving = time >= centre - RAMP / 2
        value[moving] = VDD * (level + (new - level) * share[moving])
        level = new
    return value


def clock(time, cycles):
    changes = []
    for index in range(len(cycles)):
        changes += [(timing.rise_ns(index), 1), (timing.fall_ns(index), 0)]
    return ramp(time, changes, 0)


def pin(time, cycles, name):
    first, changes = timing.events(cycles, name)
    return ramp(time, changes, first)


def data_cycles(offsets, kind):
    base = {**timing.address_values(15), "re": 0, "we": 1}
    cycles = [timing.Cycle({**base, "din": 1}), timing.Cycle({**base, "din": 0})]
    timing.sweep(cycles, "din", ("din",), kind, offsets, lambda n: {**base, "din": 1 - n % 2})
    return timing.finish(cycles)


def data_columns(cycles, failing):
    """Waveforms of the data bench where the writes of the failing cycles leave the cell alone."""
    time = np.arange(0.0, timing.rise_ns(len(cycles)) * 1e-9, STEP)
    state, changes = 1, []
    for index, cycle in enumerate(cycles):
        if index not in failing and cycle.values["din"] != state:
            state = cycle.values["din"]
            changes.append((timing.rise_ns(index) + 2.0, state))
    q = ramp(time, changes, 1)
    return {"time": time, "vdd": np.full_like(time, VDD), "clk": clock(time, cycles), "we": pin(time, cycles, "we"),
            "din": pin(time, cycles, "din"), "xcell.q": q, "xcell.qb": VDD - q}


def judged_index(cycles, offset):
    return next(index for index, cycle in enumerate(cycles) if cycle.judged and cycle.judged[2] == offset)


def test_setup_known_answer():
    print("checking a DIN setup that fails below 0.2 ns")
    cycles = data_cycles((0.3, 0.2, 0.1, 0.0), "setup")
    failing = {judged_index(cycles, 0.1), judged_index(cycles, 0.0)}
    results = timing.judge_data(data_columns(cycles, failing), cycles)
    assert timing.smallest_passing(results[("din", "setup")], "din") == pytest.approx(0.2, abs=0.002)


def test_hold_known_answer_is_not_a_setup():
    print("checking a DIN hold that fails below 0.3 ns")
    cycles = data_cycles((0.5, 0.4, 0.3, 0.2, 0.1), "hold")
    failing = {judged_index(cycles, 0.2)}
    results = timing.judge_data(data_columns(cycles, failing), cycles)
    offsets = sorted(offset for offset, _ in results[("din", "hold")])
    assert offsets == pytest.approx([0.1, 0.2, 0.3, 0.4, 0.5], abs=0.002)
    assert timing.smallest_passing(results[("din", "hold")], "din") == pytest.approx(0.3, abs=0.002)


def test_a_failing_cycle_between_passing_ones_counts():
    print("checking that a gap in the passes is not skipped")
    results = [(0.5, True), (0.45, True), (0.4, False), (0.35, True), (0.3, True), (0.0, True)]
    assert timing.smallest_passing(results, "gap") == pytest.approx(0.45)
    assert timing.smallest_passing(list(reversed(results)), "gap") == pytest.approx(0.45)


def test_a_failed_write_also_fails_the_next_cycle():
    print("checking that a cell left in the wrong state fails the following write")
    cycles = data_cycles((0.3, 0.2, 0.1), "setup")
    results = timing.judge_data(data_columns(cycles, {judged_index(cycles, 0.3)}), cycles)[("din", "setup")]
    assert [passed for _, passed in results] == [False, False, True]


def test_every_offset_passing_reports_zero():
    print("checking that a setup that passes down to 0 reports 0, not a negative figure")
    assert timing.smallest_passing([(0.1, True), (0.05, True), (0.0, True), (-0.003, True)], "all") == 0.0


def test_largest_offset_failing_has_no_figure():
    with pytest.raises(timing.TimingError, match="largest offset"):
        timing.smallest_passing([(1.5, False), (1.0, True)], "late")


def test_worst_in_both_orders():
    print("checking the worst input in both orders")
    assert timing.worst({"a": 0.2, "we": 0.7, "re": 0.1}) == ("we", 0.7)
    assert timing.worst({"re": 0.1, "we": 0.7, "a": 0.2}) == ("we", 0.7)
    figures, names = timing.timing_figures({("a", "setup"): [(1.0, True), (0.4, True), (0.3, False)],
                                            ("a", "hold"): [(1.0, True), (0.0, True)],
                                            ("we", "setup"): [(1.0, True), (0.6, True), (0.5, False)],
                                            ("we", "hold"): [(1.0, True), (0.2, True), (0.1, False)]}, ("a", "we"))
    assert names == {"tsu": ["we"], "th": ["we"]}
    assert figures["tsu_ns"] == pytest.approx(0.6) and figures["th_ns"] == pytest.approx(0.2)
    figures, names = timing.timing_figures({("we", "setup"): [(1.0, True), (0.6, True), (0.5, False)],
                                            ("we", "hold"): [(1.0, True), (0.0, True)],
                                            ("a", "setup"): [(1.0, True), (0.8, True), (0.7, False)],
                                            ("a", "hold"): [(1.0, True), (0.3, True), (0.2, False)]}, ("we", "a"))
    assert names == {"tsu": ["a"], "th": ["a"]}
    assert figures["tsu_ns"] == pytest.approx(0.8) and figures["th_ns"] == pytest.approx(0.3)


def test_tied_inputs_are_all_named():
    figures, names = timing.timing_figures({("a", "setup"): [(1.0, True), (0.0, True)],
                                            ("a", "hold"): [(1.0, True), (0.3, True), (0.2, False)],
                                            ("re", "setup"): [(1.0, True), (0.0, True)],
                                            ("re", "hold"): [(1.0, True), (0.5, True), (0.4, False)]}, ("a", "re"))
    assert names == {"tsu": ["a", "re"], "th": ["re"]}
    assert figures["tsu_ns"] == 0.0 and figures["th_ns"] == pytest.approx(0.5)


def test_missing_input_fails():
    with pytest.raises(timing.TimingError, match="no setup cycles for re"):
        timing.timing_figures({("a", "setup"): [(1.0, True)], ("a", "hold"): [(1.0, True)]}, ("a", "re"))


def output_columns(cycles, flop_hold, dout_delay):
    """Waveforms of the output bench: DOUT leaves low dout_delay after CLK falls, the flop needs flop_hold."""
    time = np.arange(0.0, timing.rise_ns(len(cycles)) * 1e-9, STEP)
    clk = clock(time, cycles)
    flop_clock = VDD - np.interp(time - 50e-12, time, clk)
    dout_changes, captured, level = [], [], 0
    for index, cycle in enumerate(cycles):
        if index:
            dout_changes += [(timing.rise_ns(index) + 1.0, 0), (timing.fall_ns(index) + dout_delay + RAMP * 0.4e9, 1)]
        if cycle.judged:
            offset = cycle.judged[2]
            after_clock = offset - 0.05
            level = cycle.values["flop_d"] if after_clock >= flop_hold else 1 - cycle.values["flop_d"]
            captured.append((timing.fall_ns(index) + 0.3, level))
    first, changes = timing.events(cycles, "flop_d")
    # Move the data edges so that each leaves its old level at its nominal time
    changes = [(when + RAMP * 0.4e9, value) for when, value in changes]
    return {"time": time, "vdd": np.full_like(time, VDD), "clk": clk, "clkb": flop_clock,
            "dout": ramp(time, dout_changes, 1), "flop_d": ramp(time, changes, first),
            "flop_q": ramp(time, captured, 0)}


def test_output_known_answer():
    print("checking toh, the flop's hold and the capture margin")
    cycles = timing.output_plan()
    figures = timing.judge_output(output_columns(cycles, -0.1, 0.3), cycles)
    assert figures["toh_ns"] == pytest.approx(0.3, abs=0.003)
    assert figures["dout_after_flop_edge_ns"] == pytest.approx(0.25, abs=0.003)
    assert figures["flop_hold_ns"] == pytest.approx(-0.1, abs=0.003)
    assert figures["capture_margin_ns"] == pytest.approx(0.35, abs=0.006)


def test_output_flop_that_never_loses_fails():
    cycles = timing.output_plan()
    with pytest.raises(timing.TimingError, match="hold was not reached"):
        timing.judge_output(output_columns(cycles, -5.0, 0.3), cycles)


def test_missing_column_fails(tmp_path):
    print("checking that a waveform file without the cell fails the post")
    (tmp_path / "timing_data.txt").write_text(" time v(vdd) v(clk)\n 0 1.8 0\n 1e-9 1.8 0\n 2e-9 1.8 0\n")
    result = run_post_with("data", tmp_path)
    assert result.returncode != 0 and "ERROR" in result.stdout


def test_garbled_file_fails(tmp_path):
    (tmp_path / "timing_output.txt").write_text((CASES / "garbled_number.txt").read_text())
    result = run_post_with("output", tmp_path)
    assert result.returncode != 0 and "ERROR" in result.stdout


def test_missing_file_fails(tmp_path):
    result = run_post_with("address", tmp_path)
    assert result.returncode != 0 and "no waveform file" in result.stdout


def test_short_run_fails():
    cycles = data_cycles((0.3, 0.2), "setup")
    columns = data_columns(cycles, set())
    short = {name: value[: len(value) // 2] for name, value in columns.items()}
    with pytest.raises(timing.TimingError, match="before its last cycle"):
        timing.judge_data(short, cycles)


def test_stimulus_matches_the_plans():
    print("checking the committed stimulus against its generator")
    for bench in timing.PLANS:
        committed = (timing.BENCHES / f"timing_{bench}_stimulus.sp").read_text()
        assert committed == timing.stimulus(bench), f"run python3 -m ciestor.timing stimulus for {bench}"


def run_post_with(bench, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "ciestor.timing", bench], cwd=timing.ROOT, env=environment,
                          capture_output=True, text=True)

