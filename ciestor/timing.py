"""Setup, hold and output hold of the pins."""

import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import blockrun, edges, waves

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

# Bench clock, 50 MHz with the first rising edge at 10 ns
PERIOD_NS = 20.0
FIRST_RISE_NS = 10.0
HIGH_NS = 10.0

# Inputs normally change in the middle of the low phase
MIDDLE_NS = 5.0
EDGE_NS = 0.1

# Offsets from the edge, moved 50 ps closer each cycle
# The sweep goes on past the edge to 1 ns on its far side, so that every run shows where an input
# fails, although a figure below 0 is printed as 0.
STEP_NS = 0.05
LARGEST_NS = 1.5
SMALLEST_NS = -1.0
SETUP_OFFSETS = tuple(round(LARGEST_NS - STEP_NS * index, 4)
                      for index in range(int(round((LARGEST_NS - SMALLEST_NS) / STEP_NS)) + 1))
HOLD_OFFSETS = SETUP_OFFSETS

# Data edges at the second flip-flop, from 0.5 ns after the clock edge to 0.4 ns before it
FLOP_STEP_NS = 0.025
FLOP_OFFSETS = tuple(round(0.5 - FLOP_STEP_NS * index, 4) for index in range(37))

# Levels of the pass rules, as shares of VDD
SELECTED = 0.9
UNSELECTED = 0.1
HOLDS = 0.9
LEAVES = 0.1

# Times of the cell checks, from the cycle's rising edge
CHECK_BEFORE_NS = -6.0
CHECK_AFTER_NS = 14.0

# Window of the word-line checks, from the cycle's rising edge
WINDOW_NS = (-4.5, 14.5)

ROWS = 16
ADDRESS_BITS = ("a0", "a1", "a2", "a3")
DATA_ROW = 15


class TimingError(ValueError):
    pass


@dataclass
class Cycle:
    values: dict
    leads: dict = field(default_factory=dict)
    judged: tuple = None
    exit: tuple = None
    after: dict = None


def rise_ns(index):
    return FIRST_RISE_NS + PERIOD_NS * index


def fall_ns(index):
    return rise_ns(index) + HIGH_NS


def address_values(row):
    return {bit: row >> index & 1 for index, bit in enumerate(ADDRESS_BITS)}


# Cycle plans

def sweep(cycles, name, pins, kind, offsets, values_of, changes=None):
    """Append one judged cycle an offset, the swept input flipping from each cycle to the next.

    For setup the change into the cycle comes the offset before its rising edge. For hold the change
    out of the cycle comes the offset after its falling edge, as a lead into the next cycle.
    changes(offset, values) may give the swept pins' own list of (lead, value) changes.
    """
    for number, offset in enumerate(offsets):
        values = values_of(number)
        cycle = Cycle(values, {}, (name, kind, offset))
        if kind == "setup":
            planned = changes(offset, values) if changes else None
            for pin in pins:
                cycle.leads[pin] = planned or [(offset, values[pin])]
        else:
            cycle.exit = (pins, offset, changes)
        cycles.append(cycle)
    cycles[-1].after = values_of(len(offsets))
    return cycles


def settle_exits(cycles):
    """Move each hold cycle's exit changes onto the leads of the cycle after it."""
    for index, cycle in enumerate(cycles):
        if not cycle.exit:
            continue
        if index + 1 == len(cycles):
            raise TimingError("a hold cycle needs a cycle after it")
        following = cycles[index + 1]
        pins, offset, changes = cycle.exit
        for pin in pins:
            if pin in following.leads:
                raise TimingError(f"cycle {index + 1} has two changes of {pin}")
            planned = changes(offset, following.values) if changes else [(HIGH_NS - offset, following.values[pin])]
            if planned[-1][1] != following.values[pin]:
                raise TimingError(f"the exit of cycle {index} leaves {pin} at {planned[-1][1]}, not {following.values[pin]}")
            following.leads[pin] = planned
    return cycles


def finish(cycles):
    cycles.append(Cycle(dict(cycles[-1].after or cycles[-1].values)))
    return check_changes(settle_exits(cycles))


