"""Model bench decks and measurements"""

import tomllib
from pathlib import Path

import numpy as np
import pytest

from ciestor import blockrun, edges, march, model_bench, waves
from test_decks import INCLUDE, SUBCKT, definitions, include_path

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
NETLIST = CASES / "cells_extracted.spice"
VDD = 1.8


def model_cells():
    """The cells that the configuration lists for the model bench, in lower case."""
    with open(ROOT / "signoff" / "ciestor.toml", "rb") as handle:
        config = tomllib.load(handle)
    bench = next(bench for bench in config["bench"] if bench["name"] == "model")
    return [cell.lower() for cell in bench["cell"]]


def included_files(deck, seen=()):
    """Every file that a deck includes, nested includes too."""
    deck = Path(deck).resolve()
    found = []
    for line in deck.read_text(errors="replace").splitlines():
        if match := INCLUDE.match(line):
            path = include_path(match.group(1), deck, ROOT)
            if path in seen:
                raise ValueError(f"{path} includes itself")
            found += [path, *included_files(path, (*seen, path))]
    return found


@pytest.fixture
def composed(tmp_path):
    """Every model deck composed against the extracted test netlist and a small header."""
    header = tmp_path / "header.spice"
    header.write_text("* header\n.param vdd=1.8\n.temp 27\n")
    decks = {}
    for name, deck in model_bench.DECKS.items():
        decks[name] = blockrun.compose(model_bench.BENCHES / deck, header, NETLIST, tmp_path / name / deck)
    return decks


# Composed decks
def test_every_deck_is_composed(composed):
    print(f"composed {', '.join(composed)}")
    assert sorted(composed) == ["column", "macro", "wordline"]
    for path in composed.values():
        lines = path.read_text().splitlines()
        assert lines[0].startswith("Ciestor model")
        assert lines[2] == f".include {NETLIST.resolve()}"


@pytest.mark.parametrize("name", sorted(model_bench.DECKS))
def test_composed_deck_defines_each_subcircuit_once(composed, name):
    names = definitions(composed[name], ROOT)
    print(f"{name}: {len(names)} subcircuits")
    assert "ciestor_array" in names
    assert sorted({name for name in names if names.count(name) > 1}) == []


@pytest.mark.parametrize("name", sorted(model_bench.DECKS))
def test_composed_deck_includes_no_listed_cell(composed, name):
    listed = set(model_cells())
    for path in included_files(composed[name]):
        if path == NETLIST.resolve():
            continue
        found = [line for line in path.read_text(errors="replace").splitlines() if SUBCKT.match(line)]
        assert not {SUBCKT.match(line).group(1).lower() for line in found} & listed, path


def test_listed_cells_hold_the_array_and_the_flip_flop():
    cells = model_cells()
    assert "ciestor_array" in cells and "sky130_fd_sc_hd__dfxtp_1" in cells


def test_decks_probe_no_node_inside_the_array():
    for deck in model_bench.DECKS.values():
        text = (model_bench.BENCHES / deck).read_text().lower()
        assert "xarray." not in text and "xdut.xarray" not in text, deck


# Synthetic waveforms
def ramp(time, start_ns, stop_ns, rising=True):
    """A line from 0 to VDD (or back) between two times, flat outside."""
    share = np.clip((time - start_ns * 1e-9) / ((stop_ns - start_ns) * 1e-9), 0, 1)
    return VDD * (share if rising else 1 - share)


def wordline_waves(clock_ns=2.0, line_ns=2.7, rising=True):
    time = np.linspace(0, 6e-9, 601)
    return {"time": time, "clk": ramp(time, clock_ns - 0.05, clock_ns + 0.05),
            "rwl15": ramp(time, line_ns - 0.1, line_ns + 0.1, rising)}


def test_wordline_known_answer():
    assert model_bench.wordline_time(wordline_waves(), VDD) == pytest.approx(0.7, abs=1e-3)


def test_wordline_falling_line_fails():
    with pytest.raises(edges.EdgeError):
        model_bench.wordline_time(wordline_waves(rising=False), VDD)


def test_wordline_missing_line_fails():
    columns = wordline_waves()
    del columns["rwl15"]
    with pytest.raises(waves.WaveError):
        model_bench.wordline_time(columns, VDD)


def column_waves(trip=1.0, dout_low=True, flop_low=True, rbl_falls=True):
    """Read of 0: RWL15 at 50 % at 50.6 ns, RBL15 from VDD to 0 over the next ns, DOUT15 at 50 % at 51.3 ns."""
    time = np.linspace(0, 64e-9, 64001)
    columns = {"time": time, "rwl15": ramp(time, 50.5, 50.7),
               "rbl15": ramp(time, 50.6, 51.6, rising=False) if rbl_falls else np.full(time.size, VDD),
               "dout15": ramp(time, 51.2, 51.4, rising=False) if dout_low else np.full(time.size, VDD),
               "q15": ramp(time, 60.1, 60.2, rising=False) if flop_low else np.full(time.size, VDD),
               "trip_rbl": ramp(time, 0, 64)}
    columns["trip_so"] = np.where(columns["trip_rbl"] < trip, VDD, 0.0)
    return columns


