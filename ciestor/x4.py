"""The 64 x 4 organisation: cycle programs, stimulus and figures of its benches."""

import dataclasses
import os
import sys
from pathlib import Path

from . import edges, march, netlist, readback, supply, waves

WORDS = 64
BITS = 4
WAYS = 4
ADDRESS_BITS = 6
ROWS = march.ROWS
COLUMNS = march.COLUMNS
FULL = (1 << BITS) - 1

# Timed cell of the short march: row 15, way 3, so column 15 (DOUT3) and column 11 (DOUT2)
TIMED_ROW, TIMED_WAY = 15, 3
TIMED_BITS = (3, 2)
MARCH_ROWS = (0, 15)


def column(bit, way):
    """Column c holds bit c div 4 of way c mod 4."""
    return BITS * bit + way


def place(address):
    """Row and way of a word address: A[5:2] pick the row and A[1:0] the way."""
    return address >> 2, address & 3


def address(row, way):
    return row << 2 | way


def checkerboard(address):
    """The physical checkerboard, which makes every word 0000 or 1111."""
    row, way = place(address)
    return FULL if (row + way) & 1 else 0


def unique_word(address):
    """Words that differ in at least one bit from every address one address bit away.

    The row and way bits flip the bit of the same rank, and A5:A4 flip a mask of two bits, so a
    stuck or swapped address bit, a swapped data bit or a write driver on the wrong DIN reads back
    wrong somewhere.
    """
    return (address & FULL) ^ (0x5 * (address >> 4))


@dataclasses.dataclass(frozen=True)
class Cycle:
    kind: str       # write, read or idle
    address: int = 0
    word: int = 0   # written, or expected back


def unique():
    return [Cycle("write", word, unique_word(word)) for word in range(WORDS)] + \
           [Cycle("read", word, unique_word(word)) for word in range(WORDS)]


def march_cycles(addresses):
    """Ascending write, ascending read then write of the inverse, descending read of the inverse."""
    cycles = [Cycle("write", word, checkerboard(word)) for word in addresses]
    for word in addresses:
        cycles += [Cycle("read", word, checkerboard(word)), Cycle("write", word, checkerboard(word) ^ FULL)]
    cycles += [Cycle("read", word, checkerboard(word) ^ FULL) for word in reversed(addresses)]
    return cycles


def march_short():
    """Rows 0 and 15, all four ways, both patterns."""
    return march_cycles([address(row, way) for row in MARCH_ROWS for way in range(WAYS)])


def march_full():
    return march_cycles(list(range(WORDS)))


def power():
    """Alternating write and read over four rows and all four ways, with data that toggles every bit."""
    cycles = []
    for step in range(4):
        word = address((5 * step + 3) % ROWS, step)
        data = 0x5 ^ (FULL if step & 1 else 0)
        cycles += [Cycle("write", word, data), Cycle("read", word, data)]
    return cycles


PROGRAMS = {"x4_unique": unique, "x4_march": march_short, "x4_march_full": march_full, "x4_power": power}
# Benches on the extracted array start from their preset cells without an operating point, as the
# 16 x 16 access and power benches do
MARCH = dataclasses.replace(march.READBACK, preset=True)
TRANSIENT = {"x4_unique": march.READBACK, "x4_march": MARCH, "x4_march_full": MARCH, "x4_power": march.FROM_PRESET}


def timed_cycles(cycles):
    """The first write of the timed word, which flips it, and its first read, a read of 0."""
    word = address(TIMED_ROW, TIMED_WAY)
    write = next(index for index, cycle in enumerate(cycles) if cycle.kind == "write" and cycle.address == word)
    read = next(index for index, cycle in enumerate(cycles) if cycle.kind == "read" and cycle.address == word)
    return write, read


# Fine step over the timed write and read of the short march: a breakpoint every 50 ps holds the
# step under about 15 ps through WL, the cell's flip and DOUT at ss. The march integrates by gear,
# so DOUT's return after the read needs no window of its own.
FINE_GRID_NS = 0.05
WRITE_WINDOW_NS = 2.0
READ_WINDOW_NS = 3.0


def timed_windows(name):
    """(start, length) in ns of each window held at the fine step."""
    if name != "x4_march":
        return []
    write, read = timed_cycles(PROGRAMS[name]())
    return [(march.rising_ns(write), WRITE_WINDOW_NS), (march.rising_ns(read), READ_WINDOW_NS)]


def fine_grid(windows):
    """Breakpoints every FINE_GRID_NS over each (start, length) window."""
    return march.breakpoints([start + step * FINE_GRID_NS for start, length in windows
                              for step in range(round(length / FINE_GRID_NS) + 1)])


def pin_levels(cycles):
    """The logic level of every input pin in each cycle."""
    return march.pin_levels(cycles, ADDRESS_BITS, BITS)


def stimulus(name):
    """PWL sources for CLK and every input, ahead of the bench's kit buffers."""
    cycles = PROGRAMS[name]()
    lines = march.transient_lines(name, cycles, TRANSIENT[name])
    windows = timed_windows(name)
    if windows:
        lines += [f"* Breakpoints every {FINE_GRID_NS * 1000:g} ps over the timed write and read"] + fine_grid(windows)
    return "\n".join(lines + march.pin_sources(cycles, pin_levels(cycles))) + "\n"


