"""Behavioural model and its Icarus testbenches"""

import os
import re
from pathlib import Path

import pytest

from ciestor import icarus, modelparams

CASES = Path(__file__).resolve().parent / "cases"
PARAMS = CASES / "model_params.svh"
BENCH = icarus.ROOT / "model" / "ciestor_tb.sv"
SUMMARY = re.compile(r"^summary: cycles = (\d+), random = (\d+), march = (\d+), reads = (\d+), cases = (\d+), "
                     r"errors = (\d+)$", re.MULTILINE)
HOLD_CHECK = "if (high || in_window($realtime - fall_time, T_H_NS))"

WINDOW_CASES = ("address_read", "address_write", "we_write", "we_read", "re", "din_write", "din_read")
UNKNOWN_CASES = ("we_with_re", "unknown_address_read", "unknown_address_write", "unknown_we", "unknown_re",
                 "unknown_din", "unknown_clk_read", "unknown_clk_write", "high_address_read", "high_din_write")
SLEEP_CASES = ("sleep_data_kept", "sleep_dout_low", "sleep_entry_inside_output_hold", "sleep_unknown", "sleep_read",
               "sleep_write", "wake_read_inside", "wake_write_inside", "wake_read_outside", "wake_write_outside",
               "sleep_rise_high_read", "sleep_rise_high_write", "sleep_fall_high_read", "sleep_fall_high_idle")
EXPECTED_CASES = UNKNOWN_CASES + tuple(f"{edge}_{name}_{side}" for edge in ("setup", "hold")
                                       for name in WINDOW_CASES for side in ("inside", "outside")) + SLEEP_CASES


def summary(text):
    match = SUMMARY.search(text)
    assert match, "the model testbench printed no summary"
    names = ("cycles", "random", "march", "reads", "cases", "errors")
    return dict(zip(names, (int(value) for value in match.groups())))


def case_results(text):
    return dict(re.findall(r"^case (\S+): (\S+)$", text, re.MULTILINE))


def run_bench(folder, model=icarus.MODEL, arguments=(), defines=()):
    image = icarus.compile_bench([BENCH, model], PARAMS, folder, "ciestor_tb", defines)
    return icarus.simulate(image, folder, "ciestor_tb", arguments)


def without(path, name, folder):
    """A copy of a parameter file with one parameter left out."""
    lines = [line for line in Path(path).read_text().splitlines() if f" {name} " not in line]
    out = Path(folder) / f"without_{name.lower()}.svh"
    out.write_text("\n".join(lines) + "\n")
    return out


@pytest.fixture(scope="module")
def model_image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_bench")
    return icarus.compile_bench([BENCH, icarus.MODEL], PARAMS, folder, "ciestor_tb"), folder


def test_test_parameters_are_complete():
    assert set(modelparams.read(PARAMS)) == set(modelparams.NAMES)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff", "sf", "fs"])
def test_committed_parameters_are_complete(corner):
    assert set(modelparams.read(icarus.ROOT / "model" / "params" / f"{corner}.svh")) == set(modelparams.NAMES)


def test_model_and_benches_compile_without_warnings(tmp_path):
    for bench in (BENCH, icarus.READ_BENCH):
        for defines in ((), ("USE_POWER_PINS",)):
            folder = tmp_path / f"{bench.stem}{'_power' if defines else ''}"
            icarus.compile_bench([bench, icarus.MODEL], PARAMS, folder, bench.stem, defines)
            log = (folder / f"{bench.stem}.compile.log").read_text()
            assert "warning" not in log.lower(), log


@pytest.mark.parametrize("seed", [1, 40961])
def test_random_bench_passes_every_case(model_image, seed):
    image, folder = model_image
    text = icarus.simulate(image, folder, f"ciestor_tb_seed{seed}", [f"+seed={seed}"])
    figures = summary(text)
    print(f"seed {seed}: {figures}")
    assert figures["errors"] == 0
    assert figures["random"] >= 10000 and figures["cycles"] >= 10000
    assert figures["march"] == 7 * 10 * 16
    results = case_results(text)
    assert {name: results.get(name) for name in EXPECTED_CASES} == {name: "ok" for name in EXPECTED_CASES}
    assert figures["cases"] == len(EXPECTED_CASES)


def test_seeds_give_different_runs(model_image):
    image, folder = model_image
    texts = [icarus.simulate(image, folder, f"short_seed{seed}", [f"+seed={seed}", "+cycles=500"])
             for seed in (3, 4)]
    assert summary(texts[0])["reads"] != summary(texts[1])["reads"]


