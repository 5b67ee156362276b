"""Leakage budget of the blocks against the idle macro."""

import os
import sys
from pathlib import Path


from . import blockrun, edges, modelparams, netlist, supply, waves

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
PARAMS = ROOT / "model" / "params"

BLOCK_FIGURES = ("i_cell_na", "i_column_na", "i_row_idle_na", "i_row_na", "i_predecoder_na", "i_clock_gen_na")
MACRO_FIGURES = ("array_na", "periphery_na", "macro_na")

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


def run_blocks(header, cells, folder):
    place = Path(folder) / "leakage_blocks"
    deck = blockrun.compose(BENCHES / "leakage_blocks.sp", header, cells, place / "leakage_blocks.sp")
    found = blockrun.require(blockrun.run(deck, place), BLOCK_FIGURES, deck.name)

    # Count clock_gen and both predecoders as the clock's share
    found["i_clock_na"] = found["i_clock_gen_na"] + 2 * found["i_predecoder_na"]
    return found


def model_parameters(header, cells, folder):
    """The four leakage parameters of the model from the block runs."""
    found = run_blocks(header, cells, folder)
    return {name: found[name] for name in ("i_cell_na", "i_column_na", "i_row_na", "i_clock_na")}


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


def committed_timing(corner):
    """The timing parameters of the corner's committed parameter file.

    The model's standby does not depend on its timing, and this bench measures none, so the
    parameter file that the model reads here takes its timing from the datasheet's committed file.
    The bench fails where that file does not exist.
    """
    path = PARAMS / f"{corner}.svh"
    if not path.is_file():
        raise LeakageError(f"no committed parameter file {path} to take the timing from")
    values = modelparams.read(path)
    return {name: value for name, value in values.items() if name.startswith("t_")}, path


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    try:
        header, cells, folder = blockrun.signoff_files()
        corner = os.environ.get("SIGNOFF_CORNER", "")
        if not corner:
            raise LeakageError("SIGNOFF_CORNER is not set")

        # Run the blocks and the whole idle macro
        blocks = run_blocks(header, cells, folder)
        macro = run_macro(header, cells, folder)
        report({name: blocks[name] for name in (*BLOCK_FIGURES, "i_clock_na")})
        report(macro)

        # Write the corner's parameters: currents from this run, timing from the datasheet
        values, source = committed_timing(corner)
        values.update({name: blocks[name] for name in ("i_cell_na", "i_column_na", "i_row_na", "i_clock_na")})
        params_path = modelparams.write(
            Path(folder) / "model_params.svh", corner, values,
            f"currents from the leakage bench at {corner}, timing from {source.relative_to(ROOT)}")

        # Ask the model for its standby
        from .icarus import run_read
        model = run_read(params_path, Path(folder) / "model")["standby_na"]
        report({"model_standby_na": model, "standby_error_pct": error_pct(model, macro["macro_na"])})
    except (LeakageError, blockrun.BlockRunError, modelparams.ParameterError, waves.WaveError, ValueError,
            RuntimeError, ImportError) as problem:
        print(f"ERROR: {problem}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
