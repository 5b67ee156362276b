"""Setup, hold and output hold from the timing benches"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ciestor import timing, waves

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
STEP = 10e-12
RAMP = 20e-12

# Delays of the ideal circuit, in ns from the clock edge
WORDLINE_RISE = 0.5
WORDLINE_FALL = 0.3
FLIP = 0.6
READ = 1.0
DOUT_BACK = 0.8
FLOP = 0.3


def ramp(time, changes, first, high=VDD):
    """A waveform that starts at first and moves to each (time_ns, level) of changes, centred on it."""
    value = np.full_like(time, high * first, dtype=float)
    level = first
    for when, new in sorted(changes):
        share = np.clip((time - when * 1e-9) / RAMP + 0.5, 0.0, 1.0)
        moving = time >= when * 1e-9 - RAMP / 2
        value[moving] = high * (level + (new - level) * share[moving])
        level = new
    return value


def ideal(bench, cycles, glitch=None, weak=None, late_read=None, late_write=None):
    """Waveforms of a bench whose circuit does exactly what each cycle asks.

    glitch (index, line, level) lifts one line in a cycle's high phase; weak maps a write's index to the
    share of VDD that it leaves its cell at; late_read and late_write (index, ns) delay DOUT or the flip.
    """
    time = np.arange(0.0, timing.rise_ns(len(cycles)) * 1e-9, STEP)
    columns = {"time": time, "vdd": np.full_like(time, VDD)}
    clock = []
    for index in range(len(cycles)):
        clock += [(timing.rise_ns(index), 1), (timing.fall_ns(index), 0)]
    columns["clk"] = ramp(time, clock, 0)
    columns["clkb"] = ramp(time, [(when + 0.05, 1 - level) for when, level in clock], 1)
    for name in cycles[0].values:
        first, changes = timing.events(cycles, name)
        columns[name] = ramp(time, changes, first)

    # Drive the lines, the cells, DOUT and the flip-flop
    state = dict(timing.START_STATES[bench])
    level = {row: float(value) for row, value in state.items()}
    lines = {f"{kind}{row}": [] for kind in ("wl", "rwl") for row in range(timing.ROWS)}
    cells = {row: [] for row in range(timing.ROWS)}
    dout, qout, captured = [], [], 1
    for index, cycle in enumerate(cycles):
        rise, fall = timing.rise_ns(index), timing.fall_ns(index)
        row = timing.row_of(cycle.values)
        if cycle.values["we"]:
            lines[f"wl{row}"] += [(rise + WORDLINE_RISE, 1), (fall + WORDLINE_FALL, 0)]
            value = cycle.values["din"]
            target = 0.5 + (value - 0.5) * (weak or {}).get(index, 1.0)
            if target != level[row]:
                delay = FLIP + (late_write[1] if late_write and late_write[0] == index else 0.0)
                cells[row].append((rise + delay, target))
                level[row] = target
            state[row] = value
        elif cycle.values["re"]:
            lines[f"rwl{row}"] += [(rise + WORDLINE_RISE, 1), (fall + WORDLINE_FALL, 0)]
            if state[row] == 0:
                delay = READ + (late_read[1] if late_read and late_read[0] == index else 0.0)
                dout += [(rise + delay, 0), (fall + DOUT_BACK, 1)]
            captured = state[row]
        else:
            captured = 1
        if cycle.values["we"]:
            captured = 1
        qout.append((fall + 0.05 + FLOP, captured))
    for name, changes in lines.items():
        columns[name] = ramp(time, changes, 0)
    for row, changes in cells.items():
        difference = ramp(time, changes, timing.START_STATES[bench][row], high=1.0)
        columns[f"xcell{row}.q"] = VDD * difference
        columns[f"xcell{row}.qb"] = VDD * (1 - difference)
    columns["dout"] = ramp(time, dout, 1)
    columns["qout"] = ramp(time, qout, 1)
    if glitch:
        index, line, level = glitch
        rise = timing.rise_ns(index)
        columns[line] = np.maximum(columns[line], ramp(time, [(rise + 2.0, level), (rise + 2.2, 0)], 0))
    if bench == "data":
        keep = ["time", "vdd", "clk", "we", "din", "wl15"] + [f"xcell{row}.{node}" for row in range(16)
                                                             for node in ("q", "qb")]
        columns = {name: columns[name] for name in keep}
    return columns


def point_index(cycles, name, offset, slot=0):
    return next(index for index, cycle in enumerate(cycles)
                if cycle.judged and cycle.judged[:2] == (name, offset) and cycle.judged[2] == slot)


def verdicts(results, name):
    return {round(point.planned, 4): point.passed for point in results[name]}


@pytest.fixture(scope="module")
def address_run():
    cycles = timing.plan_run("address", {"a_setup": [5.0, 0.5, -0.5], "re_hold": [5.0, 0.3]})
    return cycles, ideal("address", cycles)


def test_address_known_answer(address_run):
    print("checking an ideal address run: every point passes at its planned offset")
    cycles, columns = address_run
    results = timing.judge_address(columns, cycles)
    assert verdicts(results, "a_setup") == {5.0: True, 0.5: True, -0.5: True}
    assert verdicts(results, "re_hold") == {5.0: True, 0.3: True}
    for point in results["a_setup"] + results["re_hold"]:
        assert point.measured == pytest.approx(point.planned, abs=0.002)


def test_address_glitch_on_an_unselected_line_fails(address_run):
    print("checking that a glitch on an unselected line fails its point alone")
    cycles, _ = address_run
    index = point_index(cycles, "a_setup", 0.5, 3)
    results = timing.judge_address(ideal("address", cycles, glitch=(index, "wl10", 0.3)), cycles)
    assert verdicts(results, "a_setup") == {5.0: True, 0.5: False, -0.5: True}
    assert any("WL10 rises to 0.30 VDD unselected" in reason for reason in results["a_setup"][1].reasons)

    # A glitch under the limit passes
    results = timing.judge_address(ideal("address", cycles, glitch=(index, "wl10", 0.05)), cycles)
    assert verdicts(results, "a_setup") == {5.0: True, 0.5: True, -0.5: True}


def test_address_swapped_lines_fail(address_run):
    print("checking that WL and RWL swapped fail every point")
    cycles, columns = address_run
    swapped = dict(columns)
    for row in range(timing.ROWS):
        swapped[f"wl{row}"], swapped[f"rwl{row}"] = columns[f"rwl{row}"], columns[f"wl{row}"]
    with pytest.raises(timing.TimingError, match="reference point .* fails"):
        timing.bracket(timing.judge_address(swapped, cycles)["a_setup"])


def test_address_late_read_fails_by_growth(address_run):
    print("checking that a read of 0 15 % slow fails and one 5 % slow passes")
    cycles, _ = address_run
    index = point_index(cycles, "a_setup", 0.5, 0)
    base = READ + 0.05 - 0.0
    slow = timing.judge_address(ideal("address", cycles, late_read=(index, 0.15 * base)), cycles)
    assert verdicts(slow, "a_setup")[0.5] is False
    assert any("takes" in reason for reason in slow["a_setup"][1].reasons)
    fine = timing.judge_address(ideal("address", cycles, late_read=(index, 0.05 * base)), cycles)
    assert verdicts(fine, "a_setup")[0.5] is True


def test_address_read_of_one_captured_as_zero_fails(address_run):
    cycles, columns = address_run
    index = point_index(cycles, "a_setup", -0.5, 1)
    broken = dict(columns)
    broken["qout"] = columns["qout"].copy()
    time = columns["time"]
    window = (time > (timing.fall_ns(index) + 0.5) * 1e-9) & (time < (timing.rise_ns(index + 1)) * 1e-9)
    broken["qout"][window] = 0.0
    results = timing.judge_address(broken, cycles)
    assert verdicts(results, "a_setup") == {5.0: True, 0.5: True, -0.5: False}


@pytest.fixture(scope="module")
def data_plan():
    return timing.plan_run("data", {"din_setup": [5.0, 0.2, 0.1], "din_hold": [5.0, 0.1]})


def test_data_known_answer(data_plan):
    print("checking an ideal data run")
    results = timing.judge_data(ideal("data", data_plan), data_plan)
    assert verdicts(results, "din_setup") == {5.0: True, 0.2: True, 0.1: True}
    assert verdicts(results, "din_hold") == {5.0: True, 0.1: True}


def test_near_metastable_write_fails(data_plan):
    print("checking that a write left at 0.3 VDD of |Q - QB| fails")
    index = point_index(data_plan, "din_hold", 0.1, 1)
    results = timing.judge_data(ideal("data", data_plan, weak={index: 0.3}), data_plan)
    assert verdicts(results, "din_hold")[0.1] is False
    assert any("0.30 VDD of 1 when WL is off" in reason for reason in results["din_hold"][1].reasons)


def test_write_that_drops_after_the_word_line_fails(data_plan):
    print("checking that a cell written in time but lost before the next edge fails")
    index = point_index(data_plan, "din_setup", 0.2, 0)
    columns = ideal("data", data_plan)
    time = columns["time"]
    fade = (time > (timing.fall_ns(index) + 2.0) * 1e-9) & (time < (timing.fall_ns(index) + 2.5) * 1e-9)
    columns["xcell15.q"] = columns["xcell15.q"].copy()
    columns["xcell15.q"][fade] = 0.7
    results = timing.judge_data(columns, data_plan)
    assert verdicts(results, "din_setup") == {5.0: True, 0.2: False, 0.1: True}
    assert any("drops to" in reason for reason in results["din_setup"][1].reasons)


def test_late_write_fails_by_growth(data_plan):
    index = point_index(data_plan, "din_setup", 0.1, 1)
    results = timing.judge_data(ideal("data", data_plan, late_write=(index, 0.1)), data_plan)
    assert verdicts(results, "din_setup") == {5.0: True, 0.2: True, 0.1: False}


def test_other_cell_flipped_fails(data_plan):
    columns = ideal("data", data_plan)
    index = point_index(data_plan, "din_hold", 0.1, 0)
    time = columns["time"]
    flipped = time > (timing.rise_ns(index) + 1.0) * 1e-9
    columns["xcell3.q"] = np.where(flipped, VDD, columns["xcell3.q"])
    columns["xcell3.qb"] = np.where(flipped, 0.0, columns["xcell3.qb"])
    results = timing.judge_data(columns, data_plan)
    assert verdicts(results, "din_hold")[0.1] is False
    assert any("cell 3" in reason for reason in results["din_hold"][1].reasons)


def test_missing_column_fails(data_plan):
    columns = ideal("data", data_plan)
    del columns["wl15"]
    with pytest.raises(waves.WaveError, match="wl15"):
        timing.judge_data(columns, data_plan)


def test_short_run_fails(data_plan):
    columns = ideal("data", data_plan)
    short = {name: value[: len(value) // 2] for name, value in columns.items()}
    with pytest.raises(timing.TimingError, match="before its last cycle"):
        timing.judge_data(short, data_plan)


def test_wrong_supply_fails(data_plan):
    columns = ideal("data", data_plan)
    columns["vdd"] = columns["vdd"] * 0.0
    with pytest.raises(timing.TimingError, match="supply"):
        timing.judge_data(columns, data_plan)


# Boundary search on a known step

def step_search(boundary, fails_below, reference):
    """Run the search on a step that passes on the reference's side of the boundary."""
    coarse = [reference, 0.5, -0.5] if fails_below else [reference, -0.5, 0.5]
    further = timing.FURTHER_OFFSETS if fails_below else tuple(-offset for offset in timing.FURTHER_OFFSETS)

    def passes(offset):
        return offset >= boundary if fails_below else offset <= boundary

    points = [timing.Point(offset, offset, passes(offset), []) for offset in coarse]
    for _ in range(timing.MOST_RUNS):
        offsets = timing.next_offsets(points, reference, further)
        if not offsets:
            return timing.boundary(points, reference), len(points)
        points += [timing.Point(offset, offset, passes(offset), []) for offset in offsets]
    raise AssertionError("the search did not end")


