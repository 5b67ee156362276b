"""Model bench decks and measurements"""

import contextlib
import io
import tomllib
from pathlib import Path

import numpy as np
import pytest

from ciestor import blockrun, edges, icarus, leakage, march, model_bench, model_sense, modelparams, timing, waves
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
    assert sorted(composed) == ["column", "macro", "sense", "wake", "wordline"]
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


def wake_waves(start=0.0, wake_ns=4.0, peak_ma=2.5):
    """SLEEP falls at 2 ns and VDDP rises from `start` to VDD in a line, reaching 95 % of VDD wake_ns after SLEEP's 50 %.

    The current from VDD is a triangle that peaks at 3 ns.
    """
    time = np.linspace(0, 30e-9, 3001)
    sleep = ramp(time, 1.95, 2.05, rising=False)
    span = (wake_ns - 0.1) / (0.95 - start / VDD)
    vddp = np.clip(start + (VDD - start) * np.clip((time - 2.1e-9) / (span * (1 - start / VDD) * 1e-9), 0, 1), 0, VDD)
    current = peak_ma * 1e-3 * np.clip(1 - np.abs(time - 3e-9) / 1e-9, 0, 1) + 1e-12
    return {"time": time, "sleep": sleep, "vddp": vddp, "vdd_current": current}


def test_wake_known_answer():
    wake, peak = model_bench.wake_time(wake_waves(), VDD)
    print(f"t_wake {wake:.4f} ns, peak {peak:.4f} mA")
    assert wake == pytest.approx(4.0, abs=2e-3)
    assert peak == pytest.approx(2.5, rel=1e-3)


def test_wake_follows_the_ramp():
    assert model_bench.wake_time(wake_waves(wake_ns=9.0, peak_ma=0.7), VDD) == pytest.approx((9.0, 0.7), abs=2e-3)


def test_wake_from_a_vddp_already_up_fails():
    with pytest.raises(model_bench.ModelBenchError, match="not collapsed"):
        model_bench.wake_time(wake_waves(start=0.5), VDD)


def test_wake_that_never_reaches_vdd_fails():
    columns = wake_waves()
    columns["vddp"] = np.minimum(columns["vddp"], 0.9 * VDD)
    with pytest.raises(edges.EdgeError):
        model_bench.wake_time(columns, VDD)


def test_wake_without_sleep_falling_fails():
    columns = wake_waves()
    columns["sleep"] = np.full(columns["time"].size, VDD)
    with pytest.raises(edges.EdgeError):
        model_bench.wake_time(columns, VDD)


def test_wake_missing_current_fails():
    columns = wake_waves()
    del columns["vdd_current"]
    with pytest.raises(waves.WaveError):
        model_bench.wake_time(columns, VDD)


def test_wake_run_saves_what_the_measure_reads():
    text = (model_bench.BENCHES / model_bench.DECKS["wake"]).read_text()
    assert "wrdata model_wake.txt v(sleep) v(vddp) vdd_current" in text
    assert ".ic v(vddp)=0" in text and "set num_threads=1" in text


def column_waves(dout_low=True, rbl_falls=True):
    """Read of 0: RWL15 at 50 % at 10.6 ns, RBL15 from VDD to 0 over the next ns, DOUT15 at 50 % at 11.3 ns."""
    time = np.linspace(0, 14e-9, 14001)
    return {"time": time, "rwl15": ramp(time, 10.5, 10.7),
            "rbl15": ramp(time, 10.6, 11.6, rising=False) if rbl_falls else np.full(time.size, VDD),
            "dout15": ramp(time, 11.2, 11.4, rising=False) if dout_low else np.full(time.size, VDD)}


def test_column_known_answer():
    bitline, sense = model_bench.column_times(column_waves(), 1.0, VDD)
    assert bitline == pytest.approx(0.8 / VDD, abs=5e-3)
    assert sense == pytest.approx(0.7 - 0.8 / VDD, abs=5e-3)


def test_column_trip_splits_the_same_sum():
    low = model_bench.column_times(column_waves(), 0.6, VDD)
    high = model_bench.column_times(column_waves(), 1.2, VDD)
    assert low[0] > high[0] and low[1] < high[1]
    assert low[0] + low[1] == pytest.approx(high[0] + high[1], abs=2e-3)


def test_column_read_of_one_fails():
    with pytest.raises(model_bench.ModelBenchError, match="DOUT15"):
        model_bench.column_times(column_waves(dout_low=False), 1.0, VDD)