def address_plan():
    """Cycles of the address bench: A, WE and RE each against both edges."""
    cycles = [Cycle({**address_values(5), "we": 1, "re": 0})]

    # Swap rows 10 and 5 in write cycles, so that every address bit changes
    for kind, offsets in (("setup", SETUP_OFFSETS), ("hold", HOLD_OFFSETS)):
        sweep(cycles, "a", ADDRESS_BITS, kind, offsets,
              lambda n: {**address_values(10 if n % 2 == 0 else 5), "we": 1, "re": 0})

    # Alternate an access at row 5 with an idle cycle
    for enable, other in (("we", "re"), ("re", "we")):
        for kind, offsets in (("setup", SETUP_OFFSETS), ("hold", HOLD_OFFSETS)):
            first = 1 - cycles[-1].values[enable]
            sweep(cycles, enable, (enable,), kind, offsets,
                  lambda n, enable=enable, other=other, first=first: {**address_values(5), enable: first ^ n % 2, other: 0})
    return finish(cycles)


def data_plan():
    """Cycles of the data bench: writes at row 15, each the opposite of the one before."""
    base = {**address_values(DATA_ROW), "re": 0, "we": 1}
    cycles = [Cycle({**base, "din": 1})]

    def bridge():
        """Append a plain write of the opposite value, which puts the cell right after a failed sweep; return the next value."""
        value = 1 - cycles[-1].values["din"]
        cycles.append(Cycle({**base, "din": value}))
        return 1 - value

    def flipping(n, first):
        return {**base, "din": first ^ (n % 2)}

    for kind, offsets in (("setup", SETUP_OFFSETS), ("hold", HOLD_OFFSETS)):
        first = bridge()
        sweep(cycles, "din", ("din",), kind, offsets, lambda n, first=first: flipping(n, first))

    # Drop WE early in the low phase and move its return toward the rising edge
    first = bridge()
    sweep(cycles, "we", ("we",), "setup", SETUP_OFFSETS, lambda n: flipping(n, first),
          lambda offset, values: [(7.0, 0), (offset, 1)])

    # Move WE's drop toward the falling edge, and return it early in the low phase
    first = bridge()
    sweep(cycles, "we", ("we",), "hold", HOLD_OFFSETS, lambda n: flipping(n, first),
          lambda offset, values: [(HIGH_NS - offset, 0), (7.0, 1)])
    return finish(cycles)


def output_plan():
    """Cycles of the output bench: a write of 0 at row 15, then reads of it, the second flop's data flipping."""
    base = {**address_values(DATA_ROW), "din": 0}
    cycles = [Cycle({**base, "we": 1, "re": 0, "flop_d": 0})]
    sweep(cycles, "flop_d", ("flop_d",), "hold", FLOP_OFFSETS,
          lambda n: {**base, "we": 0, "re": 1, "flop_d": 1 - n % 2})
    return finish(cycles)


PLANS = {"address": address_plan, "data": data_plan, "output": output_plan}


# Stimulus

def events(cycles, name):
    """Times (ns) and values of one input's changes, its first value at time 0."""
    first = cycles[0].values[name]
    changes = []
    level = first
    for index, cycle in enumerate(cycles):
        planned = cycle.leads.get(name)
        if planned is None:
            planned = [(MIDDLE_NS, cycle.values[name])] if cycle.values[name] != level else []
        for lead, value in sorted(planned, key=lambda event: -event[0]):
            if value != level:
                changes.append((rise_ns(index) - lead, value))
                level = value
        if level != cycle.values[name]:
            raise TimingError(f"{name} ends its changes at {level}, not {cycle.values[name]}, before cycle {index}")
    times = [time for time, _ in changes]
    if any(later - earlier < 2 * EDGE_NS for earlier, later in zip(times, times[1:])):
        raise TimingError(f"two changes of {name} are closer than two edges")
    return first, changes


def pwl(cycles, name):
    def level(value):
        return "{vdd}" if value else "0"

    first, changes = events(cycles, name)
    points = [f"0 {level(first)}"]
    previous = first
    for time, value in changes:
        points.append(f"{time - EDGE_NS / 2:.4f}n {level(previous)} {time + EDGE_NS / 2:.4f}n {level(value)}")
        previous = value
    points.append(f"{rise_ns(len(cycles)):g}n {level(previous)}")
    lines = [f"v{name} {name}_source 0 PWL("]
    lines += [f"+ {point}" for point in points]
    lines.append("+ )")
    return "\n".join(lines)