@pytest.mark.parametrize("boundary", [0.1234, -0.3071, -2.2, 0.777, 3.3])
def test_search_fail_side_below(boundary):
    print(f"searching a step at {boundary} ns that fails below it")
    (passing, failing), count = step_search(boundary, True, 5.0)
    assert passing.passed and not failing.passed
    assert failing.planned < boundary <= passing.planned
    assert passing.planned - failing.planned <= timing.RESOLUTION_NS + 1e-9
    print(f"  bracketed by {passing.planned} and {failing.planned} in {count} points")


@pytest.mark.parametrize("boundary", [-0.1234, 0.3071, 2.2])
def test_search_fail_side_above(boundary):
    print(f"searching a step at {boundary} ns that fails above it")
    (passing, failing), _ = step_search(boundary, False, -5.0)
    assert passing.planned <= boundary < failing.planned
    assert failing.planned - passing.planned <= timing.RESOLUTION_NS + 1e-9


def test_search_keeps_the_first_failure_from_the_reference():
    print("checking that a failing point between passing ones ends the passes, in both orders")
    results = [timing.Point(offset, offset, passed, []) for offset, passed in
               [(5.0, True), (0.5, True), (0.45, True), (0.4, False), (0.35, True), (0.0, True)]]
    for points in (results, list(reversed(results))):
        passing, failing = timing.bracket(points)
        assert (passing.planned, failing.planned) == (0.45, 0.4)