def test_column_read_that_ends_too_soon_fails():
    columns = {name: values[:13000] for name, values in column_waves().items()}
    with pytest.raises(edges.EdgeError, match="outside"):
        model_bench.column_times(columns, 1.0, VDD)


def test_column_bitline_that_never_falls_fails():
    with pytest.raises(edges.EdgeError):
        model_bench.column_times(column_waves(rbl_falls=False), 1.0, VDD)


def test_column_trip_outside_the_supply_fails():
    with pytest.raises(model_bench.ModelBenchError, match="outside"):
        model_bench.column_times(column_waves(), VDD + 0.1, VDD)


def test_column_missing_bitline_fails():
    columns = column_waves()
    del columns["rbl15"]
    with pytest.raises(waves.WaveError):
        model_bench.column_times(columns, 1.0, VDD)


def macro_waves(word=march.MODEL_WORD, read_ns=1.0):
    """Macro reference: DOUT shows `word` from read_ns after the read's rising edge, the flip-flops after the capture."""
    rising, capture = march.rising_ns(1), march.capture_ns(1)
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


def test_model_program_is_one_write_and_its_read():
    cycles = march.model()
    assert [cycle.kind for cycle in cycles] == ["write", "read"]
    assert cycles[0].word == cycles[1].word == march.MODEL_WORD
    assert not march.MODEL_WORD >> 15 & 1 and march.MODEL_WORD >> 8 & 1
    assert {cycle.address for cycle in cycles} == {15}


def test_model_stimulus_stops_after_the_read():
    text = (model_bench.BENCHES / "model_stimulus.sp").read_text()
    assert text == march.stimulus("model")
    assert f".tran 100p {march.stop_ns(march.model()):g}n 0 1n" in text and march.stop_ns(march.model()) == 70.0


# Error figures
def test_error_known_answer_both_ways():
    assert model_bench.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert model_bench.error_pct(0.9, 1.0) == pytest.approx(10.0)
    assert model_bench.error_pct(1.0, 1.1) == pytest.approx(100 * 0.1 / 1.1)


def test_error_against_nothing_fails():
    with pytest.raises(model_bench.ModelBenchError, match="ns"):
        model_bench.error_pct(1.0, 0.0)
    with pytest.raises(model_bench.ModelBenchError, match="nA"):
        model_bench.error_pct(30.0, -1.0, "nA")


def test_bench_fails_outside_the_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 1
    assert "ERROR" in capsys.readouterr().out


def test_column_run_holds_the_reference_word_on_din():
    word = 0
    for line in (model_bench.BENCHES / model_bench.DECKS["column"]).read_text().splitlines():
        if line.startswith("vsdin"):
            name, _, _, level = line.split()
            word |= (level == "{vdd}") << int(name[len("vsdin"):])
    print(f"column run holds {word:04x} on DIN")
    assert word == march.MODEL_WORD


def test_row_preset_names_the_flat_nodes_of_the_extracted_array():
    presets = [line for line in model_bench.row_preset("extracted") if line.startswith(".ic")]
    assert len(presets) == 16
    assert ".ic v(xarray.xr15c15_qb)={vdd} v(xarray.xr15c15_q)=0" in presets
    ones = [line for line in presets if "_q)={vdd}" in line]
    assert ones == [".ic v(xarray.xr15c8_q)={vdd} v(xarray.xr15c8_qb)=0"]


def test_row_preset_names_the_bitcells_of_the_schematic_array():
    presets = [line for line in model_bench.row_preset("schematic", 0x8001, 3) if line.startswith(".ic")]
    assert presets[0] == ".ic v(xarray.xr3c0.q)={vdd} v(xarray.xr3c0.qb)=0"
    assert presets[15] == ".ic v(xarray.xr3c15.q)={vdd} v(xarray.xr3c15.qb)=0"
    assert presets[1] == ".ic v(xarray.xr3c1.qb)={vdd} v(xarray.xr3c1.q)=0"


def test_row_preset_of_an_unknown_array_fails():
    with pytest.raises(KeyError):
        model_bench.row_preset("drawn")


# Sense run
def sense_waves(dout_low=True, flop_low=True, dout_ns=5.95):
    """Read of 0: RWL15 at 50 % at 5.3 ns, RBL15 from VDD to 0 over the next ns, DOUT15 at 50 % at dout_ns."""
    time = np.linspace(0, 18e-9, 18001)
    return {"time": time, "rwl15": ramp(time, 5.2, 5.4), "rbl15": ramp(time, 5.3, 6.3, rising=False),
            "dout15": ramp(time, dout_ns - 0.05, dout_ns + 0.05, rising=False) if dout_low else np.full(time.size, VDD),
            "q15": ramp(time, 15.1, 15.2, rising=False) if flop_low else np.full(time.size, VDD)}


