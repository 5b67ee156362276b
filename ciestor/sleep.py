"""Retention mode of the whole macro: wake, entry and the sleep current."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

from . import blockrun, edges, march, modelparams, netlist, readback, supply, waves

BENCHES = blockrun.ROOT / "benches"
COMMITTED = blockrun.ROOT / "model" / "params"
DECK = "sleep.sp"
WAVES = "sleep.txt"
CURRENT_WAVES = "sleep_current.txt"

# Cycle programs: the first read after wake is at the far row, and row 15 then takes its inverse
WAKE_ROW, OTHER_ROW = 15, 0


def wake_cycles():
    start = march.checkerboard(WAKE_ROW)
    return [march.Cycle("read", WAKE_ROW, start), march.Cycle("read", OTHER_ROW, march.checkerboard(OTHER_ROW)),
            march.Cycle("write", WAKE_ROW, start ^ march.FULL), march.Cycle("read", WAKE_ROW, start ^ march.FULL)]


def entry_cycles():
    return [march.Cycle("read", WAKE_ROW, march.checkerboard(WAKE_ROW))]


# Times at the sources, in ns. The wake case drops SLEEP once the start has settled, and the entry
# case reads once and raises SLEEP tOH after the falling edge of that read.
SLEEP_EDGE_NS = 3.0
IDLE_WINDOW_NS = (1.0, 2.5)
ENTRY_RISE_NS = 2.0
ENTRY_WATCH_NS = 15.0

# Breakpoints as (length, spacing) in ns after an edge: the supply's peak after SLEEP falls and the
# first read. The word lines take a coarser grid through the rest of the wake. ngspice takes about
# four points between breakpoints, so the spacing sets the step.
PEAK_GRID = (1.5, 0.05)
READ_GRID = (2.5, 0.05)
WAKE_GRID_NS = 0.2

# DOUT is judged 0.2 ns before the capture, the cells 5 ns after the last falling edge
BEFORE_CAPTURE_NS = 0.2

# Thresholds as shares of VDD
AWAKE = 0.95
LINE_OFF = 0.1
DOUT_LOW = 0.1

# DOUT must be held at 0 from this long after SLEEP rises
DOUT_SETTLE_NS = 2.0

CELL = "xdut.xarray.xr{row}c{column}"


class SleepError(RuntimeError):
    pass


def corner_timing(path):
    """(t_wake_ns, t_oh_ns) of one corner's committed model parameters."""
    try:
        values = modelparams.read(path)
    except modelparams.ParameterError as error:
        raise SleepError(f"{error}, so the sleep bench has no timing for this corner") from error
    for name in ("t_wake_ns", "t_oh_ns"):
        if not 0 < values[name] < march.PERIOD_NS:
            raise SleepError(f"{path} gives {name} = {values[name]:g} ns, outside 0 to {march.PERIOD_NS:g} ns")
    return values["t_wake_ns"], values["t_oh_ns"]