def test_search_every_offset_passing_fails():
    points = [timing.Point(offset, offset, True, []) for offset in (5.0, *timing.FURTHER_OFFSETS)]
    with pytest.raises(timing.TimingError, match="every offset passes"):
        timing.next_offsets(points)


def test_search_failing_reference_fails():
    points = [timing.Point(5.0, 5.0, False, ["cell 5 never crosses to 1"]), timing.Point(0.5, 0.5, True, [])]
    with pytest.raises(timing.TimingError, match="reference point"):
        timing.next_offsets(points)


def test_unresolved_boundary_has_no_figure():
    points = [timing.Point(offset, offset, offset >= 0.1, []) for offset in (5.0, 0.5, 0.0)]
    with pytest.raises(timing.TimingError, match="bracketed to 500 ps"):
        timing.boundary(points)


def test_worst_input_in_both_orders():
    print("checking the worst signed figure in both orders of the inputs")

    def points(boundary):
        return [timing.Point(offset, offset, offset >= boundary, []) for offset in (5.0, boundary, boundary - 0.01)]

    found = {"a_setup": points(-0.3), "we_setup": points(0.2), "re_setup": points(-0.1),
             "a_hold": points(0.05), "we_hold": points(-0.4), "re_hold": points(-0.2)}
    figures = timing.bench_figures("address", found)
    assert figures["address_tsu_ns"] == pytest.approx(0.2) and figures["address_th_ns"] == pytest.approx(0.05)
    assert figures["address_tsu_margin_ns"] == pytest.approx(4.8)
    assert figures["address_tsu_a_ns"] == pytest.approx(-0.3)
    reordered = dict(reversed(list(found.items())))
    reordered["a_setup"], reordered["we_setup"] = points(0.4), points(-0.5)
    figures = timing.bench_figures("address", reordered)
    assert figures["address_tsu_ns"] == pytest.approx(0.4) and figures["address_th_ns"] == pytest.approx(0.05)