def trip_sweep(trip=1.0, falls=True):
    """DC sweep of the spare stage: SO high below the trip and low above it."""
    level = np.linspace(0, 2, 2001)
    return {"v-sweep": level, "trip_rbl": level,
            "trip_so": np.where(level < trip, VDD, 0.0) if falls else np.full(level.size, VDD)}


def test_static_trip_known_answer():
    assert model_sense.static_trip(trip_sweep(1.0), VDD) == pytest.approx(1.0, abs=2e-3)
    assert model_sense.static_trip(trip_sweep(0.75), VDD) == pytest.approx(0.75, abs=2e-3)


def test_static_trip_that_never_falls_fails():
    with pytest.raises(edges.EdgeError):
        model_sense.static_trip(trip_sweep(falls=False), VDD)


def test_static_trip_above_the_supply_fails():
    with pytest.raises(model_sense.SenseError, match="outside"):
        model_sense.static_trip(trip_sweep(1.9), VDD)


def test_static_trip_missing_output_fails():
    sweep = trip_sweep()
    del sweep["trip_so"]
    with pytest.raises(waves.WaveError):
        model_sense.static_trip(sweep, VDD)


def test_sense_known_answer():
    sense = model_sense.sense_times(sense_waves(), 1.0, VDD)
    print(f"t_sense {sense:.4f} ns at a trip of 1.0 V")
    assert sense == pytest.approx(0.65 - 0.8 / VDD, abs=3e-3)


def test_sense_later_dout_and_lower_trip_both_lengthen_it():
    base = model_sense.sense_times(sense_waves(), 1.0, VDD)
    later = model_sense.sense_times(sense_waves(dout_ns=6.05), 1.0, VDD)
    higher = model_sense.sense_times(sense_waves(), 1.2, VDD)
    assert later - base == pytest.approx(0.1, abs=3e-3)
    assert higher - base == pytest.approx(0.2 / VDD, abs=3e-3)


def test_sense_read_of_one_fails():
    with pytest.raises(model_sense.SenseError, match="DOUT15"):
        model_sense.sense_times(sense_waves(dout_low=False), 1.0, VDD)


def test_sense_flip_flop_of_one_fails():
    with pytest.raises(model_sense.SenseError, match="flip-flop"):
        model_sense.sense_times(sense_waves(flop_low=False), 1.0, VDD)


def test_sense_missing_bitline_fails():
    columns = sense_waves()
    del columns["rbl15"]
    with pytest.raises(waves.WaveError):
        model_sense.sense_times(columns, 1.0, VDD)


def test_wire_loads_known_answer():
    loads = model_sense.wire_loads(CASES / "cells_wires.spice")
    print(f"RBL15 {loads['rbl_wire'] * 1e15:.3f} fF, RWL15 {loads['rwl_wire'] * 1e15:.3f} fF")
    assert loads["rbl_wire"] == pytest.approx(10.75e-15, rel=1e-9)
    assert loads["rwl_wire"] == pytest.approx(17.5e-15, rel=1e-9)


def test_wire_loads_count_each_net_apart():
    loads = model_sense.wire_loads(CASES / "cells_wires.spice", {"first": "RBL14", "second": "RBL15"})
    assert loads["first"] == pytest.approx(9e-15) and loads["second"] == pytest.approx(10.75e-15)


def test_schematic_array_has_no_wire_load():
    assert model_sense.wire_loads(CASES / "cells_schematic.spice") == {"rbl_wire": 0.0, "rwl_wire": 0.0}


def test_garbled_capacitor_fails():
    with pytest.raises(model_sense.SenseError, match="1.0e-1x"):
        model_sense.wire_loads(CASES / "cells_wires_garbled.spice")


def test_netlist_without_the_array_fails():
    with pytest.raises(model_sense.SenseError):
        model_sense.wire_loads(CASES / "cells_no_array.spice")
    with pytest.raises(model_sense.SenseError):
        model_sense.wire_loads(CASES / "no_such_cells.spice")


# Whole benches on stand-in runs
BLOCKS = {"i_cell_na": 0.01, "i_column_na": 0.3, "i_row_idle_na": 1.0, "i_row_na": 1.1, "i_predecoder_na": 1.5,
          "i_clock_gen_na": 5.0, "i_clock_na": 8.0, "i_column_sleep_na": 0.05, "i_row_sleep_na": 0.001,
          "i_predecoder_sleep_na": 0.002, "i_clock_gen_sleep_na": 0.004, "i_clock_sleep_na": 0.008, "i_header_na": 0.04,
          "i_sleep_na": 3.4}


