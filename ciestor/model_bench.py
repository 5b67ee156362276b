"""Model bench: block runs, the model's read and the extracted macro's"""

import resource
import sys
from pathlib import Path

import numpy as np

from . import blockrun, edges, march, model_common, modelparams, netlist, waves
from .model_common import BEFORE_CAPTURE_NS, BENCHES, COMMITTED, ModelBenchError, corner, error_pct, level_bit, report

# Block decks, each with the waveform file it writes
DECKS = {"wordline": "model_wordline.sp", "column": "model_column.sp", "sense": "model_sense.sp",
         "macro": "model_macro.sp", "wake": "model_wake.sp"}
WAVES = {name: Path(deck).with_suffix(".txt").name for name, deck in DECKS.items()}

# Figures that the documents call extracted, withheld when the run's array is the schematic
EXTRACTED = ("macro_read_ns", "read_error_pct", "array_na", "periphery_na", "macro_na",
             "standby_error_pct", "cell_standby_error_pct")

# The idle macro is run only where a row judges it: the standby rows are set at ff
IDLE_CORNERS = ("ff",)

# Edges of the block decks, in ns
WORDLINE_EDGE_NS = 2.0
COLUMN_READ_NS = 10.0
COLUMN_CHECK_NS = 13.8
WAKE_EDGE_NS = 2.0

# VDDP counts as back at this share of VDD, and as collapsed under the lower one when SLEEP falls
AWAKE = 0.95
COLLAPSED = 0.1


def wordline_time(columns, vdd):
    """CLK at 50 % to RWL15 at 50 %, both rising, in ns."""
    time = waves.column(columns, "time")
    start = (WORDLINE_EDGE_NS - 1.0) * 1e-9
    return edges.delay(time, waves.column(columns, "clk"), waves.column(columns, "rwl15"),
                       vdd / 2, vdd / 2, 1, 1, start) * 1e9


def column_times(columns, trip, vdd):
    """(t_bitline_ns, t_sense_ns) of the column run's read of 0 at row 15, split at the sense trip in V."""
    time = waves.column(columns, "time")
    start, stop = COLUMN_READ_NS * 1e-9, COLUMN_CHECK_NS * 1e-9
    if not 0 < trip < vdd:
        raise ModelBenchError(f"the sense trip of {trip:.3f} V is outside the supply")

    # Check that the read gave 0 on DOUT15 at the end of the run
    dout = edges.level_at(time, waves.column(columns, "dout15"), stop)
    if level_bit(dout, vdd) != 0:
        raise ModelBenchError(f"the column run read {dout:.3f} V on DOUT15, not 0")

    # Time RWL15 to the trip and the trip to DOUT15
    rise = edges.crossing(time, waves.column(columns, "rwl15"), vdd / 2, 1, start, stop)
    tripped = edges.crossing(time, waves.column(columns, "rbl15"), trip, -1, rise, stop)
    out = edges.crossing(time, waves.column(columns, "dout15"), vdd / 2, -1, tripped, stop)
    return (tripped - rise) * 1e9, (out - tripped) * 1e9


def wake_time(columns, vdd):
    """(t_wake_ns, peak_ma) of the wake run, SLEEP at 50 % falling to VDDP at 95 % of VDD and the highest current from VDD."""
    time = waves.column(columns, "time")
    vddp = waves.column(columns, "vddp")
    start = (WAKE_EDGE_NS - 1.0) * 1e-9
    fall = edges.crossing(time, waves.column(columns, "sleep"), vdd / 2, -1, start)

    # Check that the run started from a collapsed VDDP
    level = edges.level_at(time, vddp, fall)
    if level > COLLAPSED * vdd:
        raise ModelBenchError(f"VDDP was at {level:.3f} V when SLEEP fell, not collapsed")

    awake = edges.crossing(time, vddp, AWAKE * vdd, 1, fall)
    current = waves.column(columns, "vdd_current")[time >= start]
    return (awake - fall) * 1e9, float(np.max(current)) * 1e3