def test_missing_sweep_has_no_figure():
    found = {"din_setup": [timing.Point(offset, offset, offset > 0, []) for offset in (5.0, 0.01, 0.0)],
             "we_setup": [timing.Point(offset, offset, offset > 0, []) for offset in (5.0, 0.01, 0.0)]}
    with pytest.raises(timing.TimingError, match="no hold points for din"):
        timing.bench_figures("data", found)


# Plans and stimulus

def test_plans_change_each_swept_pin_at_its_offset():
    print("checking the planned edges of every sweep")
    for bench in ("address", "data"):
        for sweep in timing.SWEEPS[bench]:
            cycles = timing.plan_run(bench, {sweep.name: [5.0, -0.25]})
            index = point_index(cycles, sweep.name, -0.25)
            slot = next(number for number, (_, swept) in enumerate(sweep.group) if swept)
            pin = sweep.pins[-1]
            _, changes = timing.events(cycles, pin)
            edge = timing.rise_ns(index + slot) if sweep.kind == "setup" else timing.fall_ns(index + slot)
            wanted = edge + 0.25 if sweep.kind == "setup" else edge - 0.25
            assert any(abs(when - wanted) < 1e-6 for when, _ in changes), (sweep.name, changes)


def test_stimulus_matches_the_plans():
    print("checking the committed coarse stimulus against its generator")
    for bench in ("address", "data", "output"):
        committed = (timing.BENCHES / f"timing_{bench}_stimulus.sp").read_text()
        assert committed == timing.committed_stimulus(bench), f"run python3 -m ciestor.timing stimulus for {bench}"


