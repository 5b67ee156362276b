"""Which array a bench simulated."""

import re
from pathlib import Path

# The sign-off writes a bench's cells into this file of its run folder, an extracted cell under
# this heading
CELLS_FILE = "cells.spice"
EXTRACTED_MARK = "* ciestor_array, extracted by magic"
ARRAY_DEFINITION = re.compile(r"\.subckt\s+ciestor_array\s", re.IGNORECASE)


def array_source(cells):
    """'extracted' where the first definition of ciestor_array is Magic's extraction, else 'schematic'.

    ngspice keeps the first definition of a subcircuit, so only that one counts. A netlist with no
    ciestor_array at all fails, because then nothing tells what the bench simulated.
    """
    path = Path(cells)
    if not path.is_file():
        raise ValueError(f"no cell netlist {path} to tell which array the bench simulated")
    marked = False
    for line in path.read_text(errors="replace").splitlines():
        text = line.strip()
        if text.lower() == EXTRACTED_MARK:
            marked = True
        elif ARRAY_DEFINITION.match(text + " "):
            return "extracted" if marked else "schematic"
        elif text.lower().startswith(".subckt") or text.lower().startswith(".ends"):
            marked = False
    raise ValueError(f"{path} defines no ciestor_array")


def extracted_names(figures, names, source):
    """Figures of rows that are judged on the extracted array keep their names only when it was simulated."""
    if source == "extracted":
        return dict(figures)
    return {(f"{name}_schematic" if name in names else name): value for name, value in figures.items()}
