"""Setup, hold and output hold of the pins"""

import os
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path
from time import monotonic

import numpy as np

from . import blockrun, edges, model_common, modelparams, waves

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

# Bench clock, 50 MHz with the first rising edge at 10 ns
PERIOD_NS = 20.0
FIRST_RISE_NS = 10.0
HIGH_NS = 10.0
LOW_NS = PERIOD_NS - HIGH_NS
EDGE_NS = 0.1

# Inputs normally change in the middle of the low phase, and a point at that offset is the reference
MIDDLE_NS = 5.0

# Offsets of the search, in ns before the rising edge (setup) or after the falling edge (hold)
# The coarse run brackets most boundaries, and each later run halves every open bracket. Where every
# offset passes, the next run goes four offsets further toward the other edge, to 0.2 ns short
# of it, where a change comes before the word line's own edge. A bracket wider than WIDE_NS first gets points at the LADDER_NS distances
# from its failing end, where a boundary just past a coarse offset lies. The data bench's cycles
# are cheap, and DIN's hold is above 0, so its coarse run starts earlier.
COARSE_OFFSETS = {"address": (0.0, -0.5), "data": (0.5, 0.0, -0.5)}
FURTHER_OFFSETS = (-1.0, -1.5, -2.5, -4.0, -6.0, -8.0, -9.0, -9.5, -9.8)
FURTHER_EACH_RUN = 4
RESOLUTION_NS = 0.020
WIDE_NS = 1.0
LADDER_NS = (0.25, 0.5, 1.0, 2.0)
OUTRIGHT = -0.5
ACTIVE = 0.08
MOST_RUNS = 12

# The first run of a search from the committed boundaries straddles each one by this much either side,
# so an unchanged circuit closes every bracket to the resolution in that run
STRADDLE_NS = RESOLUTION_NS / 2

# Set to coarse, this starts the search from the coarse offsets, for a corner with no committed boundaries
START = "CIESTOR_TIMING_START"

# Levels of the pass rule, as shares of VDD
WRITTEN = 0.9
SELECTED = 0.9
UNSELECTED = 0.1
WORDLINE_OFF = 0.1
SETTLED = 0.1

# Read access and write time may grow by this factor against the reference point
GROWTH = 1.10

# Check times and windows, in ns from the cycle's rising edge
BEFORE_NS = -6.0
LINES_WINDOW_NS = (-4.5, 14.5)
WORDLINE_FALL_NS = 3.0
CAPTURE_NS = HIGH_NS + 2.0

ROWS = 16
ADDRESS_BITS = ("a0", "a1", "a2", "a3")
DATA_ROW = 15

# WE leaves the data bench's writes early in the low phase and comes back late in it
WE_DROP_LEAD_NS = 7.0
WE_RETURN_LEAD_NS = 2.5

# Data edges at the output bench's second flip-flop, from 0.3 ns after the clock edge to 0.2 ns before it
FLOP_STEP_NS = 0.025
FLOP_OFFSETS = tuple(round(0.3 - FLOP_STEP_NS * index, 4) for index in range(21))
LEAVES = 0.1


class TimingError(ValueError):
    pass


@dataclass
class Cycle:
    values: dict
    leads: dict = field(default_factory=dict)
    exits: dict = field(default_factory=dict)
    judged: tuple = None
    segment: str = None


@dataclass(frozen=True)
class Sweep:
    bench: str
    pin: str
    kind: str
    pins: tuple
    group: tuple
    states: dict
    preamble: tuple = ()
    changes: object = None

    @property
    def name(self):
        return f"{self.pin}_{self.kind}"


@dataclass
class Point:
    planned: float
    measured: float
    passed: bool
    reasons: list
    margin: float = None


def rise_ns(index):
    return FIRST_RISE_NS + PERIOD_NS * index


def fall_ns(index):
    return rise_ns(index) + HIGH_NS


def address_values(row):
    return {bit: row >> index & 1 for index, bit in enumerate(ADDRESS_BITS)}


def row_of(values):
    return sum(values[bit] << index for index, bit in enumerate(ADDRESS_BITS))


# Sweep groups

def access(row, we=0, re=0, din=0):
    return {**address_values(row), "we": we, "re": re, "din": din}


def write(row, value):
    return access(row, we=1, din=value)


def read(row, din):
    return access(row, re=1, din=din)


def idle(row, din):
    return access(row, din=din)


def data_write(value):
    return {**access(DATA_ROW, we=1, din=value)}


def address_group(low, high, kind):
    """Reads of 0 and 1 and writes at two rows that differ in every address bit, each against the other.

    A read of 1 shows the other row's read line if it is late or early, and a write shows its word line.
    Unjudged writes set the rows for the next judged write.
    """
    if kind == "setup":
        return ((read(low, 1), True), (read(high, 1), True), (write(high, 0), False),
                (write(low, 1), True), (write(low, 0), False), (write(high, 1), True))
    return ((read(low, 1), True), (read(high, 1), True), (write(low, 1), False),
            (write(low, 0), True), (write(high, 0), False), (write(high, 1), True))