# Stimulus
class Plan:
    """Source times of one case, in ns."""

    def __init__(self, case, t_wake_ns, t_oh_ns):
        if case == "wake":
            self.cycles = wake_cycles()
            self.first_rise = SLEEP_EDGE_NS + t_wake_ns
            self.sleep = [(0, 1), (SLEEP_EDGE_NS, 1), (SLEEP_EDGE_NS + march.EDGE_NS, 0)]
            self.check = [self.first_rise - 0.5, self.capture(len(self.cycles) - 1) + march.PERIOD_NS / 4]
            self.stop = self.check[-1] + 1.0
            start = SLEEP_EDGE_NS + PEAK_GRID[0]
            self.fine = [(SLEEP_EDGE_NS, *PEAK_GRID), (start, self.first_rise - start, WAKE_GRID_NS),
                         (self.first_rise, *READ_GRID)]
        elif case == "entry":
            self.cycles = entry_cycles()
            self.first_rise = ENTRY_RISE_NS
            rise = self.capture(0) + t_oh_ns
            self.sleep = [(0, 0), (rise, 0), (rise + march.EDGE_NS, 1)]
            self.stop = rise + ENTRY_WATCH_NS
            self.check = [self.stop - 0.5]
            self.fine = []
        else:
            raise SleepError(f"no case {case}; give wake or entry")
        self.case = case

    def rising(self, index):
        return self.first_rise + index * march.PERIOD_NS

    def capture(self, index):
        return self.rising(index) + march.PERIOD_NS / 2

    def sample(self, index):
        return self.capture(index) + march.PERIOD_NS / 4

    def grid(self):
        """Breakpoints of the fine step, as ns."""
        times = [start + step * spacing for start, length, spacing in self.fine
                 for step in range(round(length / spacing) + 1)]
        return sorted({round(time, 6) for time in times})

    def stimulus(self):
        lines = [f"* {self.case} case: written by ciestor.sleep for this run",
                 f".tran {march.STEP_NS * 1000:g}p {self.stop:.6g}n 0 {march.MAX_STEP_NS:g}n"]
        if self.case == "wake":
            lines += ["* Start from a VDDP collapsed to VSS", ".ic v(xdut.xperiphery.vddp)=0"]
        if self.fine:
            points = ["0n 0"] + [f"{time:.6g}n 0" for time in self.grid() if time > 0]
            lines.append("vfine fine 0 pwl(")
            for start in range(0, len(points), 10):
                lines.append("+ " + " ".join(points[start:start + 10]))
            lines[-1] += ")"
            lines.append("rfine fine 0 1k")
        lines.append(f"vssleep ssleep 0 {march.pwl(self.sleep)}")
        clock = [(0, 0)]
        for index in range(len(self.cycles)):
            clock += [(self.rising(index), 0), (self.rising(index) + march.EDGE_NS, 1),
                      (self.capture(index), 1), (self.capture(index) + march.EDGE_NS, 0)]
        lines.append(f"vsclk sclk 0 {march.pwl(clock)}")

        # Hold the first cycle's inputs from the start, and change later ones mid-low phase
        for pin, values in march.pin_levels(self.cycles).items():
            points, level = [(0, values[0])], values[0]
            for index, value in enumerate(values[1:], 1):
                if value != level:
                    change = self.rising(index) - march.PERIOD_NS / 4
                    points += [(change, level), (change + march.EDGE_NS, value)]
                    level = value
            lines.append(f"vs{pin.lower()} s{pin.lower()} 0 {march.pwl(points)}")
        return lines


# Measurements
def expected_cells(written=False):
    """Each cell's bit: the checkerboard, with the wake case's word at row 15 once it is written."""
    cells = {(row, column): (row + column) & 1 for row in range(march.ROWS) for column in range(march.COLUMNS)}
    if written:
        word = wake_cycles()[2].word
        cells.update({(WAKE_ROW, column): word >> column & 1 for column in range(march.COLUMNS)})
    return cells


def wrong_cells(columns, wanted, when, vdd):
    """Cells whose storage nodes do not hold the wanted bit at 0.9 VDD, as (row, column)."""
    return {cell for cell, bit in wanted.items()
            if readback.cell_bit(columns, CELL.format(row=cell[0], column=cell[1]), when, vdd) != bit}


def wrong_reads(columns, plan, vdd):
    """(row, column) of every bit read wrong, on DOUT before the capture or on the flip-flops after it."""
    time = waves.column(columns, "time")
    wrong = set()
    for index, cycle in enumerate(plan.cycles):
        if cycle.kind != "read":
            continue
        for prefix, when in (("dout", plan.capture(index) - BEFORE_CAPTURE_NS), ("q", plan.sample(index))):
            when = min(when, plan.stop - 0.1) * 1e-9
            for column in range(march.COLUMNS):
                level = edges.level_at(time, waves.column(columns, f"{prefix}{column}"), when)
                bit = None if abs(level - vdd / 2) < readback.UNDECIDED * vdd else int(level > vdd / 2)
                if bit != cycle.word >> column & 1:
                    wrong.add((cycle.address, column))
    return wrong


def line_names():
    return [f"xdut.{kind}{row}" for kind in ("wl", "rwl") for row in range(march.ROWS)]


def highest(columns, names, start, stop):
    """(level, name) of the highest of the named waveforms within the window."""
    time = waves.column(columns, "time")
    best = None
    for name in names:
        level = -edges.lowest(time, -waves.column(columns, name), start, stop)
        if best is None or level > best[0]:
            best = (level, name)
    return best