def model_read(params, folder):
    """The model's read access, standby, sleep and wake from a parameter file, as the read bench gives them."""
    values = modelparams.read(params)
    return {"read_ns": values["t_wordline_ns"] + values["t_bitline_ns"] + values["t_sense_ns"],
            "standby_na": 256 * values["i_cell_na"] + 16 * values["i_column_na"] + 16 * values["i_row_na"]
            + values["i_clock_na"],
            "sleep_na": 256 * values["i_cell_na"] + 16 * values["i_column_sleep_na"] + 16 * values["i_row_sleep_na"]
            + values["i_clock_sleep_na"] + values["i_header_na"],
            "wake_ns": values["t_wake_ns"]}


@pytest.fixture
def stand_ins(monkeypatch, tmp_path):
    """Every simulation of the model bench replaced by fixed figures; returns a function that runs it."""
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setattr(model_bench, "block_run", lambda name, header, cells, folder, extra=(): {"name": name})
    monkeypatch.setattr(model_bench, "wordline_time", lambda columns, vdd: 0.45)
    monkeypatch.setattr(model_bench, "column_times", lambda columns, trip, vdd: (0.36, 0.22))
    monkeypatch.setattr(model_bench, "macro_read", lambda columns, vdd: 1.0)
    monkeypatch.setattr(model_bench, "wake_time", lambda columns, vdd: (5.0, 2.2))
    monkeypatch.setattr(model_sense, "run", lambda header, cells, folder, vdd: (0.2, 1.0))
    monkeypatch.setattr(timing, "model_parameters", lambda header, cells, folder, start: {
        "t_su_ns": 0.0, "t_h_ns": 0.0, "t_oh_ns": 1.0,
        **{timing.boundary_name(bench, name): value for bench in start for name, value in start[bench].items()}})
    monkeypatch.setattr(leakage, "run_blocks", lambda header, cells, folder: dict(BLOCKS))
    monkeypatch.setattr(leakage, "run_macro", lambda header, cells, folder: {
        "array_na": 1.05 * 256 * BLOCKS["i_cell_na"], "periphery_na": 50.0, "macro_na": 52.688})
    monkeypatch.setattr(icarus, "run_read", model_read)

    def run(cells, corner):
        folder = tmp_path / corner
        folder.mkdir(exist_ok=True)
        for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": CASES / cells, "SIGNOFF_DIR": folder,
                            "SIGNOFF_CORNER": corner, "SIGNOFF_PROCESS": corner, "SIGNOFF_VDD": "1.98",
                            "SIGNOFF_TEMP": "70"}.items():
            monkeypatch.setenv(name, str(value))
        return run_bench(model_bench.main)

    return run


def run_bench(main):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        status = main()
    text = output.getvalue()
    print(text)
    assert status == 0, text
    return blockrun.figures(text)


def test_extracted_run_prints_every_figure_at_ff(stand_ins):
    found = stand_ins("cells_extracted.spice", "ff")
    assert found["read_error_pct"] == pytest.approx(1.0)
    assert found["cell_standby_error_pct"] == pytest.approx(100 * 0.05 / 1.05, abs=1e-4)
    assert found["standby_error_pct"] == pytest.approx(100 * abs(found["model_standby_na"] - 52.688) / 52.688, abs=1e-3)
    assert found["t_sense_ns"] == pytest.approx(0.2) and found["t_sense_column_ns"] == pytest.approx(0.22)
    assert {"datasheet_error_pct", "datasheet_standby_error_pct", "i_cell_na", "macro_na"} <= set(found)


def test_idle_macro_runs_only_at_its_corner(stand_ins):
    found = stand_ins("cells_extracted.spice", "tt")
    assert "read_error_pct" in found and "datasheet_standby_error_pct" in found
    assert not {"standby_error_pct", "cell_standby_error_pct", "macro_na"} & set(found)


def test_run_prints_and_writes_the_sleep_parameters(stand_ins, tmp_path):
    found = stand_ins("cells_extracted.spice", "tt")
    written = modelparams.read(tmp_path / "tt" / "params.svh")
    print(f"written: t_wake {written['t_wake_ns']} ns, header {written['i_header_na']} nA")
    assert found["t_wake_ns"] == pytest.approx(5.0) and found["wake_peak_ma"] == pytest.approx(2.2)
    assert written["t_wake_ns"] == pytest.approx(5.0)
    assert {name: written[name] for name in leakage.PARAMETERS} == pytest.approx(
        {name: BLOCKS[name] for name in leakage.PARAMETERS})
    assert found["model_sleep_na"] == pytest.approx(256 * 0.01 + 16 * 0.05 + 16 * 0.001 + 0.008 + 0.04)
    assert found["model_wake_ns"] == pytest.approx(5.0)
    assert {"i_sleep_na", "i_header_na", "datasheet_sleep_error_pct", "datasheet_wake_error_pct"} <= set(found)


