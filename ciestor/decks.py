"""Subcircuits that a bench deck defines, with its includes."""

import re
import tomllib
from pathlib import Path

INCLUDE = re.compile(r"^\s*\.include\s+(\"[^\"]+\"|'[^']+'|\S+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)


def include_path(name, including, root):
    """An include resolves beside the file that names it, else from the project's root."""
    name = name.strip("\"'")
    for place in (including.parent, root):
        if (place / name).is_file():
            return (place / name).resolve()
    raise ValueError(f"{including} includes {name}, which is not there")


def definitions(deck, root, seen=()):
    """Names of every .subckt in the deck and the files it includes, in order, once a definition."""
    deck = Path(deck).resolve()
    if deck in seen:
        raise ValueError(f"{deck} includes itself")
    if not deck.is_file():
        raise ValueError(f"no deck {deck}")
    names = []
    for line in deck.read_text(errors="replace").splitlines():
        if match := INCLUDE.match(line):
            names += definitions(include_path(match.group(1), deck, root), root, (*seen, deck))
        elif match := SUBCKT.match(line):
            names.append(match.group(1).lower())
    return names


def configuration(path):
    """(listed cells, {bench name: deck path}) of a sign-off configuration."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    cells = [*config.get("library", {}).get("cells", []), *(cell["name"] for cell in config.get("cell", []))]
    decks = {bench["name"]: bench["deck"] for bench in config.get("bench", []) if "deck" in bench}
    return [cell.lower() for cell in dict.fromkeys(cells)], decks


def twice(deck, listed, root):
    """Subcircuits that the deck and the listed cells define more than once between them."""
    names = definitions(deck, root) + list(listed)
    return sorted({name for name in names if names.count(name) > 1})
