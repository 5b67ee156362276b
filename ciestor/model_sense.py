"""Sense stage block run and its short model bench"""

import re
import sys
from pathlib import Path

from . import access, blockrun, edges, model_common, modelparams, netlist, waves

DECK = "model_sense.sp"
WAVES = "model_sense.txt"
TRIP_WAVES = "model_sense_trip.txt"

# Edges of the sense deck, in ns
READ_NS = 5.0
CAPTURE_NS = 15.0
SAMPLE_NS = 17.5

# Array wires that load the sense run, by the deck's parameter
WIRES = {"rbl_wire": "RBL15", "rwl_wire": "RWL15"}

SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum]?)$", re.IGNORECASE)


class SenseError(RuntimeError):
    pass


def capacitance(word):
    """A SPICE capacitor value in F; anything but a plain number with an optional scale fails."""
    match = NUMBER.match(word)
    if not match:
        raise SenseError(f"capacitor value {word} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2).lower(), 1.0)


def wire_loads(cells, wires=WIRES, subcircuit="ciestor_array"):
    """Capacitance on each named port of the array's first definition, in F, whatever the far end.

    The schematic array carries no wires, so its loads are 0, and the extracted array's coupling
    capacitors count as if grounded.
    """
    path = Path(cells)
    if not path.is_file():
        raise SenseError(f"no cell netlist {path}")
    loads = {name: 0.0 for name in wires}
    inside, found = False, False
    for line in path.read_text(errors="replace").splitlines():
        text = line.strip()
        if match := SUBCKT.match(text):
            inside = not found and match.group(1).lower() == subcircuit
            found = found or inside
        elif ENDS.match(text):
            inside = False
        elif inside and text[:1] in ("c", "C"):
            words = text.split()
            if len(words) < 4:
                raise SenseError(f"short capacitor line in {path}: {text}")
            for name, net in wires.items():
                if net.lower() in (words[1].lower(), words[2].lower()):
                    loads[name] += capacitance(words[3])
    if not found:
        raise SenseError(f"{path} defines no {subcircuit}")
    return loads


def static_trip(sweep, vdd):
    """The RBL level at which the spare stage's SO falls through VDD/2 in the DC sweep, in V."""
    trip = access.sense_trip(sweep, vdd)
    if not 0 < trip < vdd:
        raise SenseError(f"the sense trip of {trip:.3f} V is outside the supply")
    return trip


def sense_times(columns, trip, vdd):
    """t_sense in ns, RBL15 at the trip to DOUT15 at 50 %, after checking that the read gave 0."""
    time = waves.column(columns, "time")

    # Check the read of 0 on DOUT15 and on the flip-flop
    stop = CAPTURE_NS * 1e-9
    dout = edges.level_at(time, waves.column(columns, "dout15"), stop - model_common.BEFORE_CAPTURE_NS * 1e-9)
    if model_common.level_bit(dout, vdd) != 0:
        raise SenseError(f"the sense run read {dout:.3f} V on DOUT15 before the capture, not 0")
    captured = edges.level_at(time, waves.column(columns, "q15"), SAMPLE_NS * 1e-9)
    if model_common.level_bit(captured, vdd) != 0:
        raise SenseError(f"the sense run's flip-flop holds {captured:.3f} V, not 0")

    # Time RBL15 at the trip to DOUT15 at 50 %
    rise = edges.crossing(time, waves.column(columns, "rwl15"), vdd / 2, 1, READ_NS * 1e-9, stop)
    tripped = edges.crossing(time, waves.column(columns, "rbl15"), trip, -1, rise, stop)
    out = edges.crossing(time, waves.column(columns, "dout15"), vdd / 2, -1, tripped, stop)
    return (out - tripped) * 1e9


def run(header, cells, folder, vdd):
    """Compose and run the sense deck with the array's wire loads; return (t_sense_ns, trip in V)."""
    place = Path(folder) / "sense"
    loads = wire_loads(cells)
    for name, value in loads.items():
        print(f"{WIRES[name]} wire load {value * 1e15:.2f} fF", flush=True)
    extra = [f".param {name}={value:.6g}" for name, value in loads.items()]
    deck = blockrun.compose(model_common.BENCHES / DECK, header, cells, place / DECK, extra)
    blockrun.run(deck, place, "model_sense")
    trip = static_trip(waves.read(place / TRIP_WAVES), vdd)
    return sense_times(waves.read(place / WAVES), trip, vdd), trip


def bench():
    header, cells, folder = blockrun.signoff_files()
    name, process, vdd, temp = model_common.corner()
    source = netlist.array_source(cells)
    print(f"sense bench at {name}: {process}, {vdd:g} V, {temp:g} C, {source} array", flush=True)

    # Import the model runner here, so that the measurements load without it
    from . import icarus

    # Time the sense stage
    sense, trip = run(header, cells, folder, vdd)
    model_common.report("sense_trip_v", trip)
    model_common.report("t_sense_ns", sense)

    # Put it into a copy of the committed parameters
    values = model_common.committed(name)
    committed = model_common.committed_path(name)
    model_common.report("datasheet_t_sense_ns", values["t_sense_ns"])
    values["t_sense_ns"] = sense
    origin = f"{committed.relative_to(blockrun.ROOT)} with t_sense from the sense run (ciestor.model_sense) at {name}"
    params = modelparams.write(Path(folder) / "params.svh", name, values, origin)

    # Run the model on both and compare the read access
    read = icarus.run_read(params, Path(folder) / "model")["read_ns"]
    datasheet = icarus.run_read(committed, Path(folder) / "datasheet")["read_ns"]
    figures = {"sense_read_ns": read, "datasheet_read_ns": datasheet,
               "sense_error_pct": model_common.error_pct(read, datasheet)}
    for figure, value in netlist.extracted_names(figures, EXTRACTED, source).items():
        model_common.report(figure, value)


# The sense run carries the extracted array's RBL15 and RWL15
EXTRACTED = ("sense_error_pct",)


def main():
    try:
        bench()
    except (SenseError, blockrun.BlockRunError, modelparams.ParameterError, edges.EdgeError, waves.WaveError,
            model_common.ModelBenchError, ImportError, KeyError, OSError, ValueError, RuntimeError) as error:
        print(f"ERROR: sense bench failed: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