def test_two_changes_too_close_fail():
    cycles = timing.plan_run("data", {"din_setup": [5.0]})
    cycles[2].leads["din"] = [(0.5, 1), (0.45, 0), (0.4, 1)]
    with pytest.raises(timing.TimingError, match="closer than two edges"):
        timing.events(cycles, "din")


def test_search_stops_on_a_stale_coarse_stimulus(tmp_path, monkeypatch):
    stale = tmp_path / "benches"
    stale.mkdir()
    (stale / "timing_data_stimulus.sp").write_text("* stale\n")
    monkeypatch.setattr(timing, "BENCHES", stale)
    monkeypatch.setattr(timing, "ROOT", tmp_path)
    with pytest.raises(timing.TimingError, match="not the generator's coarse run"):
        timing.search("data", "header", "netlist", tmp_path, runner=None)


def test_search_runs_until_resolved(tmp_path):
    print("running the search on a data bench with a known boundary on each sweep")
    boundaries = {"din_setup": 0.05, "din_hold": 0.137, "we_setup": -0.3, "we_hold": -1.7}

    def runner(bench, cycles, title, header, netlist, place):
        weak = {index: 0.3 for index, cycle in enumerate(cycles)
                if cycle.judged and cycle.judged[1] < boundaries[cycle.judged[0]]}
        return ideal(bench, cycles, weak=weak)

    points = timing.search("data", "header", "netlist", tmp_path, runner=runner)
    for name, edge in boundaries.items():
        passing, failing = timing.boundary(points[name])
        print(f"  {name}: {passing.planned} to {failing.planned} in {len(points[name])} points")
        assert failing.planned < edge <= passing.planned
        assert passing.planned - failing.planned <= timing.RESOLUTION_NS + 1e-9


# Search from the committed boundaries

DATA_BOUNDARIES = {"din_setup": 0.05, "din_hold": 0.137, "we_setup": -0.3, "we_hold": -1.7}


def data_runner(boundaries, titles):
    """The ideal data bench, whose writes are weak below each sweep's boundary; it keeps each run's title."""
    def runner(bench, cycles, title, header, netlist, place):
        titles.append(title)
        weak = {index: 0.3 for index, cycle in enumerate(cycles)
                if cycle.judged and cycle.judged[1] < boundaries[cycle.judged[0]]}
        return ideal(bench, cycles, weak=weak)
    return runner


def start_from(found, bench="data"):
    return {sweep.name: found[timing.boundary_name(bench, sweep.name)] for sweep in timing.SWEEPS[bench]}


