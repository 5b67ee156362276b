"""Parameter files of the behavioural model, one a corner."""

import re
from pathlib import Path

# Name, unit and meaning of every parameter, in the order of the file
PARAMETERS = (
    ("t_wordline_ns", "ns", "CLK at 50 % to RWL15 at 50 %"),
    ("t_bitline_ns", "ns", "RWL15 at 50 % to RBL15 at the sense trip, read of 0 at row 15"),
    ("t_sense_ns", "ns", "RBL15 at the sense trip to DOUT15 at 50 %, flip-flop load"),
    ("t_su_ns", "ns", "setup of A, WE, RE and DIN before the rising edge, worst input"),
    ("t_h_ns", "ns", "hold of A, WE, RE and DIN after the falling edge, worst input"),
    ("t_oh_ns", "ns", "DOUT of a read of 0 held low after the falling edge"),
    ("t_wake_ns", "ns", "SLEEP at 50 % falling to VDDP at 95 % of VDD"),
    ("i_cell_na", "nA", "idle current of one bitcell, mean of its two states"),
    ("i_column_na", "nA", "idle current of one column's periphery"),
    ("i_row_na", "nA", "idle current of one row driver"),
    ("i_clock_na", "nA", "idle current of clock_gen and the two predecoders"),
    ("i_column_sleep_na", "nA", "sleep current of one column from VDD, VDDP at 0 V"),
    ("i_row_sleep_na", "nA", "sleep current of one row driver's n-well from VDD, VDDP at 0 V"),
    ("i_clock_sleep_na", "nA", "sleep current of the n-wells of clock_gen and the two predecoders, VDDP at 0 V"),
    ("i_header_na", "nA", "leakage of the sleep header from VDD, VDDP at 0 V"),
)

# Boundaries of the timing search, in planned ns from the reference edge of each sweep: the middle of
# its last 20 ps bracket. The search starts from them, and the model does not read them.
EDGES = {"setup": "before the rising edge", "hold": "after the falling edge"}
BOUNDARIES = tuple(
    (f"boundary_{bench}_{pin}_{kind}_ns", "ns",
     f"middle of the last bracket of {pin.upper()} {kind} on the {bench} bench, planned {EDGES[kind]}")
    for bench, pins in (("address", ("a", "we", "re")), ("data", ("din", "we")))
    for pin in pins for kind in EDGES)
NAMES = tuple(name for name, _, _ in PARAMETERS + BOUNDARIES)

# Setup and hold are signed: below 0 an input may change after the rising edge, or before the
# falling edge, by that much. They must still leave a window inside the 10 ns high phase at 50 MHz.
SIGNED = ("t_su_ns", "t_h_ns", *(name for name, _, _ in BOUNDARIES))
HIGH_PHASE_NS = 10.0
LINE = re.compile(r"^\s*localparam\s+real\s+([A-Z][A-Z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*;\s*(//.*)?$")


class ParameterError(ValueError):
    pass


def write(path, corner, values, origin):
    """Write one corner's parameters as SystemVerilog localparams; origin says what made them."""
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ParameterError(f"no value for {', '.join(missing)}")
    lines = [f"// Ciestor model parameters, corner {corner}", f"// {origin}"]
    for name, unit, meaning in PARAMETERS + BOUNDARIES:
        value = float(values[name])
        if name in SIGNED and not -HIGH_PHASE_NS < value < HIGH_PHASE_NS:
            raise ParameterError(f"{name} = {value:g} {unit} reaches across the {HIGH_PHASE_NS:g} ns high phase")
        if name not in SIGNED and not value > 0:
            raise ParameterError(f"{name} = {value:g} is not a positive {unit} figure")
        lines.append(f"localparam real {name.upper()} = {value:.6g}; // {unit}, {meaning}")
    if not float(values["t_su_ns"]) + float(values["t_h_ns"]) > -HIGH_PHASE_NS:
        raise ParameterError("t_su_ns and t_h_ns leave no window inside the high phase")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def read(path):
    """Every parameter of a file, by its lower-case name; a missing, doubled or garbled one fails."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"no parameter file {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("//"):
            continue
        match = LINE.match(text)
        if not match:
            raise ParameterError(f"{path}:{number}: not a parameter line: {text}")
        name = match.group(1).lower()
        if name not in NAMES:
            raise ParameterError(f"{path}:{number}: unknown parameter {name}")
        if name in values:
            raise ParameterError(f"{path}:{number}: {name} given twice")
        values[name] = float(match.group(2))
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ParameterError(f"{path} has no {', '.join(missing)}")
    return values