def enable_group(row, pin):
    """An access and an idle cycle in turn, DIN set against the cell in idle cycles."""
    if pin == "we":
        return ((write(row, 1), True), (idle(row, 0), True), (write(row, 0), True), (idle(row, 1), True))
    return ((read(row, 0), True), (idle(row, 0), True))


# DIN and WE on the data bench: writes of 0 and 1 in turn at row 15
DATA_GROUP = ((data_write(0), True), (data_write(1), True))


def we_setup_changes(offset, value):
    """WE leaves early in the low phase and comes back at the offset before the rising edge."""
    return [(WE_DROP_LEAD_NS, 0), (offset, value)]


def we_hold_changes(offset, value):
    """WE leaves at the offset after the falling edge and comes back late in the low phase."""
    return [(offset, 0), (LOW_NS - WE_RETURN_LEAD_NS, value)]


# Each address sweep has rows of its own, preset by the stimulus, so that a failing point leaves
# the next sweep's cells alone and needs no writes to put right. The data sweeps share row 15, so
# each starts with a write of 1.
SWEEPS = {
    "address": (
        Sweep("address", "a", "setup", ADDRESS_BITS, address_group(5, 10, "setup"), {5: 0, 10: 1}),
        Sweep("address", "a", "hold", ADDRESS_BITS, address_group(6, 9, "hold"), {6: 0, 9: 1}),
        Sweep("address", "we", "setup", ("we",), enable_group(3, "we"), {3: 0}),
        Sweep("address", "we", "hold", ("we",), enable_group(12, "we"), {12: 0}),
        Sweep("address", "re", "setup", ("re",), enable_group(0, "re"), {0: 0}),
        Sweep("address", "re", "hold", ("re",), enable_group(15, "re"), {15: 0}),
    ),
    "data": (
        Sweep("data", "din", "setup", ("din",), DATA_GROUP, {DATA_ROW: 1}, (data_write(1),)),
        Sweep("data", "din", "hold", ("din",), DATA_GROUP, {DATA_ROW: 1}, (data_write(1),)),
        Sweep("data", "we", "setup", ("we",), DATA_GROUP, {DATA_ROW: 1}, (data_write(1),), we_setup_changes),
        Sweep("data", "we", "hold", ("we",), DATA_GROUP, {DATA_ROW: 1}, (data_write(1),), we_hold_changes),
    ),
}
INPUTS = {"address": ("a", "we", "re"), "data": ("din", "we")}


def start_states(bench):
    """Cell states at the start of every run: each sweep's own rows, the others 1 on odd rows."""
    states, owners = {row: row % 2 if bench == "address" else 0 for row in range(ROWS)}, {}
    for sweep in SWEEPS[bench]:
        for row, value in sweep.states.items():
            if owners.get(row, value) != value:
                raise TimingError(f"row {row} of the {bench} bench starts at two states")
            owners[row] = states[row] = value
    return states


START_STATES = {bench: start_states(bench) for bench in SWEEPS}


def sweep_named(bench, name):
    for sweep in SWEEPS[bench]:
        if sweep.name == name:
            return sweep
    raise TimingError(f"the {bench} bench has no sweep {name}")


# Cycle plans

def point_cycles(sweep, offset):
    """The cycles of one point: the sweep's group with its swept changes at the offset."""
    cycles = []
    for slot, (values, swept) in enumerate(sweep.group):
        cycle = Cycle(dict(values), judged=(sweep.name, offset, slot), segment=sweep.name)
        if swept and sweep.kind == "setup":
            for pin in sweep.pins:
                cycle.leads[pin] = sweep.changes(offset, values[pin]) if sweep.changes else [(offset, values[pin])]
        elif swept:
            following = sweep.group[(slot + 1) % len(sweep.group)][0]
            for pin in sweep.pins:
                cycle.exits[pin] = sweep.changes(offset, following[pin]) if sweep.changes else [(offset, following[pin])]
        cycles.append(cycle)
    return cycles


def plan_run(bench, requests):
    """Cycles of one run: for each requested sweep its preamble, then its points in the given order.

    requests maps a sweep's name to its offsets, which should start at the pass side. A setup sweep
    whose first change would not move every swept pin starts with a copy of its group's last cycle.
    A hold sweep ends with a copy of its group's first cycle, which takes the last point's late changes.
    """
    cycles = []
    for name, offsets in requests.items():
        sweep = sweep_named(bench, name)
        cycles += [Cycle(dict(values), segment=name) for values in sweep.preamble]
        last = sweep.group[-1][0]
        if sweep.kind == "setup" and (not cycles or any(cycles[-1].values[pin] != last[pin] for pin in sweep.pins)):
            cycles.append(Cycle(dict(last), segment=name))
        for offset in offsets:
            cycles += point_cycles(sweep, offset)
        if sweep.kind == "hold":
            cycles.append(Cycle(dict(sweep.group[0][0]), segment=name))
    if not cycles:
        raise TimingError(f"no sweep requested for the {bench} bench")
    cycles.append(Cycle(dict(cycles[-1].values), segment=cycles[-1].segment))
    return check_changes(settle_exits(cycles))


