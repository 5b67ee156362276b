"""Waveform files written by ngspice."""

import math
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


def read(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"no waveform file {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path} holds fewer than two points")
    names = [bare(name) for name in lines[0]]

    # Drop the scale's second copy, which 'wrdata all' writes as a vector of its own in name order
    if names.count(names[0]) == 2:
        copy = names.index(names[0], 1)
        if any(len(words) > copy and words[copy] != words[0] for words in lines[1:]):
            raise WaveError(f"{path} has two columns named {names[0]} with different values")
        names = names[:copy] + names[copy + 1:]
        lines = [words[:copy] + words[copy + 1:] for words in lines]
    if len(set(names)) != len(names):
        raise WaveError(f"{path} names a column twice: {' '.join(names)}")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise WaveError(f"{path} line {number} has {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveError(f"{path} line {number} is not numbers: {' '.join(words)[:80]}") from None
        if not all(map(math.isfinite, values)):
            raise WaveError(f"{path} line {number} holds a value that is not finite")
        rows.append(values)
    data = np.array(rows)
    columns = {name: data[:, index] for index, name in enumerate(names)}
    time = columns.get(names[0])
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: the first column, {names[0]}, is not a rising time")
    return columns


def bare(name):
    """A vector's name in lower case, node voltages without their v( ) wrapper."""
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def flat_names(name):
    """The names a hierarchical node can take once a cell on its path is flattened.

    The sign-off simulates an extracted cell as one flat subcircuit, where the node
    xarray.xr15c15.q of the schematic is xarray.xr15c15_q. Names are tried from the node upward.
    """
    parts = bare(name).split(".")
    return [".".join(parts[:cut] + ["_".join(parts[cut:])]) for cut in range(len(parts) - 1, -1, -1)]


def column(columns, name):
    """One column by its schematic name, or by the one name it takes in a flattened cell."""
    if bare(name) in columns:
        return columns[bare(name)]
    found = [other for other in flat_names(name)[1:] if other in columns]
    if len(found) > 1:
        raise WaveError(f"the node {name} is in more than one column: {' '.join(found)}")
    if not found:
        raise WaveError(f"no column {name} among {' '.join(sorted(columns)[:40])}")
    return columns[found[0]]
