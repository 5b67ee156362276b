"""Read and write times and the read of 1 at the far row."""

import os
import sys
from pathlib import Path

from . import edges, march, netlist, readback, waves

CELL = "xdut.xarray.xr15c{column}"
FAR, INNER = 15, 8
NEIGHBOURS = {FAR: [14], INNER: [7, 9]}

# A line counts as off below 10% of VDD, and the precharge as on once PCHB is below 90%
OFF_LOW, OFF_HIGH = 0.1, 0.9

# A neighbour counts as having read 0 below this share of VDD at the capture
NEIGHBOUR_LOW = 0.1

# Rows judged on the extracted array only
EXTRACTED_ONLY = ("read_ns", "write_ns")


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

    # Time the read of 0, clock at 50% to DOUT at 50%
    start, stop = march.rising_ns(2) * 1e-9, march.capture_ns(2) * 1e-9
    dout = waves.column(columns, f"dout{FAR}")
    figures["read_ns"] = edges.delay(time, clock, dout, vdd / 2, vdd / 2, 1, -1, start - 1e-9, stop) * 1e9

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
    for name, value in netlist.extracted_names(figures, EXTRACTED_ONLY, source).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