def settle_exits(cycles):
    """Move each cycle's late changes onto the leads of the cycle after it."""
    for index, cycle in enumerate(cycles):
        if not cycle.exits:
            continue
        if index + 1 == len(cycles):
            raise TimingError("a hold cycle needs a cycle after it")
        following = cycles[index + 1]
        for pin, changes in cycle.exits.items():
            if pin in following.leads:
                raise TimingError(f"cycle {index + 1} has two changes of {pin}")
            if changes[-1][1] != following.values[pin]:
                raise TimingError(f"the exit of cycle {index} leaves {pin} at {changes[-1][1]}, "
                                  f"not {following.values[pin]}")
            following.leads[pin] = [(LOW_NS - lag, value) for lag, value in changes]
    return cycles


def check_changes(cycles):
    """Every judged input change must move its pin."""
    for index, cycle in enumerate(cycles):
        for pin, changes in cycle.leads.items():
            if len(changes) > 1:
                continue
            if index == 0 or cycles[index - 1].values[pin] == changes[0][1]:
                raise TimingError(f"{pin} does not change at its timed edge into cycle {index}")
    return cycles


def expected_states(bench, cycles):
    """The planned state of every cell at the start of each cycle, and the rows that each sweep writes."""
    state = dict(START_STATES[bench])
    states = []
    for cycle in cycles:
        states.append(dict(state))
        if cycle.values["we"] == 1 and cycle.values["re"] == 0:
            state[row_of(cycle.values)] = cycle.values["din"]
    return states


def sweep_rows(cycles):
    """For each cycle, the rows that the cycles of its sweep write or read, preamble included."""
    rows = {}
    for cycle in cycles:
        if cycle.values["we"] == 1 or cycle.values["re"] == 1:
            rows.setdefault(cycle.segment, set()).add(row_of(cycle.values))
    return [rows.get(cycle.segment, set()) for cycle in cycles]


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
                changes.append((round(rise_ns(index) - lead, 6), value))
                level = value
        if level != cycle.values[name]:
            raise TimingError(f"{name} ends its changes at {level}, not {cycle.values[name]}, before cycle {index}")
    times = [time for time, _ in changes]
    if any(later - earlier < 2 * EDGE_NS for earlier, later in zip(times, times[1:])):
        raise TimingError(f"two changes of {name} are closer than two edges or out of order")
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


def stimulus_text(bench, cycles, title):
    lines = [f"* {bench} timing stimulus: {title}", f".param timing_stop={rise_ns(len(cycles)):g}n"]
    for name in cycles[0].values:
        lines.append(pwl(cycles, name))
    if bench in START_STATES:
        lines.append("* start the cells")
        for row, value in START_STATES[bench].items():
            lines.append(f".ic v(xcell{row}.q)={'{vdd}' if value else 0} v(xcell{row}.qb)={0 if value else '{vdd}'}")
    return "\n".join(lines) + "\n"


def coarse_requests(bench):
    return {sweep.name: [MIDDLE_NS, *COARSE_OFFSETS[bench]] for sweep in SWEEPS[bench]}


def straddle(boundary, reference=MIDDLE_NS):
    """The points 10 ps inside and 10 ps outside a committed boundary, the inside one first."""
    if not FURTHER_OFFSETS[-1] + STRADDLE_NS <= boundary <= reference - 2 * STRADDLE_NS:
        raise TimingError(f"the committed boundary {boundary:+.4f} ns is outside the search's range, "
                          f"{FURTHER_OFFSETS[-1]:g} to {reference:g} ns")
    return [round(boundary + STRADDLE_NS, 4), round(boundary - STRADDLE_NS, 4)]


def committed_requests(bench, start):
    """The first run from committed boundaries: the reference point and each sweep's straddle."""
    requests = {}
    for sweep in SWEEPS[bench]:
        if sweep.name not in start:
            raise TimingError(f"no committed boundary for {sweep.name} on the {bench} bench")
        try:
            requests[sweep.name] = [MIDDLE_NS, *straddle(start[sweep.name])]
        except TimingError as problem:
            raise TimingError(f"{bench} {sweep.name}: {problem}") from None
    return requests


def further_offsets(bench):
    """Offsets past a bracket that did not close: the coarse ones first, then the further ones."""
    return tuple(sorted({*COARSE_OFFSETS[bench], *FURTHER_OFFSETS}, reverse=True))