def test_unchanged_circuit_closes_every_bracket_in_one_run(tmp_path):
    print("searching the ideal data bench from the coarse run, then again from the boundaries it found")
    coarse_titles, titles = [], []
    coarse = timing.search("data", "header", "netlist", tmp_path / "coarse",
                           data_runner(DATA_BOUNDARIES, coarse_titles))
    committed = timing.boundaries("data", coarse)
    points = timing.search("data", "header", "netlist", tmp_path / "warm", data_runner(DATA_BOUNDARIES, titles),
                           start_from(committed))
    print(f"  {len(coarse_titles)} runs from the coarse run, {len(titles)} from the committed boundaries")
    assert len(titles) == 1 and "committed boundaries" in titles[0]
    assert timing.boundaries("data", points) == committed
    before, after = timing.bench_figures("data", coarse), timing.bench_figures("data", points)
    for name, value in before.items():
        assert after[name] == pytest.approx(value, abs=timing.RESOLUTION_NS), name
    for name in DATA_BOUNDARIES:
        assert points[name][0].planned == 5.0 and len(points[name]) == 3


def test_moved_boundaries_are_searched_on(tmp_path):
    print("searching the ideal data bench from boundaries that two sweeps no longer have")
    titles = []
    committed = {name: round(edge - 0.0049, 4) for name, edge in DATA_BOUNDARIES.items()}
    moved = {**DATA_BOUNDARIES, "din_setup": 0.35, "we_hold": -2.2}
    points = timing.search("data", "header", "netlist", tmp_path, data_runner(moved, titles), committed)
    print(f"  resolved in {len(titles)} runs")
    assert len(titles) > 1
    for name, edge in moved.items():
        passing, failing = timing.boundary(points[name])
        print(f"  {name}: {passing.planned} to {failing.planned} in {len(points[name])} points")
        assert failing.planned < edge <= passing.planned
        assert passing.planned - failing.planned <= timing.RESOLUTION_NS + 1e-9
    assert len(points["din_hold"]) == len(points["we_setup"]) == 3


def straddled_search(boundary, start):
    """Run the search on a step at boundary from a committed one at start; return the bracket and the run count."""
    points = [timing.Point(offset, offset, offset >= boundary, []) for offset in (5.0, *timing.straddle(start))]
    for run in range(1, timing.MOST_RUNS + 1):
        offsets = timing.next_offsets(points, further=timing.further_offsets("address"))
        if not offsets:
            return timing.boundary(points), run
        points += [timing.Point(offset, offset, offset >= boundary, []) for offset in offsets]
    raise AssertionError("the search did not end")


@pytest.mark.parametrize("boundary, start, most", [
    (-0.0884, -0.0884, 1), (-0.0801, -0.0884, 1), (-0.0966, -0.0884, 1),
    (-0.35, -0.0884, 8), (0.42, -0.0884, 8), (-2.2, -0.2, 8), (-9.36, -9.0, 8), (-8.9, -9.3, 8)])
def test_straddle_closes_or_searches_on(boundary, start, most):
    print(f"searching a step at {boundary} ns from a committed boundary at {start} ns")
    (passing, failing), runs = straddled_search(boundary, start)
    print(f"  bracketed by {passing.planned} and {failing.planned} in {runs} runs")
    assert failing.planned < boundary <= passing.planned
    assert passing.planned - failing.planned <= timing.RESOLUTION_NS + 1e-9
    assert runs <= most


def test_straddle_is_ten_ps_either_side():
    assert timing.straddle(-0.0884) == [-0.0784, -0.0984]
    assert timing.committed_requests("data", {name: 0.1 for name in DATA_BOUNDARIES})["we_hold"] == [5.0, 0.11, 0.09]


@pytest.mark.parametrize("start", [4.995, 6.0, -9.85])
def test_committed_boundary_outside_the_search_fails(start):
    with pytest.raises(timing.TimingError, match="outside the search's range"):
        timing.committed_requests("data", {**DATA_BOUNDARIES, "din_hold": start})