# Cell states set before a run, as (row, column) -> bit. The short march starts its two rows at the
# inverse of its first pattern, so that its first writes flip every cell; the other benches hold a
# checkerboard.
def march_start(row, col):
    way, bit = col % WAYS, col // WAYS
    if row in MARCH_ROWS:
        return (checkerboard(address(row, way)) ^ FULL) >> bit & 1
    return (row + col) & 1


def board(row, col):
    return (row + col) & 1


PRESETS = {"x4_march": ("xdut.xarray", march_start), "x4_power": ("xdut.xarray", board),
           "x4_idle": ("xarray", board), "x4_sleep": ("xarray", board)}

# The sleep deck needs its operating point, so it sets Q alone and lets each latch
# settle QB, which halves the .ic nodes that every iteration of it visits. The idle deck sets both,
# because with VDDP up that operating point took longer with Q alone.
Q_ONLY = ("x4_sleep",)


def storage_node(name, row, col, node):
    """A cell's Q or QB as the deck names it; every bench here runs the extracted, flat array."""
    return f"{PRESETS[name][0]}.xr{row}c{col}_{node}"


def preset(name):
    """.ic lines that set every cell of the array."""
    return march.ic_lines(name, PRESETS[name][1], lambda row, col, node: storage_node(name, row, col, node), name in Q_ONLY)


def watched_cells(name):
    """Cells whose storage nodes a bench keeps: the short march's two rows, or the whole array."""
    rows = MARCH_ROWS if name == "x4_march" else range(ROWS)
    return [(row, col) for row in rows for col in range(COLUMNS)]


SAVED = {"x4_march": ".save v(clk) v(xdut.wl15) v(dout0) v(dout1) v(dout2) v(dout3) v(q0) v(q1) v(q2) v(q3)",
         "x4_idle": ".save i(varray) i(vperiphery) i(vground_array)",
         "x4_sleep": ".save i(varray) i(vperiphery) i(vground_array) v(xperiphery.vddp)"}


def saves(name):
    nodes = [storage_node(name, row, col, node) for row, col in watched_cells(name) for node in ("q", "qb")]
    return march.save_lines(name, SAVED[name], nodes)


def generated():
    """Every generated bench file of the 64 x 4 organisation, by name."""
    files = {f"{name}_stimulus.sp": stimulus(name) for name in PROGRAMS}
    files.update({f"{name}_state.sp": preset(name) for name in PRESETS})
    files.update({f"{name}_saves.sp": saves(name) for name in SAVED})
    return files


# Figures

def read_words(columns, cycles, vdd, prefix="q"):
    """Each read's bits, as readback.read_words gives them for a word of 4 bits."""
    return readback.read_words(columns, cycles, vdd, prefix, BITS)


def expected_states(name, cycles):
    """The state of every watched cell after each write, as {cycle index: {(row, column): bit}}."""
    _, bit = PRESETS[name]
    state = {cell: bit(*cell) for cell in watched_cells(name)}
    after = {}
    for index, cycle in enumerate(cycles):
        if cycle.kind != "write":
            continue
        row, way = place(cycle.address)
        for data_bit in range(BITS):
            if (row, column(data_bit, way)) in state:
                state[(row, column(data_bit, way))] = cycle.word >> data_bit & 1
        after[index] = dict(state)
    return after


def wrong_cells(columns, name, cycles, vdd):
    """Watched cells that do not hold their expected bit in the low phase after each write, as text."""
    problems = []
    for index, wanted in expected_states(name, cycles).items():
        when = march.sample_ns(index) * 1e-9
        for (row, col), bit in wanted.items():
            found = readback.cell_bit(columns, f"{PRESETS[name][0]}.xr{row}c{col}", when, vdd)
            if found != bit:
                problems.append(f"cycle {index}: cell {row},{col} holds {'an unsettled value' if found is None else found}, not {bit}")
    return problems


def march_figures(columns, vdd, cycles=None):
    """Readback errors, wrong cells, and the timed write and read of a march."""
    cycles = march_short() if cycles is None else cycles
    errors, bits = readback.count(read_words(columns, cycles, vdd, prefix="dout"))
    wrong = wrong_cells(columns, "x4_march", cycles, vdd)
    figures = {"errors": errors, "bits": bits, "cells_wrong": len(wrong)}
    time = waves.column(columns, "time")
    write, read = timed_cycles(cycles)

    # Time the write, WL15 at 50% to the Q and QB crossing of column 15
    cell = f"xdut.xarray.xr{TIMED_ROW}c{column(3, TIMED_WAY)}"
    start, stop = march.rising_ns(write) * 1e-9, march.capture_ns(write) * 1e-9
    rise = edges.crossing(time, waves.column(columns, "xdut.wl15"), vdd / 2, 1, start, stop)
    flip = edges.meeting(time, waves.column(columns, f"{cell}_q"), waves.column(columns, f"{cell}_qb"), rise, stop)
    figures["write_ns"] = (flip - rise) * 1e9

    # Time the read of 0 on DOUT3 and DOUT2, clock at 50% to DOUT at 50%, and keep the slower
    start, stop = march.rising_ns(read) * 1e-9, march.capture_ns(read) * 1e-9
    clock = waves.column(columns, "clk")
    for bit in TIMED_BITS:
        dout = waves.column(columns, f"dout{bit}")
        figures[f"read_dout{bit}_ns"] = edges.delay(time, clock, dout, vdd / 2, vdd / 2, 1, -1, start - 1e-9, stop) * 1e9
    figures["read_ns"] = max(figures[f"read_dout{bit}_ns"] for bit in TIMED_BITS)
    return figures, wrong


