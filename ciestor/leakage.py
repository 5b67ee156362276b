"""Leakage budget of the blocks against the idle macro."""

import sys
from pathlib import Path

from . import blockrun, edges, netlist, supply, waves

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

BLOCK_FIGURES = ("i_cell_na", "i_column_na", "i_row_idle_na", "i_row_na", "i_predecoder_na", "i_clock_gen_na")
SLEEP_FIGURES = ("i_column_sleep_na", "i_row_sleep_na", "i_predecoder_sleep_na", "i_clock_gen_sleep_na", "i_header_na")
MACRO_FIGURES = ("array_na", "periphery_na", "macro_na")
PARAMETERS = ("i_cell_na", "i_column_na", "i_row_na", "i_clock_na", "i_column_sleep_na", "i_row_sleep_na",
              "i_clock_sleep_na", "i_header_na")
SUMS = ("i_clock_na", "i_clock_sleep_na", "i_sleep_na")
CELLS = 256
COLUMNS = 16
ROWS = 16

# Cell checks, from the start of the run, at both ends of the averaging window
WINDOW_NS = (20.0, 40.0)


class LeakageError(RuntimeError):
    pass


def check_cells(columns):
    """Cells that are off the checkerboard at either end of the window, as text."""
    time = waves.column(columns, "time")
    problems = []
    for when in (value * 1e-9 for value in WINDOW_NS):
        if not time[0] <= when <= time[-1]:
            raise LeakageError(f"the macro run does not reach {when * 1e9:g} ns")
        vdd = edges.level_at(time, waves.column(columns, "vdd_array"), when)
        problems += [f"cell {cell} is off the checkerboard at {when * 1e9:g} ns"
                     for cell in supply.wrong_cells(columns, "leakage", vdd, when)]
    return problems


def error_pct(model, measured):
    if not measured > 0:
        raise LeakageError(f"the macro drew {measured} nA, so no error can be taken against it")
    return 100.0 * abs(model - measured) / measured


def sleep_sum(blocks):
    """The macro's sleep current in nA, summed from its block terms."""
    return (CELLS * blocks["i_cell_na"] + COLUMNS * blocks["i_column_sleep_na"] + ROWS * blocks["i_row_sleep_na"]
            + blocks["i_clock_sleep_na"] + blocks["i_header_na"])


def run_blocks(header, cells, folder):
    place = Path(folder) / "leakage_blocks"
    deck = blockrun.compose(BENCHES / "leakage_blocks.sp", header, cells, place / "leakage_blocks.sp")
    found = blockrun.require(blockrun.run(deck, place), BLOCK_FIGURES + SLEEP_FIGURES, deck.name)

    # Count clock_gen and both predecoders as the clock's share, awake and asleep
    found["i_clock_na"] = found["i_clock_gen_na"] + 2 * found["i_predecoder_na"]
    found["i_clock_sleep_na"] = found["i_clock_gen_sleep_na"] + 2 * found["i_predecoder_sleep_na"]
    found["i_sleep_na"] = sleep_sum(found)
    return found


def cell_error_pct(i_cell_na, array_na):
    """Every cell's I_cell against the idle macro's array ground current, in percent."""
    return error_pct(CELLS * i_cell_na, array_na)


def run_macro(header, cells, folder):
    if netlist.array_source(cells) != "extracted":
        raise LeakageError(f"{cells} holds no extracted ciestor_array")
    place = Path(folder) / "leakage_macro"
    deck = blockrun.compose(BENCHES / "leakage_macro.sp", header, cells, place / "leakage_macro.sp")
    found = blockrun.require(blockrun.run(deck, place), MACRO_FIGURES, deck.name)
    problems = check_cells(waves.read(place / "leakage_macro.txt"))
    if problems:
        raise LeakageError(f"{len(problems)} cells off the checkerboard, first {problems[0]}")
    return found


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def main():
    """The leakage blocks and the idle macro, for the datasheet's budget and its curve against temperature."""
    try:
        header, cells, folder = blockrun.signoff_files()
        blocks = run_blocks(header, cells, folder)
        report({name: blocks[name] for name in (*BLOCK_FIGURES, *SLEEP_FIGURES, *SUMS)})
        report(run_macro(header, cells, folder))
    except (LeakageError, blockrun.BlockRunError, waves.WaveError, ValueError, RuntimeError) as problem:
        print(f"ERROR: {problem}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