def test_committed_boundary_of_a_sweep_missing_fails():
    with pytest.raises(timing.TimingError, match="no committed boundary for we_hold"):
        timing.committed_requests("data", {name: -0.1 for name in ("din_setup", "din_hold", "we_setup")})


def test_coarse_offsets_come_first_past_an_open_bracket():
    assert timing.further_offsets("address")[:3] == (0.0, -0.5, -1.0)
    assert timing.further_offsets("data")[:3] == (0.5, 0.0, -0.5)


def committed_files(tmp_path, monkeypatch, change=None):
    """A committed tt file of made-up values in a folder of its own, changed by change."""
    from ciestor import model_common, modelparams
    values = {name: 0.5 for name, _, _ in modelparams.PARAMETERS}
    values.update({name: -0.1 for name, _, _ in modelparams.BOUNDARIES})
    path = modelparams.write(tmp_path / "tt.svh", "tt", values, "made up by a test")
    if change:
        path.write_text(change(path.read_text()))
    monkeypatch.setattr(model_common, "COMMITTED", tmp_path)
    return path


def test_committed_start_reads_every_boundary(tmp_path, monkeypatch):
    committed_files(tmp_path, monkeypatch)
    monkeypatch.delenv(timing.START, raising=False)
    start = timing.committed_start("tt")
    assert set(start) == {"address", "data"} and start["data"]["we_hold"] == -0.1
    assert set(start["address"]) == {sweep.name for sweep in timing.SWEEPS["address"]}


@pytest.mark.parametrize("change, message", [
    (lambda text: "\n".join(line for line in text.splitlines() if "BOUNDARY_ADDRESS_RE_HOLD" not in line),
     "has no boundary_address_re_hold_ns"),
    (lambda text: text.replace("BOUNDARY_DATA_DIN_SETUP_NS = -0.1;", "BOUNDARY_DATA_DIN_SETUP_NS = -0.1x;"),
     "not a parameter line"),
])
def test_committed_start_refuses_a_missing_or_garbled_boundary(tmp_path, monkeypatch, change, message):
    from ciestor import modelparams
    committed_files(tmp_path, monkeypatch, change)
    monkeypatch.delenv(timing.START, raising=False)
    with pytest.raises(modelparams.ParameterError, match=message):
        timing.committed_start("tt")


def test_committed_start_refuses_a_missing_file(tmp_path, monkeypatch):
    from ciestor import model_common
    monkeypatch.setattr(model_common, "COMMITTED", tmp_path)
    monkeypatch.delenv(timing.START, raising=False)
    with pytest.raises(model_common.ModelBenchError, match="no committed parameter file"):
        timing.committed_start("tt")


def test_coarse_start_only_when_asked(tmp_path, monkeypatch):
    from ciestor import model_common
    monkeypatch.setattr(model_common, "COMMITTED", tmp_path)
    monkeypatch.setenv(timing.START, "coarse")
    assert timing.committed_start("tt") is None
    monkeypatch.setenv(timing.START, "cold")
    with pytest.raises(timing.TimingError, match="neither committed nor coarse"):
        timing.committed_start("tt")


# Output hold

def output_columns(cycles, flop_hold, dout_delay):
    """Waveforms of the output bench: DOUT leaves low dout_delay after CLK falls, the flop needs flop_hold."""
    time = np.arange(0.0, timing.rise_ns(len(cycles)) * 1e-9, STEP / 2)
    clock = []
    for index in range(len(cycles)):
        clock += [(timing.rise_ns(index), 1), (timing.fall_ns(index), 0)]
    clk = ramp(time, clock, 0)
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


def test_output_garbled_file_fails(tmp_path):
    path = tmp_path / "timing_output.txt"
    path.write_text((CASES / "garbled_number.txt").read_text())
    with pytest.raises(waves.WaveError):
        waves.read(path)


# Command

def run_command(environment):
    return subprocess.run([sys.executable, "-m", "ciestor.timing"], cwd=timing.ROOT, env=environment,
                          capture_output=True, text=True)