def word_at(columns, prefix, when, vdd):
    """The 16 bits of DOUT or of the flip-flops at one time, None where undecided."""
    time = waves.column(columns, "time")
    return [level_bit(edges.level_at(time, waves.column(columns, f"{prefix}{bit}"), when), vdd)
            for bit in range(march.COLUMNS)]


def macro_read(columns, vdd):
    """CLK at 50 % to DOUT15 at 50 % in the reference's read, in ns, after checking the word read."""
    cycles = march.model()
    index = next(index for index, cycle in enumerate(cycles) if cycle.kind == "read")
    word = cycles[index].word
    expected = [word >> bit & 1 for bit in range(march.COLUMNS)]
    time = waves.column(columns, "time")
    start, stop = march.rising_ns(index) * 1e-9, march.capture_ns(index) * 1e-9

    # Check the word on DOUT before the capture and on the flip-flops after it
    for prefix, when in (("dout", stop - BEFORE_CAPTURE_NS * 1e-9), ("q", march.sample_ns(index) * 1e-9)):
        found = word_at(columns, prefix, when, vdd)
        if found != expected:
            text = "".join("x" if bit is None else str(bit) for bit in reversed(found))
            raise ModelBenchError(f"the macro read {text} on {prefix}, not {word:016b}")

    return edges.delay(time, waves.column(columns, "clk"), waves.column(columns, "dout15"),
                       vdd / 2, vdd / 2, 1, -1, start - 1e-9, stop) * 1e9


def row_preset(source, word=march.MODEL_WORD, row=march.ACCESS_ROW):
    """.ic lines that set one row of the column run's array to a word, by the array's own node names.

    The extracted array is flat, so a storage node is xarray.xr15c0_q there, while the schematic
    array keeps its bitcells (xarray.xr15c0.q). The other rows are left to the operating point,
    because presetting them too doubled the run's CPU time at tt.
    """
    joiner = {"extracted": "_", "schematic": "."}[source]
    lines = [f"* Row {row} preset to {word:016b}, {source} array"]
    for column in range(march.COLUMNS):
        high, low = ("q", "qb") if word >> column & 1 else ("qb", "q")
        cell = f"xarray.xr{row}c{column}"
        lines.append(f".ic v({cell}{joiner}{high})={{vdd}} v({cell}{joiner}{low})=0")
    return lines


def block_run(name, header, netlist, folder, extra=()):
    """Compose and run one block deck in its own folder, and read back its waveforms."""
    place = folder / name
    deck = blockrun.compose(BENCHES / DECKS[name], header, netlist, place / DECKS[name], extra)
    blockrun.run(deck, place, f"model_{name}")
    peak = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1e6
    print(f"largest run so far {peak:.2f} GB", flush=True)
    return waves.read(place / WAVES[name])


def report_all(figures, source, digits=".4f"):
    for name, value in netlist.extracted_names(figures, EXTRACTED, source).items():
        report(name, value, digits)