def check_changes(cycles):
    """Every judged cycle's swept input must change at its offset."""
    for index, cycle in enumerate(cycles):
        if not cycle.judged:
            continue
        name, kind, _ = cycle.judged
        pin = "a3" if name == "a" else name
        neighbour = cycles[index - 1] if kind == "setup" else cycles[index + 1]
        changing = cycle if kind == "setup" else neighbour
        if len(changing.leads.get(pin, [])) > 1:
            continue
        if neighbour.values[pin] == cycle.values[pin]:
            raise TimingError(f"{pin} does not change at the {kind} edge of cycle {index}")
    return cycles


def stimulus(bench):
    cycles = PLANS[bench]()
    names = list(cycles[0].values)
    lines = [f"* {bench} timing stimulus: generated by python3 -m ciestor.timing stimulus, do not edit",
             f".param timing_stop={rise_ns(len(cycles)):g}n"]
    for name in names:
        lines.append(pwl(cycles, name))
    return "\n".join(lines) + "\n"


# Judging

def edge_time(time, value, nominal, level, window=1.0):
    """The crossing of level nearest to the nominal time (ns), either way, in seconds."""
    start, stop = (nominal - window) * 1e-9, (nominal + window) * 1e-9
    found = []
    for direction in (1, -1):
        try:
            found.append(edges.crossing(time, value, level, direction, start, stop))
        except edges.EdgeError:
            pass
    if not found:
        raise TimingError(f"no edge near {nominal:g} ns")
    return min(found, key=lambda when: abs(when - nominal * 1e-9))


def peak(time, value, start_ns, stop_ns):
    time = np.asarray(time)
    inside = (time >= start_ns * 1e-9) & (time <= stop_ns * 1e-9)
    if not inside.any():
        raise TimingError(f"no points between {start_ns:g} and {stop_ns:g} ns")
    return float(np.max(np.asarray(value)[inside]))


def smallest_passing(results, name):
    """The smallest offset that passes with every larger offset passing, 0 when all pass down to 0.

    results are (offset_ns, passed) pairs in any order. The largest offset must pass, or there is no
    figure.
    """
    if not results:
        raise TimingError(f"no judged cycle for {name}")
    ordered = sorted(results, key=lambda item: -item[0])
    if not ordered[0][1]:
        raise TimingError(f"{name} fails even at the largest offset, {ordered[0][0]:g} ns")
    return max(boundary(ordered), 0.0)


def boundary(results):
    """The smallest offset passing with every larger one passing, signed; the smallest tried when all pass."""
    ordered = sorted(results, key=lambda item: -item[0])
    smallest = ordered[0][0]
    for offset, passed in ordered:
        if not passed:
            break
        smallest = offset
    return smallest


def worst(figures):
    """The largest figure and its name; equal figures keep the first name."""
    if not figures:
        raise TimingError("no figure to pick the worst from")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


def measured_offset(columns, plan_cycle, index, name, kind, vdd):
    """The offset at the pins (ns) between the input's 50 % crossing and the clock's."""
    time = waves.column(columns, "time")
    clock = waves.column(columns, "clk")
    pin = "a3" if name == "a" else name
    if kind == "setup":
        edge = edge_time(time, clock, rise_ns(index), vdd / 2)
        change = edge_time(time, waves.column(columns, pin), rise_ns(index) - plan_cycle.judged[2], vdd / 2)
        return (edge - change) * 1e9
    edge = edge_time(time, clock, fall_ns(index), vdd / 2)
    change = edge_time(time, waves.column(columns, pin), fall_ns(index) + plan_cycle.judged[2], vdd / 2)
    return (change - edge) * 1e9


def supply(columns):
    vdd = float(np.median(waves.column(columns, "vdd")))
    if not 1.0 < vdd < 2.5:
        raise TimingError(f"supply of {vdd:g} V is not a 1.8 V supply")
    return vdd


def check_span(columns, cycles):
    time = waves.column(columns, "time")
    if time[-1] < (rise_ns(len(cycles) - 1)) * 1e-9:
        raise TimingError(f"the run stops at {time[-1] * 1e9:.1f} ns, before its last cycle")


