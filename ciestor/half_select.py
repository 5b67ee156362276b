"""Half-selected cells of the 64 x 4 organisation"""

import os
import sys
from pathlib import Path

import numpy as np

from . import blockrun, edges, model_sense, netlist, snm, waves

DECK = blockrun.ROOT / "benches" / "half_select.sp"
SNM_DECK = blockrun.ROOT / "benches" / "half_select_snm.sp"
WAVES = "half_select.txt"
SNM_WAVES = "half_select_snm.txt"

# Column 15 and row 15 of the drawn array, by the deck's parameter
WIRES = {"bl_wire": "BL15", "blb_wire": "BLB15", "wl_wire": "WL15"}

# Cells of the deck and whether each holds Q high
CELLS = (("hold 0", "xhold0", False), ("hold 1", "xhold1", True))

# Edge levels as shares of VDD, as the precharge_after_write row takes them
PRECHARGE_OFF = 0.9
WORDLINE_ON = 0.1

# The cell counts as held before WL rises with this split, and must get back to it
HELD = 0.9

# The recovery is read this long after the precharge is back on
RECOVERY_NS = 5.0

# Figures taken from the extracted array's wires, renamed when the array is the schematic
EXTRACTED = ("half_select_share", "recovery_share")


class HalfSelectError(RuntimeError):
    pass


def split(columns, instance, holds_high):
    """The cell's split in the direction it holds, QB - Q for a 0, so a flipped cell goes negative."""
    q = waves.column(columns, f"{instance}.q")
    qb = waves.column(columns, f"{instance}.qb")
    return q - qb if holds_high else qb - q


def window(time, pchb, wl, vdd):
    """The times the precharge turns off, WL rises and falls, and the precharge is back, in s.

    The precharge must be off before WL rises and stay off until WL has fallen, or the bitlines
    are held while WL is high and the bench no longer sees the 64 x 4 write.
    """
    try:
        off = edges.crossing(time, pchb, PRECHARGE_OFF * vdd, 1)
        up = edges.crossing(time, wl, WORDLINE_ON * vdd, 1)
        down = edges.crossing(time, wl, WORDLINE_ON * vdd, -1, up)
        back = edges.crossing(time, pchb, PRECHARGE_OFF * vdd, -1, off)
    except edges.EdgeError as error:
        raise HalfSelectError(f"the stimulus is incomplete: {error}") from None
    if not off < up:
        raise HalfSelectError(f"WL rose at {up * 1e9:.3f} ns, before the precharge was off at {off * 1e9:.3f} ns")
    if not down < back:
        raise HalfSelectError(f"the precharge was back at {back * 1e9:.3f} ns, before WL fell at {down * 1e9:.3f} ns")
    return off, up, down, back


def cell_figures(columns):
    """Each cell's lowest split while WL is high and its split after the precharge is back, as shares of VDD."""
    time = waves.column(columns, "time")
    vdd = float(np.median(waves.column(columns, "vdd")))
    if vdd <= 0:
        raise HalfSelectError(f"the supply reads {vdd:.3f} V")
    off, up, down, back = window(time, waves.column(columns, "pchb"), waves.column(columns, "wl"), vdd)
    recovered = back + RECOVERY_NS * 1e-9
    if recovered > time[-1]:
        raise HalfSelectError(f"the run ends at {time[-1] * 1e9:.3f} ns, before the recovery at "
                              f"{recovered * 1e9:.3f} ns")
    print(f"half_select: precharge off at {off * 1e9:.3f} ns, WL up {up * 1e9:.3f} to {down * 1e9:.3f} ns, "
          f"precharge back at {back * 1e9:.3f} ns", flush=True)

    result = {}
    for label, instance, holds_high in CELLS:
        held = split(columns, instance, holds_high)

        # Check the start state before WL rises
        start = edges.level_at(time, held, off)
        if start < HELD * vdd:
            raise HalfSelectError(f"{label}: the split is {start:.3f} V before WL rises, not the cell's data")

        lowest = edges.lowest(time, held, up, down)
        inside = (time >= up) & (time <= down)
        when = time[inside][np.argmin(held[inside])]
        after = edges.level_at(time, held, recovered)
        print(f"half_select: {label} lowest split {lowest:.3f} V at {when * 1e9:.3f} ns while WL is high, "
              f"{after:.3f} V after", flush=True)
        result[label] = (lowest / vdd, after / vdd)
    return result


def butterfly(columns):
    """Static noise margin of the read butterfly, in mV, the smaller lobe."""
    sweep, q_out, qb_out = (waves.column(columns, name) for name in ("sweep", "snm_q", "snm_qb"))
    try:
        q_high, q_low = snm.lobe_squares(sweep, q_out, qb_out)
    except snm.CurveError as error:
        raise HalfSelectError(f"read butterfly: {error}") from None
    print(f"half_select: read butterfly lobes {q_high * 1e3:.1f} mV with Q high, {q_low * 1e3:.1f} mV with Q low",
          flush=True)
    return min(q_high, q_low) * 1e3


def report(name, value, digits=".4f"):
    print(f"{name} = {value:{digits}}", flush=True)


def bench():
    header, cells, folder = blockrun.signoff_files()
    source = netlist.array_source(cells)
    sample = os.environ.get("SIGNOFF_SEED") or "none"
    print(f"half-select bench at {os.environ.get('SIGNOFF_CORNER', '?')}, mismatch sample {sample}, "
          f"{source} array", flush=True)

    # Take the wire loads of column 15 and row 15
    loads = model_sense.wire_loads(cells, WIRES)
    for name, value in loads.items():
        print(f"{WIRES[name]} wire load {value * 1e15:.2f} fF", flush=True)
    extra = [f".param {name}={value:.6g}" for name, value in loads.items()]

    # Run the write's high phase
    place = Path(folder) / "half_select"
    deck = blockrun.compose(DECK, header, cells, place / DECK.name, extra)
    blockrun.run(deck, place, "half_select")
    found = cell_figures(waves.read(place / WAVES))

    # Run the butterfly in a deck of its own, because a DC sweep of the whole write deck costs ten times as much
    deck = blockrun.compose(SNM_DECK, header, cells, place / SNM_DECK.name)
    blockrun.run(deck, place, "half_select_snm")
    snm_mv = butterfly(waves.read(place / SNM_WAVES))

    # Report the worse cell
    figures = {"half_select_share": min(low for low, _ in found.values()),
               "recovery_share": min(after for _, after in found.values())}
    for name, value in netlist.extracted_names(figures, EXTRACTED, source).items():
        report(name, value)
    report("snm_mv", snm_mv, ".1f")


def main():
    try:
        bench()
    except (HalfSelectError, blockrun.BlockRunError, model_sense.SenseError, edges.EdgeError, waves.WaveError,
            ValueError, OSError) as error:
        print(f"ERROR: half-select bench failed: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