def output_plan():
    """Cycles of the output bench: a write of 0 at row 15, then reads of it, the second flop's data flipping."""
    base = {**address_values(DATA_ROW), "din": 0}
    cycles = [Cycle({**base, "we": 1, "re": 0, "flop_d": 0})]
    for number, offset in enumerate(FLOP_OFFSETS):
        following = {**base, "we": 0, "re": 1, "flop_d": number % 2}
        cycle = Cycle({**base, "we": 0, "re": 1, "flop_d": 1 - number % 2}, judged=("flop_d", "hold", offset))
        cycle.exits["flop_d"] = [(offset, following["flop_d"])]
        cycles.append(cycle)
    cycles.append(Cycle(dict(cycles[-1].values)))
    cycles[-1].values["flop_d"] = 1 - cycles[-2].values["flop_d"]
    return settle_exits(cycles)


GENERATED = "generated by python3 -m ciestor.timing stimulus, do not edit"


def committed_stimulus(bench):
    if bench == "output":
        return stimulus_text("output", output_plan(), GENERATED)
    return stimulus_text(bench, plan_run(bench, coarse_requests(bench)), f"coarse run, {GENERATED}")


# Waveform checks

class Waves:
    """A run's saved waveforms, with the levels and edges that the pass rule reads."""

    def __init__(self, columns):
        self.columns = columns
        self.time = waves.column(columns, "time")
        self.vdd = float(np.median(waves.column(columns, "vdd")))
        if not 1.0 < self.vdd < 2.5:
            raise TimingError(f"supply of {self.vdd:g} V is not a 1.8 V supply")

    def has(self, name):
        return waves.bare(name) in self.columns

    def value(self, name):
        return waves.column(self.columns, name)

    def at(self, name, when_ns):
        return edges.level_at(self.time, self.value(name), when_ns * 1e-9)

    def inside(self, name, start_ns, stop_ns):
        """Values within the window, its end points interpolated."""
        value = self.value(name)
        start, stop = start_ns * 1e-9, stop_ns * 1e-9
        if start < self.time[0] or stop > self.time[-1]:
            raise TimingError(f"the window {start_ns:g} to {stop_ns:g} ns is outside the run")
        mask = (self.time > start) & (self.time < stop)
        return np.concatenate((np.interp([start, stop], self.time, value), value[mask]))

    def cell(self, row, start_ns, stop_ns=None):
        """Q - QB of a row's cell at a time, or over a window."""
        q, qb = f"xcell{row}.q", f"xcell{row}.qb"
        if stop_ns is None:
            return self.at(q, start_ns) - self.at(qb, start_ns)
        value = self.value(q) - self.value(qb)
        start, stop = start_ns * 1e-9, stop_ns * 1e-9
        mask = (self.time > start) & (self.time < stop)
        return np.concatenate((np.interp([start, stop], self.time, value), value[mask]))

    def crossing(self, name, level, direction, start_ns, stop_ns, last=False):
        """The first (or last) crossing in the window, in ns, or None."""
        value = self.value(name) if isinstance(name, str) else name
        found = None
        after = start_ns * 1e-9
        while True:
            try:
                when = edges.crossing(self.time, value, level, direction, after, stop_ns * 1e-9)
            except edges.EdgeError:
                return found
            found = when * 1e9
            if not last:
                return found
            after = when + 1e-15

    def edge(self, name, nominal_ns, window_ns=1.0):
        """The 50 % crossing of a pin nearest to its nominal time, either way, in ns."""
        found = [self.crossing(name, self.vdd / 2, direction, nominal_ns - window_ns, nominal_ns + window_ns)
                 for direction in (1, -1)]
        found = [when for when in found if when is not None]
        if not found:
            raise TimingError(f"{name} has no edge near {nominal_ns:g} ns")
        return min(found, key=lambda when: abs(when - nominal_ns))


def sign(value):
    return 1 if value else -1