def judge_address(columns, cycles=None):
    """Pass or fail of each judged cycle, by input and edge, with the offsets measured at the pins."""
    cycles = cycles or address_plan()
    check_span(columns, cycles)
    vdd = supply(columns)
    time = waves.column(columns, "time")
    lines = {f"{kind}{row}": waves.column(columns, f"{kind}{row}") for kind in ("wl", "rwl") for row in range(ROWS)}
    results = {}
    for index, cycle in enumerate(cycles):
        if not cycle.judged:
            continue
        name, kind, _ = cycle.judged
        row = sum(cycle.values[bit] << number for number, bit in enumerate(ADDRESS_BITS))
        selected = "wl" if cycle.values["we"] else "rwl" if cycle.values["re"] else None
        start, stop = rise_ns(index) + WINDOW_NS[0], rise_ns(index) + WINDOW_NS[1]
        passed = True
        for line, value in lines.items():
            top = peak(time, value, start, stop)
            if selected and line == f"{selected}{row}":
                passed &= top >= SELECTED * vdd
            else:
                passed &= top <= UNSELECTED * vdd
        offset = measured_offset(columns, cycle, index, name, kind, vdd)
        results.setdefault((name, kind), []).append((offset, passed))
    return results


def cell_state(columns, when_ns, vdd):
    """1 or 0 where |Q - QB| is above 0.9 VDD, else None."""
    time = waves.column(columns, "time")
    difference = edges.level_at(time, waves.column(columns, "xcell.q"), when_ns * 1e-9) - \
        edges.level_at(time, waves.column(columns, "xcell.qb"), when_ns * 1e-9)
    if abs(difference) <= HOLDS * vdd:
        return None
    return 1 if difference > 0 else 0


def judge_data(columns, cycles=None):
    """Pass or fail of each judged write: the opposite held before, the written value after."""
    cycles = cycles or data_plan()
    check_span(columns, cycles)
    vdd = supply(columns)
    results = {}
    for index, cycle in enumerate(cycles):
        if not cycle.judged:
            continue
        name, kind, _ = cycle.judged
        wanted = cycle.values["din"]
        before = cell_state(columns, rise_ns(index) + CHECK_BEFORE_NS, vdd)
        after = cell_state(columns, rise_ns(index) + CHECK_AFTER_NS, vdd)
        passed = before == 1 - wanted and after == wanted
        offset = measured_offset(columns, cycle, index, name, kind, vdd)
        results.setdefault((name, kind), []).append((offset, passed))
    return results


def timing_figures(results, inputs):
    """tsu_ns and th_ns of each input and the worst of them, with the worst input's name."""
    figures, worst_inputs = {}, {}
    for kind, short in (("setup", "tsu"), ("hold", "th")):
        each = {}
        for name in inputs:
            if (name, kind) not in results:
                raise TimingError(f"no {kind} cycles for {name}")
            each[name] = smallest_passing(results[(name, kind)], f"{kind} of {name}")
            figures[f"{short}_{name}_ns"] = each[name]
            lowest = min(offset for offset, _ in results[(name, kind)])
            reach = boundary(results[(name, kind)])
            failed = "every offset passes" if reach == lowest and all(p for _, p in results[(name, kind)]) else \
                f"passes down to {reach:.3f} ns"
            print(f"{kind} of {name.upper()}: {failed} (offsets from the {'rising' if kind == 'setup' else 'falling'} "
                  f"edge, tried down to {lowest:.3f} ns)")
        name, figures[f"{short}_ns"] = worst(each)
        worst_inputs[short] = [other for other in inputs if each[other] == each[name]]
    return figures, worst_inputs