def test_power_pins_make_dout_unknown(tmp_path):
    text = run_bench(tmp_path, arguments=["+seed=5", "+cycles=200"], defines=["USE_POWER_PINS"])
    assert case_results(text).get("power") == "ok"
    assert summary(text)["errors"] == 0


def test_read_known_answer(tmp_path):
    values = modelparams.read(PARAMS)
    figures = icarus.run_read(PARAMS, tmp_path)
    access = values["t_wordline_ns"] + values["t_bitline_ns"] + values["t_sense_ns"]
    standby = 256 * values["i_cell_na"] + 16 * values["i_column_na"] + 16 * values["i_row_na"] + values["i_clock_na"]
    sleep = (256 * values["i_cell_na"] + 16 * values["i_column_sleep_na"] + 16 * values["i_row_sleep_na"]
             + values["i_clock_sleep_na"] + values["i_header_na"])
    print(f"sleep current {sleep:.5g} nA, wake {values['t_wake_ns']} ns")
    assert figures["read_ns"] == pytest.approx(access, abs=0.001)
    assert figures["standby_na"] == pytest.approx(standby, rel=1e-5)
    assert figures["sleep_na"] == pytest.approx(sleep, rel=1e-5)
    assert figures["wake_ns"] == pytest.approx(values["t_wake_ns"], abs=0.001)
    assert (tmp_path / "ciestor_read.vvp").is_file()


@pytest.mark.parametrize("name", ["T_SU_NS", "I_CLOCK_NA", "T_WAKE_NS", "I_HEADER_NA"])
def test_read_fails_on_a_missing_parameter(tmp_path, name):
    with pytest.raises(icarus.IcarusError, match="iverilog failed"):
        icarus.run_read(without(PARAMS, name, tmp_path), tmp_path / "run")


@pytest.mark.parametrize("committed, name", [("T_SENSE_NS = 0.287", "T_SENSE_NS"), ("T_WAKE_NS = 6.93", "T_WAKE_NS")])
def test_read_fails_on_a_zero_timing_parameter(tmp_path, committed, name):
    text = PARAMS.read_text().replace(committed, f"{name} = 0")
    assert f"{name} = 0;" in text
    params = tmp_path / "zero.svh"
    params.write_text(text)
    with pytest.raises(icarus.IcarusError, match="vvp failed"):
        icarus.run_read(params, tmp_path / "run")


def test_read_fails_on_a_missing_file(tmp_path):
    with pytest.raises(icarus.IcarusError, match="no parameter file"):
        icarus.run_read(tmp_path / "absent.svh", tmp_path / "run")


def test_read_fails_on_an_error_line(tmp_path, monkeypatch):
    monkeypatch.setattr(icarus, "READ_BENCH", CASES / "read_bench_error_line.sv")
    with pytest.raises(icarus.IcarusError, match="DOUT.15. did not fall"):
        icarus.run_read(PARAMS, tmp_path)


def test_read_fails_on_a_missing_figure(tmp_path, monkeypatch):
    monkeypatch.setattr(icarus, "READ_BENCH", CASES / "read_bench_no_standby.sv")
    with pytest.raises(icarus.IcarusError, match="standby_na"):
        icarus.run_read(PARAMS, tmp_path)


