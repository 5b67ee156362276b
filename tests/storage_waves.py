"""Storage-node waveforms of a macro run, for the tests of the cell checks."""

import numpy as np

from ciestor import march


def write_with_cells(path, names, columns, bench, bit_of, vdd, flipped=(), when_flipped=40e-9, drop=None):
    """Add every cell's Q and QB to the given columns and write them as wrdata does.

    Each cell holds bit_of(row, column); the cells in flipped turn over at when_flipped, and the
    node named drop is left out.
    """
    time = columns[0]
    for row in range(16):
        for column in range(16):
            bit = bit_of(row, column)
            q = np.full_like(time, vdd * bit)
            if (row, column) in flipped:
                q = np.where(time >= when_flipped, vdd * (1 - bit), q)
            for node, level in (("q", q), ("qb", vdd - q)):
                name = march.storage_node(bench, row, column, node)
                if name != drop:
                    names.append(f"v({name})")
                    columns.append(level)
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path
