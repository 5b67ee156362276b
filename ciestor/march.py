"""Cycle programs of the macro benches."""

import dataclasses

ROWS = 16
COLUMNS = 16
PERIOD_NS = 20.0
EDGE_NS = 0.1
RAMP_NS = 10.0
FIRST_EDGE_NS = 30.0
FULL = (1 << COLUMNS) - 1

# Time step. ngspice's truncation error check lets the step grow to its cap across the fast edges
# of small nodes such as DOUT, so a cap alone sets the accuracy of a timed edge. The cap is lifted to
# MAX_STEP_NS, and a source with a PWL corner every FINE_GRID_NS puts breakpoints over the edges that
# the access bench times. ngspice restarts at a tenth of the interval after each breakpoint, so the
# step stays under 10 ps there at about four points an interval. The window covers DOUT at ss, about
# 1.7 ns after the edge. The access bench also holds the fine step over both edges of each read that
# it judges, because the trapezoidal rule leaves a DOUT that falls or returns high inside a 1 ns step
# zigzagging for several ns, above VDD after a return.
STEP_NS = 0.1
MAX_STEP_NS = 1.0
FINE_GRID_NS = 0.025
FINE_WINDOW_NS = 3.0


@dataclasses.dataclass(frozen=True)
class Transient:
    max_step_ns: float = MAX_STEP_NS
    reltol: float = 0.0          # 0 keeps ngspice's own
    gear: bool = False           # second-order gear in place of the trapezoidal rule
    preset: bool = False         # start from the .ic states without an operating point (uic)


# The function and unique benches judge only the flip-flops' readback, which DOUT reaches 8 ns or
# more before the capture at ss, so they take a looser tolerance and a longer step between edges.
# At that tolerance the trapezoidal rule can ring the flip-flops' outputs after a capture, which
# lost every read of 0 at tt once the periphery changed, so these two benches integrate by gear.
READBACK = Transient(max_step_ns=5.0, reltol=1e-2, gear=True)
# The access and power benches preset every cell and keep their supplies up from the start, so they
# skip the operating point, which took about 80 s a run with every storage node set. The supplies,
# lines and DOUT settle well inside the 30 ns before the first edge.
FROM_PRESET = Transient(preset=True)
TRANSIENT = {"function": READBACK, "unique": READBACK, "access": FROM_PRESET, "power": FROM_PRESET,
             "model": Transient()}

# Sixteen words that differ from each other in at least five bits, whose columns also all differ
UNIQUE_WORDS = [0xACE1, 0x1567, 0xC8AB, 0x8E45, 0x7472, 0x1BA3, 0x10DD, 0xB886,
                0x9DC4, 0x1CEE, 0x78E7, 0x2BC7, 0x815E, 0x440A, 0x4A20, 0xEA51]


@dataclasses.dataclass(frozen=True)
class Cycle:
    kind: str       # write, read or idle
    address: int = 0
    word: int = 0   # written, or expected back


def checkerboard(row):
    return sum(((row + column) & 1) << column for column in range(COLUMNS))


def march():
    """Ascending write, ascending read then write of the inverse, descending read of the inverse."""
    cycles = [Cycle("write", row, checkerboard(row)) for row in range(ROWS)]
    for row in range(ROWS):
        cycles += [Cycle("read", row, checkerboard(row)), Cycle("write", row, checkerboard(row) ^ FULL)]
    cycles += [Cycle("read", row, checkerboard(row) ^ FULL) for row in reversed(range(ROWS))]
    return cycles


def unique():
    return [Cycle("write", row, UNIQUE_WORDS[row]) for row in range(ROWS)] + \
           [Cycle("read", row, UNIQUE_WORDS[row]) for row in range(ROWS)]


# Access words at row 15: column 15 is the far column, column 8 an inner one. Both writes put 0
# in columns beside a floating RBL, so the access bench also watches the neighbours in a write.
ACCESS_ROW = 15
ACCESS_OPPOSITE = 0xFFFF                 # every bit 1 before the timed write of 0
ACCESS_ZERO = 0x0000                     # columns 15 and 8 read 0
ACCESS_ONE = 0x8100                      # columns 15 and 8 read 1, columns 14, 9 and 7 read 0


def access():
    """Opposite value, timed write of 0, read of 0 at both columns, write of 1, read of 1 between neighbours reading 0."""
    return [Cycle("write", ACCESS_ROW, ACCESS_OPPOSITE), Cycle("write", ACCESS_ROW, ACCESS_ZERO),
            Cycle("read", ACCESS_ROW, ACCESS_ZERO), Cycle("write", ACCESS_ROW, ACCESS_ONE),
            Cycle("read", ACCESS_ROW, ACCESS_ONE), Cycle("idle")]