def judge_cycle(run, index, cycle, state, planned_rows, start_state, lines):
    """Reasons that a cycle fails, its write time or read access in ns (None where it has none), and
    its margin, the smallest slack of its checks as a share of VDD (below 0 where it fails)."""
    vdd = run.vdd
    rise, fall, following = rise_ns(index), fall_ns(index), rise_ns(index + 1)
    row = row_of(cycle.values)
    writing = cycle.values["we"] == 1
    reading = cycle.values["re"] == 1 and not writing
    reasons = []
    slack = [1.0]
    timed = None
    clock = run.crossing("clk", vdd / 2, 1, rise - 1.0, rise + 1.0)
    if clock is None:
        raise TimingError(f"CLK does not rise near {rise:g} ns")

    # Check the word lines
    if lines:
        selected = f"wl{row}" if writing else f"rwl{row}" if reading else None
        start, stop = rise + LINES_WINDOW_NS[0], rise + LINES_WINDOW_NS[1]
        for line in lines:
            top = float(np.max(run.inside(line, start, stop)))
            slack.append((top - SELECTED * vdd if line == selected else UNSELECTED * vdd - top) / vdd)
            if line == selected and top < SELECTED * vdd:
                reasons.append(f"{line.upper()} reaches only {top / vdd:.2f} VDD")
            elif line != selected and top > UNSELECTED * vdd:
                reasons.append(f"{line.upper()} rises to {top / vdd:.2f} VDD unselected")

    # Check the written cell: opposite before, written by the time WL is off, and held after
    if writing:
        value = cycle.values["din"]
        before = -sign(value) * run.cell(row, rise + BEFORE_NS)
        slack.append(before / vdd - WRITTEN)
        if before < WRITTEN * vdd:
            reasons.append(f"cell {row} does not hold {1 - value} before the write")
        wordline = f"wl{row}"
        off = run.crossing(wordline, WORDLINE_OFF * vdd, -1, rise, fall + WORDLINE_FALL_NS, last=True)
        if off is None:
            slack.append(-1.0)
            reasons.append(f"{wordline.upper()} does not fall to {WORDLINE_OFF:.0%} of VDD in the cycle")
        else:
            settled = sign(value) * run.cell(row, off)
            lowest = float(np.min(sign(value) * run.cell(row, off, following)))
            slack.append(min(settled, lowest) / vdd - WRITTEN)
            if settled < WRITTEN * vdd:
                reasons.append(f"cell {row} is at {settled / vdd:.2f} VDD of {value} when WL is off")
            elif lowest < WRITTEN * vdd:
                reasons.append(f"cell {row} drops to {lowest / vdd:.2f} VDD of {value} after the write")
            difference = run.value(f"xcell{row}.q") - run.value(f"xcell{row}.qb")
            flip = run.crossing(difference, 0.0, sign(value), rise + BEFORE_NS, off, last=True)
            if flip is None:
                slack.append(-1.0)
                reasons.append(f"cell {row} never crosses to {value}")
            else:
                timed = flip - clock

    # Check that every other cell keeps its state
    for other in range(ROWS):
        if writing and other == row:
            continue
        # Leave out another sweep's cell that a failing point of that sweep left undecided
        if other in planned_rows:
            wanted = state[other]
        else:
            wanted = start_state.get(other)
            if wanted is None:
                continue
        lowest = float(np.min(sign(wanted) * run.cell(other, rise + BEFORE_NS, following)))
        slack.append(lowest / vdd - WRITTEN)
        if lowest < WRITTEN * vdd:
            reasons.append(f"cell {other} drops to {lowest / vdd:.2f} VDD of {wanted}")

    # Check the capture and time a read of 0
    if run.has("qout"):
        wanted = state[row] if reading else 1
        captured = run.at("qout", rise + CAPTURE_NS)
        slack.append(SETTLED - abs(captured - wanted * vdd) / vdd)
        if abs(captured - wanted * vdd) > SETTLED * vdd:
            reasons.append(f"the flip-flop holds {captured / vdd:.2f} VDD, not {wanted}")
        if reading and wanted == 0:
            out = run.crossing("dout", vdd / 2, -1, clock, fall + 1.0)
            if out is None:
                slack.append(-1.0)
                reasons.append("DOUT does not fall in the read of 0")
            else:
                timed = out - clock
    return reasons, timed, min(slack)


def state_at(run, row, when_ns):
    difference = run.cell(row, when_ns)
    if abs(difference) < WRITTEN * run.vdd:
        return None
    return int(difference > 0)


def measured_offset(run, index, sweep, offset):
    """The offset at the pins (ns) between the swept input's 50 % crossing and the clock's."""
    pin = sweep.pins[-1]
    if sweep.kind == "setup":
        edge = run.edge("clk", rise_ns(index))
        return edge - run.edge(pin, rise_ns(index) - offset)
    edge = run.edge("clk", fall_ns(index))
    return run.edge(pin, fall_ns(index) + offset) - edge


def check_span(run, cycles):
    if run.time[-1] < rise_ns(len(cycles) - 1) * 1e-9:
        raise TimingError(f"the run stops at {run.time[-1] * 1e9:.1f} ns, before its last cycle")


def judge(bench, columns, cycles, references=None):
    """Every point of a run, by sweep: its planned and measured offsets, pass or fail and the reasons.

    A point fails on any failing cycle, and on a write time or read access more than 10 % longer than
    the same cycle of the sweep's reference point, whose inputs change in the middle of the low phase.
    A run without its own reference point compares with references, the times of an earlier run's
    reference cycles by sweep, and fills that in from its own.
    """
    references = {} if references is None else references
    run = Waves(columns)
    check_span(run, cycles)
    lines = [f"{kind}{row}" for kind in ("wl", "rwl") for row in range(ROWS)] if bench == "address" else []
    for line in lines:
        run.value(line)
    states = expected_states(bench, cycles)
    planned = sweep_rows(cycles)

    # Judge each cycle of each point
    cycle_results, starts = {}, {}
    for index, cycle in enumerate(cycles):
        if not cycle.judged:
            continue
        name, offset, slot = cycle.judged
        key = (name, offset)
        if key not in starts:
            starts[key] = ({row: state_at(run, row, rise_ns(index) + BEFORE_NS) for row in range(ROWS)}, index)
        reasons, timed, margin = judge_cycle(run, index, cycle, states[index], planned[index], starts[key][0], lines)
        cycle_results.setdefault(key, []).append((slot, reasons, timed, margin))

    # Compare each point's times with its sweep's reference
    for (name, offset), found in cycle_results.items():
        if offset == MIDDLE_NS:
            references[name] = [timed for _, _, timed, _ in found]
    results = {}
    for (name, offset), found in cycle_results.items():
        sweep = sweep_named(bench, name)
        reference = references.get(name)
        if reference is None:
            raise TimingError(f"no reference point for {name}")
        reasons = [reason for _, cycle_reasons, _, _ in found for reason in cycle_reasons]
        margin = min(cycle_margin for _, _, _, cycle_margin in found)
        for (slot, _, timed, _), base in zip(found, reference):
            if base is None:
                continue
            if timed is None:
                margin = -1.0
                reasons.append(f"cycle {slot} has no time to compare")
                continue
            margin = min(margin, GROWTH - timed / base)
            if timed > GROWTH * base:
                reasons.append(f"cycle {slot} takes {timed:.3f} ns against {base:.3f} ns")
        index = starts[(name, offset)][1]
        first_swept = next(slot for slot, (_, swept) in enumerate(sweep.group) if swept)
        measured = measured_offset(run, index + first_swept, sweep, offset)
        results.setdefault(name, []).append(Point(offset, measured, not reasons, reasons, margin))
    return results


