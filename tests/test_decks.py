"""Each deck, with what its configuration supplies, defines every subcircuit once"""

from pathlib import Path

import pytest

from ciestor import decks

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
CONFIGS = sorted(path for path in (ROOT / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))
BENCHES = [(config, name, deck) for config in CONFIGS for name, deck in decks.configuration(config)[1].items()]


@pytest.mark.parametrize("config, name, deck", BENCHES, ids=[f"{c.stem}-{n}" for c, n, _ in BENCHES])
def test_deck_defines_each_subcircuit_once(config, name, deck):
    listed, _ = decks.configuration(config)
    print(f"checking {name} of {config.name}")
    assert decks.twice(ROOT / deck, listed, ROOT) == []


def test_every_configuration_has_decks():
    assert CONFIGS and all(decks.configuration(config)[1] for config in CONFIGS)


def test_include_of_a_listed_cell_is_found():
    assert decks.twice(CASES / "deck_includes_array.sp", ["ciestor_array", "bitcell"], ROOT) == ["ciestor_array"]


def test_definition_in_a_nested_include_is_counted():
    names = decks.definitions(CASES / "deck_includes_array.sp", ROOT)
    assert names == ["ciestor_periphery", "ciestor_array"]


def test_same_subcircuit_in_two_includes_is_found():
    assert decks.twice(CASES / "deck_twice.sp", [], ROOT) == ["ciestor_periphery"]


def test_missing_include_fails():
    with pytest.raises(ValueError):
        decks.definitions(CASES / "deck_missing_include.sp", ROOT)


def test_missing_deck_fails():
    with pytest.raises(ValueError):
        decks.definitions(CASES / "no_such_deck.sp", ROOT)