def power():
    """Alternating write and read over four rows, with data that toggles every column."""
    cycles = []
    for step in range(4):
        row = (5 * step + 3) % ROWS
        word = checkerboard(step)
        cycles += [Cycle("write", row, word), Cycle("read", row, word)]
    return cycles


# Model reference word at row 15: column 15 reads 0, column 8 reads 1
MODEL_WORD = 0x0100


def model():
    """The word and its read at row 15; the read checks the write, which sets the cells from any state."""
    return [Cycle("write", ACCESS_ROW, MODEL_WORD), Cycle("read", ACCESS_ROW, MODEL_WORD)]


PROGRAMS = {"function": march, "unique": unique, "access": access, "power": power, "model": model}

# Cells set before the run: the access bench leaves every other cell of column 15 at 0, which
# leaks most onto RBL in a read of 1; the standby, power, idle and sleep benches hold a checkerboard.
PRESETS = {"access": ("xdut.xarray", lambda row, column: 0),
           "standby": ("xarray", lambda row, column: (row + column) & 1),
           "power": ("xdut.xarray", lambda row, column: (row + column) & 1),
           "leakage": ("xarray", lambda row, column: (row + column) & 1),
           "sleep": ("xdut.xarray", lambda row, column: (row + column) & 1),
           "sleep_current": ("xarray", lambda row, column: (row + column) & 1)}


# Benches that set Q alone and let the latch settle QB. In every iteration of the operating point
# ngspice spends time on each .ic node that grows with the circuit, so the sleep benches halve it.
Q_ONLY = ("sleep", "sleep_current")


def ic_lines(name, bit, node, q_only):
    """.ic lines that set every cell of the array to bit(row, column), the nodes named by node(row, column, 'q')."""
    lines = [f"* {name} cell states: generated by scripts/make_stimulus.py, do not edit"]
    for row in range(ROWS):
        for column in range(COLUMNS):
            high, low = ("q", "qb") if bit(row, column) else ("qb", "q")
            if q_only:
                lines.append(f".ic v({node(row, column, 'q')})={'{vdd}' if bit(row, column) else 0}")
            else:
                lines.append(f".ic v({node(row, column, high)})={{vdd}} v({node(row, column, low)})=0")
    return "\n".join(lines) + "\n"


def preset(name):
    """.ic lines that set every cell of the array."""
    return ic_lines(name, PRESETS[name][1], lambda row, column, node: storage_node(name, row, column, node), name in Q_ONLY)


# The macro benches run the extracted array, which is one flat subcircuit inside the macro.
# The sign-off renames probes only below a listed cell placed in the deck itself, and not at all in
# a command bench's decks, so these benches name the flat nodes (xdut.xarray.xr0c0_q) themselves.
FLAT_BELOW_ARRAY = ("access", "power", "leakage", "sleep", "sleep_current")


def storage_node(name, row, column, node):
    """A cell's Q or QB as the bench's deck names it."""
    joiner = "_" if name in FLAT_BELOW_ARRAY else "."
    return f"{PRESETS[name][0]}.xr{row}c{column}{joiner}{node}"


def preset_nodes(name):
    """The storage nodes that preset() sets, for .save and wrdata."""
    return [storage_node(name, row, column, node) for row in range(ROWS) for column in range(COLUMNS) for node in ("q", "qb")]


# Currents that each bench with saved storage nodes also keeps
SAVED_CURRENTS = {"standby": ".save vsupply#branch",
                  "leakage": ".save i(varray) i(vperiphery) i(vground_array) v(vdd_array)",
                  "sleep": ".save i(vmacro) v(vdd)",
                  "sleep_current": ".save i(varray) i(vperiphery) i(vground_array) v(xperiphery.vddp)"}


def save_lines(name, currents, nodes):
    lines = [f"* {name} saved nodes: generated by scripts/make_stimulus.py, do not edit", currents]
    for start in range(0, len(nodes), 8):
        lines.append(".save " + " ".join(f"v({node})" for node in nodes[start:start + 8]))
    return "\n".join(lines) + "\n"


def saves(name):
    return save_lines(name, SAVED_CURRENTS[name], preset_nodes(name))


def rising_ns(index):
    return FIRST_EDGE_NS + index * PERIOD_NS