def test_column_known_answer():
    bitline, sense, trip = model_bench.column_times(column_waves(trip=1.0), VDD)
    assert trip == pytest.approx(1.0, abs=2e-3)
    assert bitline == pytest.approx(0.8 / VDD, abs=5e-3)
    assert sense == pytest.approx(0.7 - 0.8 / VDD, abs=5e-3)


def test_column_trip_splits_the_same_sum():
    low = model_bench.column_times(column_waves(trip=0.6), VDD)
    high = model_bench.column_times(column_waves(trip=1.2), VDD)
    assert low[0] > high[0] and low[1] < high[1]
    assert low[0] + low[1] == pytest.approx(high[0] + high[1], abs=2e-3)


def test_column_read_of_one_fails():
    with pytest.raises(model_bench.ModelBenchError, match="DOUT15"):
        model_bench.column_times(column_waves(dout_low=False), VDD)


def test_column_flip_flop_of_one_fails():
    with pytest.raises(model_bench.ModelBenchError, match="flip-flop"):
        model_bench.column_times(column_waves(flop_low=False), VDD)


def test_column_bitline_that_never_falls_fails():
    with pytest.raises(edges.EdgeError):
        model_bench.column_times(column_waves(rbl_falls=False), VDD)


def test_column_missing_trip_stage_fails():
    columns = column_waves()
    del columns["trip_so"]
    with pytest.raises(waves.WaveError):
        model_bench.column_times(columns, VDD)


def macro_waves(word=march.MODEL_WORD, read_ns=1.0):
    """Macro reference: DOUT shows `word` from read_ns after the read's rising edge, the flip-flops after the capture."""
    rising, capture = march.rising_ns(2), march.capture_ns(2)
    time = np.linspace(0, march.stop_ns(march.model()) * 1e-9, 9001)
    columns = {"time": time, "clk": ramp(time, rising - 0.05, rising + 0.05)}
    for bit in range(march.COLUMNS):
        one = word >> bit & 1
        columns[f"dout{bit}"] = np.full(time.size, VDD) if one else ramp(time, rising + read_ns - 0.05, rising + read_ns + 0.05, False)
        columns[f"q{bit}"] = np.full(time.size, VDD) if one else ramp(time, capture + 0.1, capture + 0.2, False)
    return columns


def test_macro_known_answer():
    assert model_bench.macro_read(macro_waves(read_ns=1.0), VDD) == pytest.approx(1.0, abs=2e-3)
    assert model_bench.macro_read(macro_waves(read_ns=2.0), VDD) == pytest.approx(2.0, abs=2e-3)


def test_macro_wrong_word_fails():
    with pytest.raises(model_bench.ModelBenchError, match="not 0000000100000000"):
        model_bench.macro_read(macro_waves(word=march.MODEL_WORD | 0x8000), VDD)


def test_macro_missing_flip_flop_fails():
    columns = macro_waves()
    del columns["q3"]
    with pytest.raises(waves.WaveError):
        model_bench.macro_read(columns, VDD)


def test_model_program_writes_the_inverse_first():
    cycles = march.model()
    assert [cycle.kind for cycle in cycles] == ["write", "write", "read"]
    assert cycles[0].word == cycles[1].word ^ march.FULL and not cycles[2].word >> 15 & 1
    assert {cycle.address for cycle in cycles} == {15}


# Error figures
def test_error_known_answer_both_ways():
    assert model_bench.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert model_bench.error_pct(0.9, 1.0) == pytest.approx(10.0)
    assert model_bench.error_pct(1.0, 1.1) == pytest.approx(100 * 0.1 / 1.1)


def test_error_against_nothing_fails():
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.error_pct(1.0, 0.0)


def test_bench_fails_outside_the_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 1
    assert "ERROR" in capsys.readouterr().out


def source_level(line, when_ns):
    """The logic level of a PWL source line at one time, from its last corner before it."""
    points = line[line.index("pwl(") + 4:line.rindex(")")].split()
    corners = [(float(time.rstrip("n")), level != "0") for time, level in zip(points[::2], points[1::2])]
    return [level for time, level in corners if time <= when_ns][-1]


def test_column_run_writes_the_reference_words():
    words = [0, 0]
    for line in (model_bench.BENCHES / model_bench.DECKS["column"]).read_text().splitlines():
        if line.startswith("vsdin"):
            bit = int(line.split()[0][len("vsdin"):])
            for index, edge in enumerate((10.0, 30.0)):
                words[index] |= source_level(line, edge) << bit
    cycles = march.model()
    print(f"column run writes {words[0]:04x} then {words[1]:04x}")
    assert words == [cycles[0].word, cycles[1].word]