def test_command_outside_the_signoff_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = run_command(environment)
    assert result.returncode != 0 and "ERROR" in result.stdout and "SIGNOFF_HEADER" in result.stdout


def test_command_with_a_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(tmp_path / "absent.spice"),
                       SIGNOFF_DIR=str(tmp_path))
    result = run_command(environment)
    assert result.returncode != 0 and "absent.spice" in result.stdout


def test_address_sweeps_have_rows_of_their_own():
    print("checking that no two address sweeps write the same row")
    seen = {}
    for sweep in timing.SWEEPS["address"]:
        rows = {timing.row_of(values) for values, _ in sweep.group}
        assert rows == set(sweep.states), sweep.name
        for row in rows:
            assert row not in seen, f"{sweep.name} and {seen.get(row)} share row {row}"
            seen[row] = sweep.name
    cycles = timing.plan_run("address", timing.coarse_requests("address"))
    for row, value in timing.START_STATES["address"].items():
        assert f".ic v(xcell{row}.q)={'{vdd}' if value else 0} " in timing.stimulus_text("address", cycles, "test")


def test_margins_place_the_next_points_across_the_boundary():
    print("checking that a linear margin brackets a boundary in one run after the coarse one")
    boundary = -0.2345

    def point(offset):
        return timing.Point(offset, offset, offset >= boundary, [], 0.2 * (offset - boundary))

    points = [point(offset) for offset in (5.0, 0.0, -0.5)]
    offsets = timing.next_offsets(points)
    assert len(offsets) == 2 and offsets[0] - offsets[1] == pytest.approx(timing.RESOLUTION_NS)
    points += [point(offset) for offset in offsets]
    assert timing.next_offsets(points) == []
    passing, failing = timing.boundary(points)
    assert failing.planned < boundary <= passing.planned


def test_margins_that_miss_fall_back_to_halving():
    print("checking that a misleading margin costs a halving, not the search")
    boundary = -0.45

    def point(offset):
        return timing.Point(offset, offset, offset >= boundary, [], 0.05 if offset >= boundary else -0.01)

    points = [point(offset) for offset in (5.0, 0.0, -0.5)]
    for run in range(timing.MOST_RUNS):
        offsets = timing.next_offsets(points)
        if not offsets:
            break
        points += [point(offset) for offset in offsets]
    print(f"  resolved in {run} runs, {len(points)} points")
    passing, failing = timing.boundary(points)
    assert failing.planned < boundary <= passing.planned
    assert run <= 8


def test_outright_failure_halves_the_bracket():
    points = [timing.Point(5.0, 5.0, True, [], 0.09), timing.Point(0.0, 0.0, True, [], 0.05),
              timing.Point(-0.5, -0.5, False, [], -1.0)]
    assert timing.next_offsets(points) == [-0.25]


def test_undecided_cell_of_another_sweep_is_left_out(address_run):
    print("checking that another sweep's undecided cell does not fail a point")
    cycles, columns = address_run
    index = point_index(cycles, "re_hold", 5.0)
    held = dict(columns)
    time = columns["time"]
    undecided = (time > (timing.rise_ns(index) - 8.0) * 1e-9) & (time < (timing.rise_ns(index) + 4.0) * 1e-9)
    held["xcell7.q"] = np.where(undecided, VDD / 2, columns["xcell7.q"])
    held["xcell7.qb"] = np.where(undecided, VDD / 2, columns["xcell7.qb"])
    results = timing.judge_address(held, cycles)
    assert verdicts(results, "re_hold") == {5.0: True, 0.3: True}

    # The sweep's own row is still held to its plan
    held["xcell15.q"] = np.where(undecided, VDD / 2, columns["xcell15.q"])
    held["xcell15.qb"] = np.where(undecided, VDD / 2, columns["xcell15.qb"])
    with pytest.raises(timing.TimingError, match="reference point"):
        timing.bracket(timing.judge_address(held, cycles)["re_hold"])