def change_ns(index):
    """Inputs move in the middle of the low phase before the cycle's rising edge."""
    return rising_ns(index) - PERIOD_NS / 4


def capture_ns(index):
    """The flip-flops take DOUT at the falling edge."""
    return rising_ns(index) + PERIOD_NS / 2


def sample_ns(index):
    return capture_ns(index) + PERIOD_NS / 4


def stop_ns(cycles):
    return rising_ns(len(cycles))


def pin_levels(cycles, address_bits=4, data_bits=COLUMNS):
    """The logic level of every input pin in each cycle."""
    levels = {pin: [] for pin in ["WE", "RE", *(f"A{bit}" for bit in range(address_bits)), *(f"DIN{bit}" for bit in range(data_bits))]}
    address, data = 0, 0
    for cycle in cycles:
        levels["WE"].append(int(cycle.kind == "write"))
        levels["RE"].append(int(cycle.kind == "read"))

        # Hold address and data through idle cycles, and data through reads
        address = cycle.address if cycle.kind != "idle" else address
        data = cycle.word if cycle.kind == "write" else data
        for bit in range(address_bits):
            levels[f"A{bit}"].append(address >> bit & 1)
        for bit in range(data_bits):
            levels[f"DIN{bit}"].append(data >> bit & 1)
    return levels


def timed_edges(name):
    """Clock edges held at the fine step: the access bench's write of 0 and the falling edge that ends
    it, and both edges of the read of 0 and of the read of 1, where DOUT falls and returns high."""
    if name == "model":
        return [rising_ns(1)]
    if name == "access":
        return [rising_ns(1), capture_ns(1), rising_ns(2), capture_ns(2), rising_ns(4), capture_ns(4)]
    return []


def breakpoints(times):
    """A source that drives only a resistor, whose PWL corners are breakpoints at the given times in ns."""
    points = [f"{time:.6g}n 0" for time in [0.0, *times]]
    lines = ["vfine fine 0 pwl("]
    for start in range(0, len(points), 10):
        lines.append("+ " + " ".join(points[start:start + 10]))
    lines[-1] += ")"
    return lines + ["rfine fine 0 1k"]


def fine_grid(edges):
    """Breakpoints every FINE_GRID_NS over FINE_WINDOW_NS after each timed edge."""
    count = round(FINE_WINDOW_NS / FINE_GRID_NS)
    return breakpoints([edge + step * FINE_GRID_NS for edge in edges for step in range(count + 1)])


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g}n {'{vdd}' if level else '0'}" for time, level in points) + ")"


def transient_lines(name, cycles, settings):
    """The title, .tran line and integration options of a bench's stimulus."""
    lines = [f"* {name} stimulus: generated by scripts/make_stimulus.py, do not edit",
             f"* {len(cycles)} cycles of {PERIOD_NS:g} ns, first rising edge at {FIRST_EDGE_NS:g} ns, stop at {stop_ns(cycles):g} ns",
             f".tran {STEP_NS * 1000:g}p {stop_ns(cycles):g}n 0 {settings.max_step_ns:g}n" + (" uic" if settings.preset else "")]
    if settings.reltol:
        lines.append(f".option reltol={settings.reltol:g}")
    if settings.gear:
        lines.append(".option method=gear maxord=2")
    return lines


def pin_sources(cycles, levels):
    """PWL sources for CLK and every input pin, from each pin's level in each cycle."""
    clock = [(0, 0)]
    for index in range(len(cycles)):
        clock += [(rising_ns(index), 0), (rising_ns(index) + EDGE_NS, 1),
                  (capture_ns(index), 1), (capture_ns(index) + EDGE_NS, 0)]
    lines = [f"vsclk sclk 0 {pwl(clock)}"]
    for pin, values in levels.items():
        points, level = [(0, 0)], 0
        for index, value in enumerate(values):
            if value != level:
                points += [(change_ns(index), level), (change_ns(index) + EDGE_NS, value)]
                level = value
        lines.append(f"vs{pin.lower()} s{pin.lower()} 0 {pwl(points)}")
    return lines


def stimulus(name):
    """PWL sources for CLK and every input, ahead of the bench's kit buffers."""
    cycles = PROGRAMS[name]()
    lines = transient_lines(name, cycles, TRANSIENT[name])
    edges = timed_edges(name)
    if edges:
        lines += [f"* Breakpoints every {FINE_GRID_NS * 1000:g} ps for {FINE_WINDOW_NS:g} ns after each timed edge"] + fine_grid(edges)
    return "\n".join(lines + pin_sources(cycles, pin_levels(cycles))) + "\n"
