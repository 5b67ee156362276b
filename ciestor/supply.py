"""Supply current of the standby and power benches."""

import os
import sys
from pathlib import Path

import numpy as np

from . import march, netlist, readback, waves

# Window ends 5 ns before the run, so that rounding of the stop time never leaves it outside
STANDBY_WINDOW_NS = (50.0, 95.0)
POWER_FIRST_CYCLE = 2


def mean_current(time, current, start, stop):
    """Time-weighted mean of a source's current over the window, as drawn from the supply (positive)."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if not (time[0] <= start < stop <= time[-1]):
        raise waves.WaveError(f"the window {start:g} to {stop:g} is not inside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate((np.interp([start], time, current), current[inside], np.interp([stop], time, current)))
    return -float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (stop - start))


def supply_column(columns, source):
    for name in (f"i({source})", f"{source}#branch"):
        if name in columns:
            return columns[name]
    raise waves.WaveError(f"no current of {source} among the columns")


def wrong_cells(columns, name, vdd, when):
    """Cells whose state differs from the bench's preset, at one time."""
    prefix, bit = march.PRESETS[name]
    return [f"{row},{column}" for row in range(march.ROWS) for column in range(march.COLUMNS)
            if readback.cell_bit(columns, f"{prefix}.xr{row}c{column}", when, vdd) != bit(row, column)]


def standby(folder, vdd):
    columns = waves.read(folder / "standby.txt")
    start, stop = (value * 1e-9 for value in STANDBY_WINDOW_NS)
    problems = [f"cell {cell} is not in its checkerboard state at {when * 1e9:g} ns"
                for when in (start, stop) for cell in wrong_cells(columns, "standby", vdd, when)]
    current = mean_current(waves.column(columns, "time"), supply_column(columns, "vsupply"), start, stop)
    return {"array_ua": current * 1e6}, problems


def power(folder, vdd):
    columns = waves.read(folder / "power.txt")
    cycles = march.power()
    errors, _ = readback.count(readback.read_words(columns, cycles, vdd))
    problems = [f"{errors} bits read back wrong, so the cycles did not do what was measured"] if errors else []
    start, stop = march.change_ns(POWER_FIRST_CYCLE) * 1e-9, march.change_ns(len(cycles)) * 1e-9
    current = mean_current(waves.column(columns, "time"), supply_column(columns, "vmacro"), start, stop)
    return {"idd_ua": current * 1e6}, problems


def main(arguments):
    benches = {"standby": standby, "power": power}
    if len(arguments) != 1 or arguments[0] not in benches:
        print("ERROR: give one bench, standby or power")
        return 2
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        figures, problems = benches[arguments[0]](folder, vdd)
        source = netlist.array_source(folder / netlist.CELLS_FILE)
    except (KeyError, ValueError) as error:
        print(f"ERROR: {arguments[0]} measurement failed: {error}")
        return 1
    for problem in problems[:20]:
        print(f"ERROR: {problem}")
    if problems:
        return 1
    print(f"array: {source}")
    for name, value in netlist.extracted_names(figures, list(figures), source).items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