def read_time(columns, plan, index, vdd):
    """CLK at 50 % to the slowest DOUT at 50 % among the columns that read 0, in ns."""
    time = waves.column(columns, "time")
    word = plan.cycles[index].word
    zeros = [column for column in range(march.COLUMNS) if not word >> column & 1]
    if not zeros:
        raise SleepError(f"cycle {index} reads no 0, so no access can be timed")
    start, stop = (plan.rising(index) - 1.0) * 1e-9, plan.capture(index) * 1e-9
    return max(edges.delay(time, waves.column(columns, "clk"), waves.column(columns, f"dout{column}"),
                           vdd / 2, vdd / 2, 1, -1, start, stop) for column in zeros) * 1e9


def charge(time, current, start, stop):
    """Charge drawn from a supply within the window, in C, from its source's current."""
    return supply.mean_current(time, current, start, stop) * (stop - start)


def droop(columns, start, stop):
    """Largest VDD less VDDP within the window, in V."""
    time = waves.column(columns, "time")
    gap = waves.column(columns, "vdd") - waves.column(columns, "xdut.xperiphery.vddp")
    return -edges.lowest(time, -gap, start, stop)


def measure_wake(columns, plan, vdd):
    """Figures of the wake case, and its wrong cells."""
    time = waves.column(columns, "time")
    sleep = waves.column(columns, "sleep")
    clock = waves.column(columns, "clk")
    figures = {}

    # Time VDDP's recovery and the edges at the macro's pins
    fall = edges.crossing(time, sleep, vdd / 2, -1)
    rise = edges.crossing(time, clock, vdd / 2, 1, fall)
    figures["t_wake_ns"] = (edges.crossing(time, waves.column(columns, "xdut.xperiphery.vddp"), AWAKE * vdd, 1, fall) - fall) * 1e9
    figures["wake_gap_ns"] = (rise - fall) * 1e9
    figures["wake_edge_vddp_share"] = edges.level_at(time, waves.column(columns, "xdut.xperiphery.vddp"), rise) / vdd

    # Watch every word line from the start of the run to the first rising edge
    level, _ = highest(columns, line_names(), time[0], rise)
    figures["wordline_max_share"] = level / vdd

    # Count cells wrong before the first access, at the end, and in every read
    wrong = wrong_cells(columns, expected_cells(), plan.check[0] * 1e-9, vdd)
    wrong |= wrong_cells(columns, expected_cells(written=True), plan.check[-1] * 1e-9, vdd)
    wrong |= wrong_reads(columns, plan, vdd)
    figures["cells_wrong"] = len(wrong)

    # Time the first read
    figures["wake_read_ns"] = read_time(columns, plan, 0, vdd)

    # Take the wake's charge from VDD, less the current before SLEEP falls
    # That current is mostly the deck's raised gmin, so it is only subtracted, never reported.
    current = supply.supply_column(columns, "vmacro")
    idle = supply.mean_current(time, current, *(value * 1e-9 for value in IDLE_WINDOW_NS))
    start = IDLE_WINDOW_NS[1] * 1e-9
    stop = edges.crossing(time, clock, LINE_OFF * vdd, 1, fall)
    drawn = charge(time, current, start, stop) - idle * (stop - start)
    inside = (time >= start) & (time <= stop)
    figures["wake_peak_ma"] = float(np.max(-current[inside])) * 1e3
    figures["wake_charge_pc"] = drawn * 1e12
    figures["wake_energy_pj"] = drawn * vdd * 1e12

    # Take VDDP's droop in the first read and in the write
    for label, index in (("read", 0), ("write", 2)):
        start, stop = plan.rising(index) * 1e-9, (plan.rising(index) + 0.75 * march.PERIOD_NS) * 1e-9
        figures[f"droop_{label}_mv"] = droop(columns, start, stop) * 1e3
    return figures, wrong


