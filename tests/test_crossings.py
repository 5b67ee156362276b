"""Crossing runs and their report"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import crossings  # noqa: E402
from crossings import Limit, ReportError, Spread  # noqa: E402

SS_HOT = crossings.CROSSINGS[0]
FF_RC_HIGH = crossings.CROSSINGS[4]
BENCHES = {bench.name: bench for bench in crossings.BENCHES}


def case(name):
    return (CASES / name).read_text()


@pytest.fixture(scope="module")
def rows():
    return crossings.load_rows(["signoff/ciestor.limits.toml", crossings.CONFIG])


# Summary lines of signoff sim
def test_summary_of_a_plain_bench():
    figures = crossings.read_summary(case("crossings_access.log"), "access")
    print(f"access figures: {figures}")
    assert len(figures) == 10
    assert figures["read_ns_schematic"] == 1.468
    assert figures["write_ns_schematic"] == 0.1358
    assert figures["sense_trip_v"] == 0.9153


def test_summary_of_a_mismatch_run():
    figures = crossings.read_summary(case("crossings_snm.log"), "snm")
    assert figures == {"hold_mv": Spread(589.9, 683.2)}


@pytest.mark.parametrize("name, bench", [
    ("crossings_access.log", "standby"),
    ("crossings_garbled.log", "access"),
    ("crossings_snm_reversed.log", "snm"),
    ("crossings_two_summaries.log", "access"),
])
def test_bad_summary_fails(name, bench):
    with pytest.raises(ReportError):
        crossings.read_summary(case(name), bench)


def test_summary_with_a_nameless_figure_fails():
    with pytest.raises(ReportError):
        crossings.read_summary("decoder ss temp=70.0: clk_wl_ns=0.77, =0.1\n", "decoder")


# signoff's table of rows
def test_table_of_rows(rows):
    table = crossings.read_table(case("crossings_access_extracted_table.md"))
    margin = rows["access.rbl1_margin_v"][0].row
    read = rows["access.read_ns"][0].row
    assert table[margin]["Status"] == "met on the schematic"
    assert table[margin]["Worst"] == "0.6859"
    assert table[read]["Worst"] == "1.512"


def test_table_where_of_the_worst_sample(rows):
    table = crossings.read_table(case("crossings_snm_table.md"))
    assert table[rows["snm.hold_mv"][0].row]["Where"] == "ss temp=70.0 sample 2"


@pytest.mark.parametrize("text", [case("crossings_table_garbled.md"), "no table here\n", ""])
def test_bad_table_fails(text):
    with pytest.raises(ReportError):
        crossings.read_table(text)


# Rows and limits
def test_rows_of_both_configurations(rows):
    snm = rows["snm.hold_mv"]
    assert [(limit.kind, limit.value, limit.judge) for limit in snm] == [("min", 150.0, "signoff")]
    assert snm[0].source == "the specification's row hold_snm"
    assert rows["access.rbl1_margin_v"][0].source == "the project's own row read1_margin"
    assert sorted(limit.value for limit in rows["access.read_ns"]) == [3.5, 6.0]


def test_schematic_figure_stands_in_for_its_row(rows):
    limits = crossings.limits_for("access", "read_ns_schematic", rows)
    assert sorted((limit.value, limit.stretch, limit.judge) for limit in limits) == [(3.5, True, "script"), (6.0, False, "script")]
    assert crossings.limits_for("standby", "array_ua_schematic", rows)[0].value == 2.0


def test_figures_without_rows(rows):
    assert crossings.limits_for("access", "rbl1_margin_v", rows)[0].judge == "signoff"
    assert crossings.limits_for("column", "errors", rows) == [crossings.DESIGN_LIMITS["column.errors"]]
    assert crossings.limits_for("decoder", "clk_wl_ns", rows) == []


# Worst of a mismatch run, for either kind of limit
@pytest.mark.parametrize("value, kind, expected", [
    (Spread(589.9, 683.2), "min", 589.9),
    (Spread(589.9, 683.2), "max", 683.2),
    (Spread(-2.0, -1.0), "min", -2.0),
    (Spread(-2.0, -1.0), "max", -1.0),
    (0.3652, "min", 0.3652),
    (0.3652, "max", 0.3652),
])
def test_worst(value, kind, expected):
    assert crossings.worst(value, kind) == expected


def test_worst_of_unknown_kind_fails():
    with pytest.raises(ReportError):
        crossings.worst(Spread(1.0, 2.0), "mean")


# Limits that rest on the supply or on another figure
def test_bound_scaled_by_supply():
    limit = crossings.DESIGN_LIMITS["column.dout1_min_v"]
    assert crossings.bound(limit, {}, 1.62) == pytest.approx(1.377, abs=1e-6)


def test_bound_above_the_sense_trip():
    limit = crossings.DESIGN_LIMITS["column.rbl1_min_v"]
    assert crossings.bound(limit, {"access.sense_trip_v": 0.9153}, 1.62) == pytest.approx(1.0653, abs=1e-6)
    assert crossings.bound(limit, {}, 1.62) is None


# Pass and miss on both sides of each kind of limit
@pytest.mark.parametrize("kind, value, level, verdict", [
    ("min", 1.07, 1.0653, "pass"),
    ("min", 1.06, 1.0653, "miss"),
    ("max", 0.39, 0.4, "pass"),
    ("max", 0.41, 0.4, "miss"),
    ("max", 0.0, 0.0, "pass"),
    ("max", 1.0, 0.0, "miss"),
])
def test_judge_by_script(kind, value, level, verdict):
    assert crossings.judge(value, Limit(kind, level, "test"), level, {})[0] == verdict


def test_judge_without_figure_or_level():
    limit = Limit("min", 0.15, "test", plus="access.sense_trip_v")
    assert crossings.judge(None, limit, 1.0, {})[0] == "miss"
    assert crossings.judge(1.6, limit, None, {})[0] == "miss"


@pytest.mark.parametrize("status, verdict", [
    ("met on the schematic", "pass"),
    ("missed on the schematic", "miss"),
    ("not measured", "miss"),
])
def test_judge_takes_signoff_status(status, verdict):
    limit = Limit("min", 150, "row", "signoff", row="hold SNM")
    found, words = crossings.judge(100.0, limit, 150, {"hold SNM": {"Status": status}})
    assert found == verdict and status in words
    assert crossings.judge(900.0, limit, 150, {})[0] == "miss"


def test_row_not_measured_at_a_crossing_is_judged_here():
    limit = Limit("max", 2.0, "row", "signoff", row="standby")
    table = {"standby": {"Status": "not measured"}}
    assert crossings.judge(0.0015, limit, 2.0, table)[0] == "pass"
    assert crossings.judge(2.5, limit, 2.0, table)[0] == "miss"
    assert crossings.judge(None, limit, 2.0, table)[0] == "miss"


# Commands and the run limits
def test_commands():
    assert crossings.command(SS_HOT, BENCHES["access"]) == [
        "signoff", "sim", "signoff/ciestor.toml", "access", "--corner", "ss", "--at", "temp=70",
        "-j", "1", "--out", "build/crossings/ss_1v62_70c/access"]
    assert crossings.command(FF_RC_HIGH, BENCHES["snm"]) == [
        "signoff", "sim", "scripts/crossings.toml", "snm", "--corner", "ff_rc_high", "--samples", "30",
        "-j", "1", "--out", "build/crossings/ff_rc_high/snm"]


def test_schedule_keeps_the_run_limits():
    jobs = [crossings.Result(crossing, bench, []) for bench in crossings.BENCHES for crossing in crossings.CROSSINGS]
    running, started = [], []
    crossings.schedule(jobs, running, started.append)
    assert [result.bench.name for result in started] == ["access", "access", "standby"]

    # finish the standby run, then an access run
    running.remove(started[2])
    crossings.schedule(jobs, running, started.append)
    assert started[3].bench.name == "standby"
    running.remove(started[0])
    crossings.schedule(jobs, running, started.append)
    assert started[4].bench.name == "access"
    assert len(running) == 3 and sum(result.bench.macro for result in running) == 2


# Exit codes and the rows behind them
def test_exit_text_names_unmet_rows(rows):
    result = crossings.Result(SS_HOT, BENCHES["access"], [], code=1)
    result.table = crossings.read_table(case("crossings_access_table.md"))
    text = crossings.exit_text(result, rows)
    assert text.startswith("1: read_access not measured") and "write_time not measured" in text
    assert "read1_margin" not in text
    result.code = 0
    assert crossings.exit_text(result, rows) == "0"


# Whole report from the files of a run
def write_run(folder, bench, log, table, code=0):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{bench}.log").write_text(log)
    (folder / f"{bench}.exit").write_text(f"{code} 6.0\n")
    (folder / bench / "spec").mkdir(parents=True)
    (folder / bench / "spec" / "table.md").write_text(table)


def test_report_lists_a_miss(tmp_path, monkeypatch, rows):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    folder = tmp_path / crossings.OUT / SS_HOT.key
    write_run(folder, "column", case("crossings_column_error.log"), case("crossings_column_table.md"))
    write_run(folder, "access", case("crossings_access_extracted.log"), case("crossings_access_extracted_table.md"), code=0)
    results = [crossings.Result(SS_HOT, BENCHES[name], crossings.command(SS_HOT, BENCHES[name])) for name in ("access", "column", "snm")]
    for result in results:
        crossings.collect(result)
    assert results[2].problem == "no record of the run"

    text = crossings.report(results, rows)
    print(text)
    first = text.splitlines()[0]
    assert "Generated" in first and "make crossings" in first
    misses = text.split("## Misses")[1].split("\n## ")[0]
    assert "column.errors = 1" in misses
    assert "snm gave no record of the run" in misses
    assert "access." not in misses
    assert "| column | rbl1_min_v | 1.604 | ≥ 1.065 |" in text
    assert "| column | dout1_min_v | 1.619 | ≥ 1.377 |" in text


def test_report_with_every_figure_met(tmp_path, monkeypatch, rows):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    folder = tmp_path / crossings.OUT / SS_HOT.key
    write_run(folder, "snm", case("crossings_snm.log"), case("crossings_snm_table.md"))
    result = crossings.Result(SS_HOT, BENCHES["snm"], crossings.command(SS_HOT, BENCHES["snm"]))
    crossings.collect(result)
    text = crossings.report([result], rows)
    assert "Every figure met its limit" in text
    assert "| snm | hold_mv | 589.9 | ≥ 150 |" in text and "sample 2" in text