def bench():
    header, cells, folder = blockrun.signoff_files()
    name, process, vdd, temp = corner()
    source = netlist.array_source(cells)
    print(f"model bench at {name}: {process}, {vdd:g} V, {temp:g} C, {source} array", flush=True)

    # Import the other parameter sources here, so that the measurements load without them
    from . import icarus, leakage, model_sense, timing

    # Time the sense stage, then the word line and the bitline up to the same trip
    sense, trip = model_sense.run(header, cells, folder, vdd)
    report("sense_trip_v", trip)
    report("t_sense_ns", sense)
    values = {"t_wordline_ns": wordline_time(block_run("wordline", header, cells, folder), vdd)}
    report("t_wordline_ns", values["t_wordline_ns"])
    column = block_run("column", header, cells, folder, row_preset(source))
    bitline, column_sense = column_times(column, trip, vdd)
    values.update(t_bitline_ns=bitline, t_sense_ns=sense)
    report("t_bitline_ns", bitline)
    report("t_sense_column_ns", column_sense)

    # Take the timing parameters, which the timing runs print themselves
    print("running the timing parameters", flush=True)
    values.update(timing.model_parameters(header, cells, folder, timing.committed_start(name)))

    # Take the leakage parameters from the block runs
    print("running the leakage blocks", flush=True)
    blocks = leakage.run_blocks(header, cells, folder)
    for figure in (*leakage.BLOCK_FIGURES, *leakage.SLEEP_FIGURES, *leakage.SUMS):
        report(figure, blocks[figure], ".6g")
    values.update({figure: blocks[figure] for figure in leakage.PARAMETERS})

    # Time the wake from a collapsed VDDP
    wake, peak = wake_time(block_run("wake", header, cells, folder), vdd)
    values["t_wake_ns"] = wake
    report("t_wake_ns", wake)
    report("wake_peak_ma", peak)

    # Write the corner's file and run the model on it
    origin = f"written by the model bench (ciestor.model_bench) from its block runs at {name}: {process}, {vdd:g} V, {temp:g} C"
    params = modelparams.write(folder / "params.svh", name, values, origin)
    print(f"wrote {params}", flush=True)
    print("running the model", flush=True)
    model = icarus.run_read(params, folder / "model")
    report("model_read_ns", model["read_ns"])
    report("model_standby_na", model["standby_na"], ".6g")
    report("model_sleep_na", model["sleep_na"], ".6g")
    report("model_wake_ns", model["wake_ns"])

    # Run the extracted macro's read
    reference = macro_read(block_run("macro", header, cells, folder), vdd)
    report_all({"macro_read_ns": reference, "read_error_pct": error_pct(model["read_ns"], reference)}, source)

    # Run the idle macro where a row judges it
    # Its cells are preset by the extracted array's flat names, so a schematic array cannot run it.
    if name not in IDLE_CORNERS:
        print(f"idle macro not run at {name}, only at {', '.join(IDLE_CORNERS)}", flush=True)
    elif source != "extracted":
        print("idle macro not run: its cells are preset by the extracted array's flat names", flush=True)
    else:
        idle = leakage.run_macro(header, cells, folder)
        report_all(idle, source, ".6g")
        report_all({"standby_error_pct": leakage.error_pct(model["standby_na"], idle["macro_na"]),
                    "cell_standby_error_pct": leakage.cell_error_pct(blocks["i_cell_na"], idle["array_na"])}, source)

    # Run the model on the committed parameters of this corner
    model_common.committed(name)
    committed = model_common.committed_path(name)
    print(f"running the model on {committed.relative_to(blockrun.ROOT)}", flush=True)
    datasheet = icarus.run_read(committed, folder / "datasheet")
    report("datasheet_read_ns", datasheet["read_ns"])
    report("datasheet_error_pct", error_pct(model["read_ns"], datasheet["read_ns"]))
    report("datasheet_standby_na", datasheet["standby_na"], ".6g")
    report("datasheet_standby_error_pct", error_pct(model["standby_na"], datasheet["standby_na"], "nA"))
    report("datasheet_sleep_na", datasheet["sleep_na"], ".6g")
    report("datasheet_sleep_error_pct", error_pct(model["sleep_na"], datasheet["sleep_na"], "nA"))
    report("datasheet_wake_ns", datasheet["wake_ns"])
    report("datasheet_wake_error_pct", error_pct(model["wake_ns"], datasheet["wake_ns"]))


def main():
    try:
        bench()
    except (blockrun.BlockRunError, modelparams.ParameterError, edges.EdgeError, waves.WaveError,
            ModelBenchError, ImportError, KeyError, OSError, ValueError, RuntimeError) as error:
        print(f"ERROR: model bench failed: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