def judge_output(columns, cycles=None):
    """toh_ns, the second flop's hold and the capture margin of DOUT at its flop."""
    cycles = cycles or output_plan()
    check_span(columns, cycles)
    vdd = supply(columns)
    time = waves.column(columns, "time")
    clock = waves.column(columns, "clk")
    flop_clock = waves.column(columns, "clkb")
    dout = waves.column(columns, "dout")
    data = waves.column(columns, "flop_d")
    captured = waves.column(columns, "flop_q")
    held, after_edge, hold_results = [], [], []
    for index, cycle in enumerate(cycles):
        if not cycle.judged:
            continue

        # Check the read of 0, then time DOUT leaving its low level
        if peak(time, dout, rise_ns(index) + 5.0, fall_ns(index) - 0.5) > LEAVES * vdd:
            raise TimingError(f"DOUT is not low late in read cycle {index}")
        clock_fall = edges.crossing(time, clock, vdd / 2, -1, (fall_ns(index) - 1) * 1e-9, (fall_ns(index) + 1) * 1e-9)
        flop_edge = edges.crossing(time, flop_clock, vdd / 2, 1, clock_fall, (fall_ns(index) + 2) * 1e-9)
        dout_leaves = edges.crossing(time, dout, LEAVES * vdd, 1, clock_fall - 0.5e-9, (fall_ns(index) + 5) * 1e-9)
        held.append((dout_leaves - clock_fall) * 1e9)
        after_edge.append((dout_leaves - flop_edge) * 1e9)

        # Time the second flop's data leaving its old level, and check what it captured
        old = cycle.values["flop_d"]
        nominal = fall_ns(index) + cycle.judged[2]
        level = LEAVES * vdd if old == 0 else (1 - LEAVES) * vdd
        change = edge_time(time, data, nominal, level)
        sample = edges.level_at(time, captured, flop_edge + 2e-9)
        got = 1 if sample > vdd / 2 else 0
        settled = abs(sample - got * vdd) < UNSELECTED * vdd
        hold_results.append(((change - flop_edge) * 1e9, settled and got == old))
    if not held:
        raise TimingError("no judged read cycle")
    flop_hold = flop_hold_ns(hold_results)
    figures = {
        "toh_ns": min(held),
        "dout_after_flop_edge_ns": min(after_edge),
        "flop_hold_ns": flop_hold,
    }

    # DOUT must stay at its level from the flop's edge for as long as the flop needs
    figures["capture_margin_ns"] = figures["dout_after_flop_edge_ns"] - flop_hold
    return figures


def flop_hold_ns(results):
    """The flop's hold, signed: the smallest data-edge offset after its clock edge that still captures the old value."""
    if not results:
        raise TimingError("no judged flop cycle")
    ordered = sorted(results, key=lambda item: -item[0])
    if not ordered[0][1]:
        raise TimingError(f"the flop loses its old value even with the data edge {ordered[0][0]:g} ns after its clock")
    smallest = ordered[0][0]
    for offset, passed in ordered:
        if not passed:
            return smallest
        smallest = offset
    raise TimingError("the flop keeps its old value at every offset, so its hold was not reached")


# Runs

INPUTS = {"address": ("a", "we", "re"), "data": ("din", "we")}
WAVES = {"address": "timing_address.txt", "data": "timing_data.txt", "output": "timing_output.txt"}


def analyse(bench, folder):
    columns = waves.read(Path(folder) / WAVES[bench])
    if bench == "output":
        return judge_output(columns), {}
    judge = judge_address if bench == "address" else judge_data
    return timing_figures(judge(columns), INPUTS[bench])


def report(bench, figures, worst_inputs):
    for short, names in worst_inputs.items():
        edge = "setup" if short == "tsu" else "hold"
        print(f"worst {edge} of the {bench} bench: {', '.join(name.upper() for name in names)}, "
              f"{figures[f'{short}_ns']:.3f} ns")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


def model_parameters(header, netlist, folder):
    """Run the three timing decks through the sign-off's files and return the model's timing parameters."""
    folder = Path(folder)
    found = {}
    for bench in ("address", "data", "output"):
        place = folder / f"timing_{bench}"
        deck = blockrun.compose(BENCHES / f"timing_{bench}.sp", header, netlist, place / f"timing_{bench}.sp")
        blockrun.run(deck, place)
        figures, worst_inputs = analyse(bench, place)
        report(bench, figures, worst_inputs)
        found[bench] = figures
    return {
        "t_su_ns": float(max(found["address"]["tsu_ns"], found["data"]["tsu_ns"])),
        "t_h_ns": float(max(found["address"]["th_ns"], found["data"]["th_ns"])),
        "t_oh_ns": float(found["output"]["toh_ns"]),
    }


def write_stimulus():
    for bench in PLANS:
        path = BENCHES / f"timing_{bench}_stimulus.sp"
        path.write_text(stimulus(bench))
        print(f"wrote {path}")


def main(arguments):
    if arguments == ["stimulus"]:
        write_stimulus()
        return 0
    if len(arguments) != 1 or arguments[0] not in WAVES:
        print("usage: python3 -m ciestor.timing address|data|output|stimulus", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures, worst_inputs = analyse(arguments[0], folder)
    except (TimingError, waves.WaveError, edges.EdgeError) as problem:
        print(f"ERROR: {problem}")
        return 1
    report(arguments[0], figures, worst_inputs)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