def judge_address(columns, cycles, references=None):
    return judge("address", columns, cycles, references)


def judge_data(columns, cycles, references=None):
    return judge("data", columns, cycles, references)


# Boundary search

def ordered(points, reference):
    """Points from the reference outward, toward the side that the other points lie on."""
    others = [point for point in points if abs(point.planned - reference) > 1e-9]
    direction = 1 if others and all(point.planned > reference for point in others) else -1
    return sorted(points, key=lambda point: direction * (point.planned - reference))


def bracket(points, reference=MIDDLE_NS):
    """The last passing point from the reference outward and the first failing one after it (or None)."""
    if not points:
        raise TimingError("no point to search")
    at_reference = [point for point in points if abs(point.planned - reference) < 1e-9]
    if not at_reference:
        raise TimingError(f"no reference point at {reference:g} ns")
    failed = [point for point in at_reference if not point.passed]
    if failed:
        raise TimingError(f"the reference point at {reference:g} ns fails: {'; '.join(failed[0].reasons)}")
    passing = None
    for point in ordered(points, reference):
        if not point.passed:
            return passing, point
        passing = point
    return passing, None


def next_offsets(points, reference=MIDDLE_NS, further=FURTHER_OFFSETS, resolution=RESOLUTION_NS):
    """Offsets of the next run of a sweep: inside its bracket, or beyond it; none once it is resolved."""
    passing, failing = bracket(points, reference)
    if failing is None:
        direction = 1 if all(point.planned >= reference - 1e-9 for point in points) else -1
        reached = max(direction * (point.planned - reference) for point in points)
        beyond = [offset for offset in further if direction * (offset - reference) > reached + 1e-9]
        if not beyond:
            raise TimingError(f"every offset passes, out to {reference + direction * reached:g} ns")
        return sorted(beyond, key=lambda offset: direction * (offset - reference))[:FURTHER_EACH_RUN]
    width = abs(passing.planned - failing.planned)
    if width <= resolution + 1e-9:
        return []
    direction = 1 if failing.planned > passing.planned else -1
    if width > WIDE_NS:
        return [round(failing.planned - direction * distance, 4) for distance in reversed(LADDER_NS)
                if distance < width - 1e-9]
    return [round(passing.planned + direction * distance, 4)
            for distance in placed(points, passing, failing, width, resolution)]


def placed(points, passing, failing, width, resolution):
    """Distances from the passing end at which the next run tries a bracket.

    Where both ends' margins are in the range where the failing check acts, two points a resolution
    apart straddle the boundary that the margins interpolate to. Otherwise the bracket is halved,
    and so is one that the last pair of points missed. A failing end below OUTRIGHT failed outright
    (a wrong row, a cell that never flips), and a passing end above ACTIVE is held by checks that
    do not move near the boundary, so neither says how far the boundary is.
    """
    latest = points[-2:]
    missed = len(latest) == 2 and latest[0].passed == latest[1].passed \
        and abs(abs(latest[0].planned - latest[1].planned) - resolution) < 1e-6
    if passing.margin is None or failing.margin is None or missed or width <= 2 * resolution + 1e-9 \
            or not ACTIVE > passing.margin > 0 > failing.margin > OUTRIGHT:
        return [width / 2]
    estimate = width * passing.margin / (passing.margin - failing.margin)
    estimate = min(max(estimate, resolution / 2), width - resolution / 2)
    return [distance for distance in (estimate - resolution / 2, estimate + resolution / 2)
            if 1e-4 < distance < width - 1e-4]