def test_schematic_run_withholds_the_extracted_figures(stand_ins):
    found = stand_ins("cells_schematic.spice", "ff")
    assert found["read_error_pct_schematic"] == pytest.approx(1.0)
    assert "macro_read_ns_schematic" in found
    assert not {"read_error_pct", "macro_read_ns", "standby_error_pct", "cell_standby_error_pct"} & set(found)
    assert "datasheet_error_pct" in found


def test_datasheet_figures_against_the_committed_parameters(stand_ins):
    found = stand_ins("cells_extracted.spice", "ff")
    committed = model_read(model_bench.COMMITTED / "ff.svh", None)
    assert found["datasheet_read_ns"] == pytest.approx(committed["read_ns"], abs=1e-4)
    assert found["datasheet_error_pct"] == pytest.approx(100 * abs(1.01 - committed["read_ns"]) / committed["read_ns"], abs=1e-3)


def test_sense_bench_puts_its_t_sense_into_the_committed_parameters(stand_ins, monkeypatch):
    stand_ins("cells_extracted.spice", "tt")
    monkeypatch.setattr(model_sense, "run", lambda header, cells, folder, vdd: (0.3, 0.9))
    committed = modelparams.read(model_bench.COMMITTED / "tt.svh")
    read = committed["t_wordline_ns"] + committed["t_bitline_ns"] + committed["t_sense_ns"]
    found = run_bench(model_sense.main)
    assert found["sense_error_pct"] == pytest.approx(100 * (0.3 - committed["t_sense_ns"]) / read, abs=1e-3)

    # A shorter t_sense gives the same error the other way
    monkeypatch.setattr(model_sense, "run", lambda header, cells, folder, vdd: (2 * committed["t_sense_ns"] - 0.3, 0.9))
    assert run_bench(model_sense.main)["sense_error_pct"] == pytest.approx(found["sense_error_pct"], abs=1e-3)


def test_sense_bench_withholds_its_figure_on_the_schematic(stand_ins, monkeypatch):
    stand_ins("cells_extracted.spice", "tt")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "cells_schematic.spice"))
    found = run_bench(model_sense.main)
    assert "sense_error_pct_schematic" in found and "sense_error_pct" not in found


def test_sense_bench_fails_without_committed_parameters(stand_ins, monkeypatch, capsys):
    stand_ins("cells_extracted.spice", "tt")
    monkeypatch.setenv("SIGNOFF_CORNER", "nowhere")
    assert model_sense.main() == 1
    assert "ERROR" in capsys.readouterr().out


def test_idle_rows_run_where_the_bench_runs_the_idle_macro():
    with open(ROOT / "signoff" / "ciestor.toml", "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    idle = {row["name"]: row.get("corners") for row in rows if row["figure"].startswith("model.")
            and row["figure"].split(".")[1] in ("standby_error_pct", "cell_standby_error_pct", "macro_na", "array_na")}
    print(f"rows on the model bench's idle macro: {idle}")
    assert set(idle) == {"standby_model", "cell_standby", "idle_macro", "idle_macro_goal"}
    assert all(corners == list(model_bench.IDLE_CORNERS) for corners in idle.values())


def imported(module):
    """The ciestor modules that a module's source imports, anywhere in it."""
    import ast
    tree = ast.parse((blockrun.ROOT / "ciestor" / f"{module}.py").read_text())
    found = set()
    for node in ast.walk(tree):
        if not isinstance(node, ast.ImportFrom):
            continue
        module = node.module if node.level == 1 else (node.module or "").removeprefix("ciestor").lstrip(".")
        if node.level == 1 or (node.module or "").startswith("ciestor"):
            found |= {module} if module else {alias.name for alias in node.names}
    return found


def test_model_benches_import_one_way():
    print("checking that the model bench imports the sense bench and the shared module, and not the other way")
    assert "model_sense" in imported("model_bench") and "model_common" in imported("model_bench")
    assert "model_common" in imported("model_sense") and "model_bench" not in imported("model_sense")
    assert not {"model_bench", "model_sense", "timing"} & imported("model_common")
    assert not {"model_bench", "model_sense"} & imported("timing")