def measure_entry(columns, plan, vdd):
    """Figures of the entry case, and its wrong cells."""
    time = waves.column(columns, "time")
    clock = waves.column(columns, "clk")
    figures = {}

    # Take the edges at the macro's pins
    clock_fall = edges.crossing(time, clock, vdd / 2, -1)
    rise = edges.crossing(time, waves.column(columns, "sleep"), vdd / 2, 1, clock_fall)
    figures["entry_gap_ns"] = (rise - clock_fall) * 1e9

    # Watch every word line from the moment SLEEP starts to rise
    start = edges.crossing(time, waves.column(columns, "sleep"), LINE_OFF * vdd, 1, clock_fall)
    level, _ = highest(columns, line_names(), start, time[-1])
    figures["wordline_max_share"] = level / vdd

    # Time DOUT to its sleep level, and hold it there
    last_high = rise
    for column in range(march.COLUMNS):
        dout = waves.column(columns, f"dout{column}")
        above = (time >= rise) & (dout > DOUT_LOW * vdd)
        if above.any():
            last_high = max(last_high, float(time[above][-1]))
    figures["dout_low_ns"] = (last_high - rise) * 1e9
    start = rise + DOUT_SETTLE_NS * 1e-9
    level, _ = highest(columns, [f"dout{column}" for column in range(march.COLUMNS)], start, time[-1])
    figures["dout_sleep_max_share"] = level / vdd
    figures["vddp_end_share"] = edges.level_at(time, waves.column(columns, "xdut.xperiphery.vddp"), time[-1]) / vdd

    # Count cells wrong after entry and in the read before it
    wrong = wrong_cells(columns, expected_cells(), plan.check[-1] * 1e-9, vdd) | wrong_reads(columns, plan, vdd)
    figures["cells_wrong"] = len(wrong)
    return figures, wrong


MEASURES = {"wake": measure_wake, "entry": measure_entry}


def run_case(case):
    header, cells, folder = blockrun.signoff_files()
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise SleepError("not run by the sign-off: SIGNOFF_CORNER not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    source = netlist.array_source(cells)
    if source != "extracted":
        raise SleepError(f"{cells} holds no extracted ciestor_array, and the cells are preset by its flat names")
    t_wake, t_oh = corner_timing(COMMITTED / f"{corner}.svh")
    print(f"sleep {case} at {corner}: t_wake {t_wake:g} ns, tOH {t_oh:g} ns, {vdd:g} V", flush=True)

    # Write the deck with this case's sources and run it
    plan = Plan(case, t_wake, t_oh)
    place = Path(folder) / case
    deck = blockrun.compose(BENCHES / DECK, header, cells, place / DECK, plan.stimulus())
    blockrun.run(deck, place, f"sleep_{case}")
    peak = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1e6
    print(f"peak memory of the run {peak:.2f} GB", flush=True)

    figures, wrong = MEASURES[case](waves.read(place / WAVES), plan, vdd)
    for row, column in sorted(wrong)[:20]:
        print(f"cell {row},{column} wrong", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


# Sleep current, a plain deck: its post checks the cells before it prints
CURRENT_WINDOW_NS = (20.0, 40.0)


def measure_current(columns, vdd):
    """Currents from VDD in sleep, in nA, after checking the cells at both ends of the window."""
    time = waves.column(columns, "time")
    start, stop = (value * 1e-9 for value in CURRENT_WINDOW_NS)
    problems = [f"cell {cell} is off the checkerboard at {when * 1e9:g} ns"
                for when in (start, stop) for cell in supply.wrong_cells(columns, "sleep_current", vdd, when)]
    if problems:
        raise SleepError(f"{len(problems)} cells wrong, first {problems[0]}")
    drawn = sum(supply.mean_current(time, supply.supply_column(columns, name), start, stop)
                for name in ("varray", "vperiphery"))

    # The array's ground source returns its whole current, so its sign is the other way
    array = -supply.mean_current(time, supply.supply_column(columns, "vground_array"), start, stop)
    vddp = -edges.lowest(time, -waves.column(columns, "xperiphery.vddp"), start, stop)
    return {"array_na": array * 1e9, "periphery_na": (drawn - array) * 1e9, "macro_na": drawn * 1e9,
            "vddp_max_mv": vddp * 1e3}


def report_current():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    source = netlist.array_source(folder / netlist.CELLS_FILE)
    figures = measure_current(waves.read(folder / CURRENT_WAVES), vdd)
    print(f"array: {source}")
    names = ("array_na", "periphery_na", "macro_na")
    for name, value in netlist.extracted_names(figures, names, source).items():
        print(f"{name} = {value:.6g}")


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in ("wake", "entry", "current"):
        print("ERROR: give one case, wake, entry or current")
        return 2
    try:
        if arguments[0] == "current":
            report_current()
        else:
            run_case(arguments[0])
    except (SleepError, blockrun.BlockRunError, edges.EdgeError, waves.WaveError, KeyError, OSError, ValueError,
            RuntimeError) as error:
        print(f"ERROR: sleep {arguments[0]} failed: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