def boundary(points, reference=MIDDLE_NS, resolution=RESOLUTION_NS):
    """The resolved boundary of a sweep: the last passing point and the first failing one."""
    passing, failing = bracket(points, reference)
    if failing is None:
        raise TimingError("no failing point brackets the boundary")
    width = abs(passing.planned - failing.planned)
    if width > resolution + 1e-9:
        raise TimingError(f"the boundary is bracketed to {width * 1e3:.0f} ps, not {resolution * 1e3:.0f} ps")
    return passing, failing


# Runs

def run_folder(folder, bench, stage):
    return Path(folder) / f"timing_{bench}_{stage}"


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(bench, cycles, title, header, netlist, place):
    """Write the stimulus and deck of one run into its folder, run it and read its waveforms."""
    place.mkdir(parents=True, exist_ok=True)
    source = place / f"timing_{bench}_source.sp"
    source.write_text((BENCHES / f"timing_{bench}.sp").read_text())
    (place / f"timing_{bench}_stimulus.sp").write_text(stimulus_text(bench, cycles, title))
    deck = blockrun.compose(source, header, netlist, place / f"timing_{bench}.sp")
    start = monotonic()
    before = cpu_seconds()
    blockrun.run(deck, place)
    peak = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1e6
    print(f"timing_{bench} {place.name}: {len(cycles)} cycles, {cpu_seconds() - before:.0f} s CPU, "
          f"{monotonic() - start:.0f} s wall, largest run so far {peak:.2f} GB", flush=True)
    return waves.read(place / f"timing_{bench}.txt")


def search(bench, header, netlist, folder, runner=simulate, start=None):
    """Run a bench until every sweep's boundary is bracketed to the resolution; return each sweep's points.

    start holds each sweep's committed boundary, and without it the search starts from the coarse run.
    A bracket that the first run does not close goes on as a search from the coarse run would.
    """
    points = {sweep.name: [] for sweep in SWEEPS[bench]}
    references = {}
    committed = BENCHES / f"timing_{bench}_stimulus.sp"
    if not committed.is_file() or committed.read_text() != committed_stimulus(bench):
        raise TimingError(f"{committed.relative_to(ROOT)} is not the generator's coarse run; "
                          "run python3 -m ciestor.timing stimulus")
    if start is None:
        requests, first = coarse_requests(bench), f"coarse run, {GENERATED}"
    else:
        requests = committed_requests(bench, start)
        first = "first run, from the committed boundaries, written by ciestor.timing"
        for name, offsets in requests.items():
            print(f"  {bench} {name} starts from {start[name]:+.4f} ns: points at {offsets[1]:+.4f} and "
                  f"{offsets[2]:+.4f} ns", flush=True)
    further = further_offsets(bench)
    for stage in range(MOST_RUNS):
        cycles = plan_run(bench, requests)
        title = first if stage == 0 else f"run {stage}, written by ciestor.timing"
        columns = runner(bench, cycles, title, header, netlist, run_folder(folder, bench, stage))
        found = judge(bench, columns, cycles, references)
        for name, new in found.items():
            points[name] += new
            for point in new:
                verdict = "passes" if point.passed else "fails: " + "; ".join(point.reasons[:3])
                print(f"  {bench} {name} at {point.planned:+.4f} ns ({point.measured:+.4f} ns at the pins), "
                      f"margin {point.margin:+.3f}, {verdict}")
        requests = {}
        for name in points:
            try:
                offsets = next_offsets(points[name], further=further)
            except TimingError as problem:
                raise TimingError(f"{bench} {name}: {problem}") from None
            if offsets:
                requests[name] = offsets
            elif name in found:
                print(f"  {bench} {name} is resolved after {stage + 1} run{'s' if stage else ''}", flush=True)
        if not requests:
            return points
    raise TimingError(f"the {bench} bench is not resolved after {MOST_RUNS} runs: {', '.join(requests)}")


def boundary_name(bench, name):
    return f"boundary_{bench}_{name}_ns"


def boundaries(bench, points):
    """The middle of each sweep's last bracket, by its parameter name, for the next search to start from."""
    found = {}
    for sweep in SWEEPS[bench]:
        passing, failing = boundary(points[sweep.name])
        found[boundary_name(bench, sweep.name)] = round((passing.planned + failing.planned) / 2, 4)
    return found


def committed_start(corner):
    """Each bench's committed boundaries at the corner by sweep, or None where a coarse start is asked for."""
    asked = os.environ.get(START, "committed")
    if asked == "coarse":
        print(f"timing search at {corner} starts from the coarse run, as {START}=coarse asks", flush=True)
        return None
    if asked != "committed":
        raise TimingError(f"{START}={asked} is neither committed nor coarse")
    values = model_common.committed(corner)
    print(f"timing search at {corner} starts from the committed boundaries in "
          f"{model_common.shown(model_common.committed_path(corner))}", flush=True)
    return {bench: {sweep.name: values[boundary_name(bench, sweep.name)] for sweep in SWEEPS[bench]}
            for bench in SWEEPS}


