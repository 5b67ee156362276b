"""Which array a bench simulated."""

from pathlib import Path

# Magic's ext2spice opens its output with this line
EXTRACTED_MARK = "* spice3 file created from ciestor_array.ext"


def array_source(deck):
    """'extracted' where the deck holds the array as Magic extracted it, else 'schematic'."""
    path = Path(deck)
    if not path.is_file():
        raise ValueError(f"no deck {path} to tell which array it simulated")
    for line in path.read_text(errors="replace").splitlines():
        if line.strip().lower().startswith(EXTRACTED_MARK):
            return "extracted"
    return "schematic"


def extracted_names(figures, names, source):
    """Figures of rows that are judged on the extracted array keep their names only when it was simulated."""
    if source == "extracted":
        return dict(figures)
    return {(f"{name}_schematic" if name in names else name): value for name, value in figures.items()}