def unique_figures(columns, vdd):
    errors, bits = readback.count(read_words(columns, unique(), vdd))
    return {"errors": errors, "bits": bits}, []


def power_figures(columns, vdd):
    cycles = power()
    errors, _ = readback.count(read_words(columns, cycles, vdd))
    problems = [f"{errors} bits read back wrong, so the cycles did not do what was measured"] if errors else []
    start, stop = march.change_ns(supply.POWER_FIRST_CYCLE) * 1e-9, march.change_ns(len(cycles)) * 1e-9
    current = supply.mean_current(waves.column(columns, "time"), supply.supply_column(columns, "vmacro"), start, stop)
    return {"idd_ua": current * 1e6}, problems


# Leakage window, the second half of the 20 ns run
LEAKAGE_WINDOW_NS = (10.0, 20.0)


def leakage_figures(columns, name, vdd):
    """Array, periphery and whole-macro current in nA, and the cells off their preset at either end of the window.

    The currents are withheld when a cell is wrong, because then the run did not hold the state
    that was to be measured.
    """
    time = waves.column(columns, "time")
    start, stop = (value * 1e-9 for value in LEAKAGE_WINDOW_NS)
    _, bit = PRESETS[name]
    wrong = [f"cell {row},{col} is off its checkerboard state at {when * 1e9:g} ns"
             for when in (start, stop) for row, col in watched_cells(name)
             if readback.cell_bit(columns, f"{PRESETS[name][0]}.xr{row}c{col}", when, vdd) != bit(row, col)]
    figures = {"cells_wrong": len(wrong)}
    if wrong:
        return figures, wrong
    drawn = {source: supply.mean_current(time, supply.supply_column(columns, source), start, stop)
             for source in ("vperiphery", "varray")}

    # The array's own ground returns its whole current, so its sign is the other way
    array = -supply.mean_current(time, supply.supply_column(columns, "vground_array"), start, stop)
    figures.update({"array_na": array * 1e9, "periphery_na": (drawn["vperiphery"] + drawn["varray"] - array) * 1e9,
                    "macro_na": (drawn["vperiphery"] + drawn["varray"]) * 1e9})
    if name == "x4_sleep":
        figures["vddp_max_mv"] = -edges.lowest(time, -waves.column(columns, "xperiphery.vddp"), start, stop) * 1e3
    return figures, []


FILES = {"x4_unique": "flops.txt", "x4_march": "x4_march.txt", "x4_march_full": "x4_march_full.txt", "x4_power": "x4_power.txt",
         "x4_idle": "x4_idle.txt", "x4_sleep": "x4_sleep.txt"}

# Figures that need the extracted array; the schematic unique run names none
TIMES = ("write_ns", "read_dout3_ns", "read_dout2_ns", "read_ns")
EXTRACTED = {"x4_march": TIMES, "x4_march_full": TIMES, "x4_power": ("idd_ua",),
             "x4_idle": ("array_na", "periphery_na", "macro_na"), "x4_sleep": ("array_na", "periphery_na", "macro_na")}


def measure(name, columns, vdd):
    if name == "x4_unique":
        return unique_figures(columns, vdd)
    if name == "x4_march":
        return march_figures(columns, vdd)
    if name == "x4_march_full":
        return march_figures(columns, vdd, march_full())
    if name == "x4_power":
        return power_figures(columns, vdd)
    return leakage_figures(columns, name, vdd)


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in FILES:
        print(f"ERROR: give one bench of {' '.join(FILES)}")
        return 2
    name = arguments[0]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        columns = waves.read(folder / FILES[name])
        figures, problems = measure(name, columns, vdd)
        source = netlist.array_source(folder / netlist.CELLS_FILE) if name in EXTRACTED else "schematic"
    except (KeyError, ValueError) as error:
        print(f"ERROR: {name} measurement failed: {error}")
        return 1

    # Report the problems; wrong cells are a figure of the march and the leakage benches, and a
    # wrong readback voids the power run
    for problem in problems[:40]:
        print(f"{'ERROR' if name == 'x4_power' else 'wrong'}: {problem}")
    if problems and name == "x4_power":
        return 1
    print(f"array: {source}")
    for key, value in netlist.extracted_names(figures, list(EXTRACTED.get(name, ())), source).items():
        print(f"{key} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