def bench_figures(bench, points):
    """Signed setup and hold of each input and the worst of them, by figure name."""
    figures = {}
    for kind, short in (("setup", "tsu"), ("hold", "th")):
        each = {}
        for pin in INPUTS[bench]:
            name = f"{pin}_{kind}"
            if not points.get(name):
                raise TimingError(f"no {kind} points for {pin}")
            passing, failing = boundary(points[name])
            each[pin] = passing.measured
            edge = "rising" if kind == "setup" else "falling"
            print(f"{kind} of {pin.upper()} on the {bench} bench: passes at {passing.measured:+.3f} ns, "
                  f"fails at {failing.measured:+.3f} ns from the {edge} edge "
                  f"({passing.planned:+.4f} and {failing.planned:+.4f} ns planned); "
                  f"{'; '.join(failing.reasons[:2])}", flush=True)
            figures[f"{bench}_{short}_{pin}_ns"] = passing.measured
        worst = max(each, key=lambda pin: each[pin])
        figures[f"{bench}_{short}_ns"] = each[worst]
        figures[f"{bench}_{short}_margin_ns"] = MIDDLE_NS - each[worst]
        print(f"worst {kind} of the {bench} bench: {worst.upper()}, {each[worst]:+.3f} ns", flush=True)
    return figures


# Output hold

def judge_output(columns, cycles=None):
    """toh_ns, the second flop's hold and the capture margin of DOUT at its flop."""
    cycles = cycles or output_plan()
    run = Waves(columns)
    check_span(run, cycles)
    vdd = run.vdd
    time = run.time
    clock = run.value("clk")
    flop_clock = run.value("clkb")
    dout = run.value("dout")
    data = run.value("flop_d")
    captured = run.value("flop_q")
    held, after_edge, hold_results = [], [], []
    for index, cycle in enumerate(cycles):
        if not cycle.judged:
            continue

        # Check the read of 0, then time DOUT leaving its low level
        if float(np.max(run.inside("dout", rise_ns(index) + 5.0, fall_ns(index) - 0.5))) > LEAVES * vdd:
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
        found = [run.crossing("flop_d", level, direction, nominal - 1.0, nominal + 1.0) for direction in (1, -1)]
        found = [when for when in found if when is not None]
        if not found:
            raise TimingError(f"the second flop's data has no edge near {nominal:g} ns")
        change = min(found, key=lambda when: abs(when - nominal)) * 1e-9
        sample = edges.level_at(time, captured, flop_edge + 2e-9)
        got = 1 if sample > vdd / 2 else 0
        settled = abs(sample - got * vdd) < SETTLED * vdd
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
    in_order = sorted(results, key=lambda item: -item[0])
    if not in_order[0][1]:
        raise TimingError(f"the flop loses its old value even with the data edge {in_order[0][0]:g} ns after its clock")
    smallest = in_order[0][0]
    for offset, passed in in_order:
        if not passed:
            return smallest
        smallest = offset
    raise TimingError("the flop keeps its old value at every offset, so its hold was not reached")


def output_figures(header, netlist, folder, runner=simulate):
    cycles = output_plan()
    place = Path(folder) / "timing_output"
    return judge_output(runner("output", cycles, GENERATED, header, netlist, place), cycles)


# Entry points

def report(name, value):
    print(f"{name} = {value:.4f}", flush=True)


def model_parameters(header, netlist, folder, start):
    """Run the timing benches through the sign-off's files, print every figure and return the model's
    timing and the boundaries for the next search to start from. start is committed_start()'s answer."""
    folder = Path(folder)
    figures, found = {}, {}
    for bench in ("address", "data"):
        points = search(bench, header, netlist, folder, start=None if start is None else start[bench])
        figures.update(bench_figures(bench, points))
        found.update(boundaries(bench, points))
    figures.update(output_figures(header, netlist, folder))
    for name, value in figures.items():
        report(name, value)
    return {
        "t_su_ns": float(max(figures["address_tsu_ns"], figures["data_tsu_ns"])),
        "t_h_ns": float(max(figures["address_th_ns"], figures["data_th_ns"])),
        "t_oh_ns": float(figures["toh_ns"]),
        **found,
    }


def write_stimulus():
    for bench in ("address", "data", "output"):
        path = BENCHES / f"timing_{bench}_stimulus.sp"
        path.write_text(committed_stimulus(bench))
        print(f"wrote {path}")


def main(arguments):
    if arguments == ["stimulus"]:
        write_stimulus()
        return 0
    if arguments:
        print("usage: python3 -m ciestor.timing [stimulus]", file=sys.stderr)
        return 2
    try:
        header, netlist, folder = blockrun.signoff_files()
        corner = model_common.corner()[0]
        parameters = model_parameters(header, netlist, folder, committed_start(corner))
    except (TimingError, blockrun.BlockRunError, waves.WaveError, edges.EdgeError, model_common.ModelBenchError,
            modelparams.ParameterError, OSError) as problem:
        print(f"ERROR: timing bench failed: {problem}", flush=True)
        return 1
    for name, value in parameters.items():
        print(f"parameter {name}: {value:.4f} ns", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