def test_read_fails_without_iverilog(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(icarus.IcarusError, match="iverilog is not on PATH"):
        icarus.run_read(PARAMS, tmp_path / "run")


def test_read_fails_without_vvp(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    os.symlink(icarus.tool("iverilog"), tools / "iverilog")
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(icarus.IcarusError, match="vvp is not on PATH"):
        icarus.run_read(PARAMS, tmp_path / "run")


def test_bench_catches_a_model_without_hold_check(tmp_path):
    source = icarus.MODEL.read_text()
    assert source.count(HOLD_CHECK) == 1
    planted = tmp_path / "ciestor_no_hold.sv"
    planted.write_text(
        "// Deliberate test bug: the hold check is taken out of this copy of the model,\n"
        "// so an input change after the falling edge no longer makes DOUT unknown.\n"
        + source.replace(HOLD_CHECK, "if (high)"))
    with pytest.raises(icarus.IcarusError, match="vvp failed"):
        run_bench(tmp_path, model=planted, arguments=["+seed=1", "+cycles=200"])
    results = case_results((tmp_path / "ciestor_tb.log").read_text())
    failed = sorted(name for name, result in results.items() if result != "ok")
    print(f"failed with the hold check taken out: {failed}")
    assert failed and all(name.startswith("hold_") and name.endswith("_inside") for name in failed)


def planted_model(folder, planted, replacement, what):
    """A copy of the model with one line changed, marked as a deliberate test bug."""
    source = icarus.MODEL.read_text()
    assert source.count(planted) == 1
    model = Path(folder) / "ciestor_planted.sv"
    model.write_text(f"// Deliberate test bug: {what}\n" + source.replace(planted, replacement))
    return model


def failed_cases(folder, model, params=PARAMS):
    image = icarus.compile_bench([BENCH, model], params, folder, "ciestor_tb")
    with pytest.raises(icarus.IcarusError, match="vvp failed"):
        icarus.simulate(image, folder, "ciestor_tb", ["+seed=1", "+cycles=200"])
    results = case_results((Path(folder) / "ciestor_tb.log").read_text())
    return sorted(name for name, result in results.items() if result != "ok")


PLANTED_SLEEP_BUGS = [
    ("sleep_fault = SLEEP !== 1'b0 || waking;", "sleep_fault = SLEEP !== 1'b0;",
     "this copy of the model takes an access inside the wake time as a good one.",
     ["wake_read_inside", "wake_write_inside"], True),
    ("sleep_fault = SLEEP !== 1'b0 || waking;", "sleep_fault = waking;",
     "this copy of the model reads and writes while SLEEP is high.",
     ["sleep_read", "sleep_write"], True),
    ("wire [15:0] asleep_out = out === '1 ? '0 : 'x;", "wire [15:0] asleep_out = out;",
     "this copy of the model leaves DOUT high in sleep.",
     ["sleep_data_kept", "sleep_dout_low", "sleep_read"], False),
]


# Each bug fails exactly its cases, except DOUT left high, which fails those and possibly more
@pytest.mark.parametrize("planted, replacement, what, caught, exact", PLANTED_SLEEP_BUGS)
def test_bench_catches_a_planted_sleep_bug(tmp_path, planted, replacement, what, caught, exact):
    print(f"checking that the bench fails a model in which {what}")
    model = planted_model(tmp_path, planted, replacement, what)
    failed = failed_cases(tmp_path, model)
    print(f"failed: {failed}")
    if exact:
        assert failed == caught
    else:
        assert set(caught) <= set(failed)


@pytest.mark.parametrize("setup, hold", [(0.352, 0.418), (-0.243, -0.317)])
def test_bench_catches_a_model_that_ignores_sleep_in_the_high_phase(tmp_path, setup, hold):
    print(f"checking a model that ignores a SLEEP change in the high phase, setup {setup} ns, hold {hold} ns")
    model = planted_model(tmp_path, "        if (high) begin\n            sleep_fault = 1;",
                          "        if (0) begin\n            sleep_fault = 1;",
                          "this copy of the model ignores a SLEEP change in the high phase.")
    failed = failed_cases(tmp_path, model, signed_window(tmp_path, setup, hold))
    print(f"failed: {failed}")
    assert failed == ["sleep_fall_high_idle", "sleep_fall_high_read", "sleep_rise_high_read", "sleep_rise_high_write"]


def test_bench_catches_a_model_that_spoils_other_words_in_the_high_phase(tmp_path):
    model = planted_model(tmp_path, "            if (write_possible || sleep_changed)\n                corrupt();",
                          "            if (write_possible || sleep_changed)\n                corrupt();\n"
                          "            if (sleep_changed) for (int row = 0; row < 16; row++) memory[row] = 'x;",
                          "this copy of the model spoils every word when SLEEP changes before the inputs are sampled.")
    failed = failed_cases(tmp_path, model, signed_window(tmp_path, -0.243, -0.317))
    print(f"failed: {failed}")
    assert failed and all(name.startswith("sleep_rise_high") for name in failed)


def test_bench_catches_a_model_that_loses_data_in_sleep(tmp_path):
    model = planted_model(tmp_path, "        sleep_level = SLEEP;",
                          "        if (SLEEP === 1'b1) for (int row = 0; row < 16; row++) memory[row] = 'x;\n"
                          "        sleep_level = SLEEP;", "this copy of the model forgets every word in sleep.")
    failed = failed_cases(tmp_path, model)
    print(f"failed: {failed}")
    assert "sleep_data_kept" in failed


def test_read_runs_with_zero_setup_and_hold(tmp_path):
    text = re.sub(r"(T_(SU|H)_NS) = [0-9.]+", r"\1 = 0", PARAMS.read_text())
    assert "T_SU_NS = 0;" in text and "T_H_NS = 0;" in text
    params = tmp_path / "zero_window.svh"
    params.write_text(text)
    values = modelparams.read(params)
    figures = icarus.run_read(params, tmp_path / "run")
    assert figures["read_ns"] == pytest.approx(values["t_wordline_ns"] + values["t_bitline_ns"] + values["t_sense_ns"],
                                               abs=0.001)


def test_random_bench_passes_with_zero_setup_and_hold(tmp_path):
    text = re.sub(r"(T_(SU|H)_NS) = [0-9.]+", r"\1 = 0", PARAMS.read_text())
    params = tmp_path / "zero_window.svh"
    params.write_text(text)
    image = icarus.compile_bench([BENCH, icarus.MODEL], params, tmp_path, "ciestor_tb")
    found = summary(icarus.simulate(image, tmp_path, "ciestor_tb", ["+seed=7"]))
    assert found["errors"] == 0 and found["cycles"] >= 10000


def signed_window(folder, setup, hold):
    """A copy of the test parameters with the given setup and hold."""
    text = re.sub(r"T_SU_NS = [-0-9.]+", f"T_SU_NS = {setup}", PARAMS.read_text())
    text = re.sub(r"T_H_NS = [-0-9.]+", f"T_H_NS = {hold}", text)
    params = Path(folder) / "signed_window.svh"
    params.write_text(text)
    return params


def test_random_bench_passes_with_negative_setup_and_hold(tmp_path):
    print("running the model testbench with a setup of -0.243 ns and a hold of -0.317 ns")
    params = signed_window(tmp_path, -0.243, -0.317)
    image = icarus.compile_bench([BENCH, icarus.MODEL], params, tmp_path, "ciestor_tb")
    text = icarus.simulate(image, tmp_path, "ciestor_tb", ["+seed=11", "+cycles=2000"])
    assert summary(text)["errors"] == 0
    results = case_results(text)
    assert {name: results.get(name) for name in EXPECTED_CASES} == {name: "ok" for name in EXPECTED_CASES}


@pytest.mark.parametrize("planted, edge", [
    ("if (T_SU_NS >= 0)", "setup"),
    ("end else if (high && hold_allows($realtime)) begin", "hold"),
])
def test_bench_catches_a_model_that_ignores_a_negative_window(tmp_path, planted, edge):
    print(f"checking that a model taking a negative {edge} as 0 fails the bench")
    source = icarus.MODEL.read_text()
    assert source.count(planted) == 1
    replacement = "if (1)" if edge == "setup" else "end else if (0) begin"
    model = tmp_path / "ciestor_clamped.sv"
    model.write_text(f"// Deliberate test bug: this copy of the model takes a negative {edge} as 0.\n"
                     + source.replace(planted, replacement))
    params = signed_window(tmp_path, -0.243, -0.317)
    image = icarus.compile_bench([BENCH, model], params, tmp_path, "ciestor_tb")
    with pytest.raises(icarus.IcarusError, match="vvp failed"):
        icarus.simulate(image, tmp_path, "ciestor_tb", ["+seed=11", "+cycles=200"])
    results = case_results((tmp_path / "ciestor_tb.log").read_text())
    failed = sorted(name for name, result in results.items() if result != "ok")
    print(f"failed: {failed}")
    assert failed and all(name.startswith(f"{edge}_") and name.endswith("_outside") for name in failed)


def test_read_runs_with_negative_setup_and_hold(tmp_path):
    params = signed_window(tmp_path, -0.243, -0.317)
    values = modelparams.read(params)
    figures = icarus.run_read(params, tmp_path / "run")
    assert figures["read_ns"] == pytest.approx(values["t_wordline_ns"] + values["t_bitline_ns"] + values["t_sense_ns"],
                                               abs=0.001)


def test_parameters_take_a_signed_window_only(tmp_path):
    print("checking which setup and hold the parameter writer takes")
    values = modelparams.read(PARAMS)
    values.update(t_su_ns=-0.243, t_h_ns=-0.317)
    assert modelparams.read(modelparams.write(tmp_path / "a.svh", "tt", values, "test"))["t_su_ns"] == -0.243
    for setup, hold, message in ((-10.0, 0.1, "t_su_ns"), (0.1, 12.0, "t_h_ns"), (-6.0, -5.0, "no window")):
        with pytest.raises(modelparams.ParameterError, match=message):
            modelparams.write(tmp_path / "b.svh", "tt", {**values, "t_su_ns": setup, "t_h_ns": hold}, "test")
    values["t_oh_ns"] = -0.1
    with pytest.raises(modelparams.ParameterError, match="t_oh_ns"):
        modelparams.write(tmp_path / "c.svh", "tt", values, "test")
