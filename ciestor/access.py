"""Read and write times and the read of 1 at the far row."""

import os
import sys
from pathlib import Path

from . import edges, march, netlist, readback, waves

CELL = "xdut.xarray.xr15c{column}"
FAR, INNER = 15, 8
NEIGHBOURS = {FAR: [14], INNER: [7, 9]}
TIMED = (("far", FAR), ("inner", INNER))

# A line counts as off below 10% of VDD, and the precharge as on once PCHB is below 90%
OFF_LOW, OFF_HIGH = 0.1, 0.9

# A neighbour counts as having read 0 below this share of VDD at the capture
NEIGHBOUR_LOW = 0.1

# Every figure but the spare sense stage's trip comes from the array, and is named as a row's
# figure only when the array was the extracted one
SPARE_STAGE = ("sense_trip_v",)


def check_states(columns, index, wanted, vdd):
    """Problems with the cells of row 15 before cycle `index`, as text."""
    when = march.change_ns(index) * 1e-9
    problems = []
    for column, bit in wanted.items():
        found = readback.cell_bit(columns, CELL.format(column=column), when, vdd)
        if found != bit:
            problems.append(f"cell 15,{column} holds {'an unsettled value' if found is None else found}, not {bit}, before cycle {index}")
    return problems


def bits(word, columns):
    return {column: word >> column & 1 for column in columns}


def sense_trip(trip, vdd):
    """The RBL level at which the spare sense stage's SO falls through VDD/2, its input ramped upward."""
    return edges.crossing(waves.column(trip, "trip_rbl"), waves.column(trip, "trip_so"), vdd / 2, -1)


def neighbour_lows(columns, cycles):
    """Lowest RBL and DOUT of a column whose next column is written to 0, over the high phase of each write.

    RBL of column c runs beside BL of column c + 1, and floats in a write because no RWL is up and
    the precharge is off. Each value comes with its column and cycle, as (level, column, cycle).
    """
    time = waves.column(columns, "time")
    lows = {}
    for index, cycle in enumerate(cycles):
        if cycle.kind != "write":
            continue
        start, stop = march.rising_ns(index) * 1e-9, march.capture_ns(index) * 1e-9
        for column in range(march.COLUMNS - 1):
            if cycle.word >> (column + 1) & 1:
                continue
            for node in ("rbl", "dout"):
                name = f"xdut.rbl{column}" if node == "rbl" else f"dout{column}"
                level = edges.lowest(time, waves.column(columns, name), start, stop)
                if node not in lows or level < lows[node][0]:
                    lows[node] = (level, column, index)
    if not lows:
        raise ValueError("no write cycle writes 0 beside another column")
    return lows


def measure(columns, trip, vdd):
    """The figures of the access bench, and a list of problems with its start states."""
    time = waves.column(columns, "time")
    clock = waves.column(columns, "clk")
    cycles = march.access()
    watched = [FAR, INNER, *NEIGHBOURS[FAR], *NEIGHBOURS[INNER]]

    # Check each state that a figure rests on
    problems = check_states(columns, 1, bits(cycles[0].word, watched), vdd)
    problems += check_states(columns, 2, bits(cycles[1].word, watched), vdd)
    problems += check_states(columns, 4, bits(cycles[3].word, watched), vdd)
    if problems:
        return {}, problems

    figures = {}
    far = CELL.format(column=FAR)

    # Time the write of 0, WL at 50% to the Q and QB crossing
    start, stop = march.rising_ns(1) * 1e-9, march.capture_ns(1) * 1e-9
    rise = edges.crossing(time, waves.column(columns, "xdut.wl15"), vdd / 2, 1, start, stop)
    flip = edges.meeting(time, waves.column(columns, f"{far}.q"), waves.column(columns, f"{far}.qb"), rise, stop)
    figures["write_ns"] = (flip - rise) * 1e9

    # At the end of that write, the precharge of column 15 may turn on only after WL15 and the
    # column's write driver clock are off: PCHB at 90% of VDD falling, after both at 10%
    stop = march.rising_ns(2) * 1e-9
    start = march.capture_ns(1) * 1e-9 - 1e-9
    precharge_on = edges.crossing(time, waves.column(columns, "xdut.xperiphery.pchb15"), OFF_HIGH * vdd, -1, start, stop)
    lines_off = [edges.crossing(time, waves.column(columns, line), OFF_LOW * vdd, -1, start, stop)
                 for line in ("xdut.wl15", "xdut.xperiphery.wclk15")]
    figures["precharge_gap_ns"] = (precharge_on - max(lines_off)) * 1e9

    # Time the read of 0 at both columns, clock at 50% to DOUT at 50%, and keep the slower
    start, stop = march.rising_ns(2) * 1e-9, march.capture_ns(2) * 1e-9
    for label, column in TIMED:
        dout = waves.column(columns, f"dout{column}")
        figures[f"read_{label}_ns"] = edges.delay(time, clock, dout, vdd / 2, vdd / 2, 1, -1, start - 1e-9, stop) * 1e9
    figures["read_ns"] = max(figures["read_far_ns"], figures["read_inner_ns"])

    # Read of 1: its neighbours must have read 0, or the case is not the one that the row is for
    start, stop = march.rising_ns(4) * 1e-9, march.capture_ns(4) * 1e-9
    for column in NEIGHBOURS[FAR] + NEIGHBOURS[INNER]:
        level = edges.level_at(time, waves.column(columns, f"dout{column}"), stop)
        if level > NEIGHBOUR_LOW * vdd:
            return {}, [f"DOUT{column} is at {level:.3f} V at the capture of the read of 1, not 0"]

    # Lowest RBL and DOUT in the high phase, far and inner column
    trip_level = sense_trip(trip, vdd)
    figures["sense_trip_v"] = trip_level
    for label, column in (("", FAR), ("_inner", INNER)):
        rbl = edges.lowest(time, waves.column(columns, f"xdut.rbl{column}"), start, stop)
        dout = edges.lowest(time, waves.column(columns, f"dout{column}"), start, stop)
        figures[f"rbl1{label}_min_v"] = rbl
        figures[f"dout1{label}_min_v"] = dout
    figures["rbl1_margin_v"] = min(figures["rbl1_min_v"], figures["rbl1_inner_min_v"]) - trip_level
    figures["dout1_min_share"] = min(figures["dout1_min_v"], figures["dout1_inner_min_v"]) / vdd

    # Floating RBL beside a column written to 0 in every write cycle
    low = neighbour_lows(columns, cycles)
    figures["neighbour_rbl_min_v"] = low["rbl"][0]
    figures["neighbour_dout_min_v"] = low["dout"][0]
    figures["neighbour_rbl_margin_v"] = low["rbl"][0] - trip_level
    figures["neighbour_dout_min_share"] = low["dout"][0] / vdd
    return figures, []


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        columns = waves.read(folder / "access.txt")
        figures, problems = measure(columns, columns, vdd)
        source = netlist.array_source(folder / netlist.CELLS_FILE)
    except (KeyError, ValueError) as error:
        print(f"ERROR: access measurement failed: {error}")
        return 1
    for problem in problems:
        print(f"ERROR: {problem}")
    if problems:
        return 1
    print(f"array: {source}")
    for node, (level, column, index) in neighbour_lows(columns, march.access()).items():
        print(f"lowest {node.upper()} beside a column written to 0: {level:.4f} V, column {column}, cycle {index}")
    array_figures = [name for name in figures if name not in SPARE_STAGE]
    for name, value in netlist.extracted_names(figures, array_figures, source).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
