"""Each deck, with what its configuration supplies, defines every subcircuit once"""

import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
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



# Every deck of every configuration
CONFIGS = sorted(path for path in (ROOT / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))
BENCHES = [(config, name, deck) for config in CONFIGS for name, deck in configuration(config)[1].items()]


@pytest.mark.parametrize("config, name, deck", BENCHES, ids=[f"{c.stem}-{n}" for c, n, _ in BENCHES])
def test_deck_defines_each_subcircuit_once(config, name, deck):
    listed, _ = configuration(config)
    print(f"checking {name} of {config.name}")
    assert twice(ROOT / deck, listed, ROOT) == []


def test_every_configuration_has_decks():
    assert CONFIGS and all(configuration(config)[1] for config in CONFIGS)


def test_include_of_a_listed_cell_is_found():
    assert twice(CASES / "deck_includes_array.sp", ["ciestor_array", "bitcell"], ROOT) == ["ciestor_array"]


def test_definition_in_a_nested_include_is_counted():
    names = definitions(CASES / "deck_includes_array.sp", ROOT)
    assert names == ["ciestor_periphery", "ciestor_array"]


def test_same_subcircuit_in_two_includes_is_found():
    assert twice(CASES / "deck_twice.sp", [], ROOT) == ["ciestor_periphery"]


def test_missing_include_fails():
    with pytest.raises(ValueError):
        definitions(CASES / "deck_missing_include.sp", ROOT)


def test_missing_deck_fails():
    with pytest.raises(ValueError):
        definitions(CASES / "no_such_deck.sp", ROOT)
