"""Readback of the macro benches from the DOUT flip-flops."""

import os
import sys
from pathlib import Path

from . import edges, march, waves

UNDECIDED = 0.2   # a level within this share of VDD around VDD/2 counts as wrong


def read_words(columns, cycles, vdd, prefix="q", width=march.COLUMNS):
    """(cycle index, expected word, bits read as 0 or 1, or None where undecided) for every read cycle.

    The flip-flops' outputs (q) are read in the low phase after their capture, and DOUT itself at
    the falling edge that captures it.
    """
    time = waves.column(columns, "time")
    found = []
    for index, cycle in enumerate(cycles):
        if cycle.kind != "read":
            continue
        when = (march.sample_ns(index) if prefix == "q" else march.capture_ns(index)) * 1e-9
        bits = []
        for bit in range(width):
            level = edges.level_at(time, waves.column(columns, f"{prefix}{bit}"), when)
            bits.append(None if abs(level - vdd / 2) < UNDECIDED * vdd else int(level > vdd / 2))
        found.append((index, cycle.word, bits))
    return found


def cell_bit(columns, cell, when, vdd):
    """The bit that a cell holds at one time, or None where |Q - QB| is within 0.9 VDD."""
    time = waves.column(columns, "time")
    q = edges.level_at(time, waves.column(columns, f"{cell}.q"), when)
    qb = edges.level_at(time, waves.column(columns, f"{cell}.qb"), when)
    return None if abs(q - qb) < 0.9 * vdd else int(q > qb)


def count(found):
    errors = sum(bit != (word >> column & 1) for _, word, bits in found for column, bit in enumerate(bits))
    return errors, sum(len(bits) for _, _, bits in found)


def word_text(bits):
    return "".join("x" if bit is None else str(bit) for bit in reversed(bits))


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in march.PROGRAMS:
        print(f"ERROR: give one bench of {' '.join(march.PROGRAMS)}")
        return 2
    name = arguments[0]
    cycles = march.PROGRAMS[name]()
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        columns = waves.read(Path(os.environ.get("SIGNOFF_DIR", ".")) / "flops.txt")
        found = read_words(columns, cycles, vdd)
    except (KeyError, ValueError) as error:
        print(f"ERROR: readback of {name} failed: {error}")
        return 1

    # Report each read, then the totals
    for index, word, bits in found:
        mark = "ok" if count([(index, word, bits)])[0] == 0 else "WRONG"
        print(f"cycle {index:2d} read {cycles[index].address:2d}: {word_text(bits)} expected {word:016b} {mark}")
    errors, bits = count(found)
    print(f"errors = {errors}")
    print(f"bits = {bits}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
