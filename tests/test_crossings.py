"""Crossing runs and their record"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import crossings  # noqa: E402

SS_HOT = crossings.CROSSINGS[0]
FF_RC_HIGH = crossings.CROSSINGS[4]
BENCHES = {bench.name: bench for bench in crossings.BENCHES}


def case(name):
    return (CASES / name).read_text()


def write_run(folder, bench, log, table, code=0, seconds=12):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{bench}.log").write_text(log)
    (folder / f"{bench}.exit").write_text(f"{code} {seconds}\n")
    (folder / bench / "spec").mkdir(parents=True, exist_ok=True)
    (folder / bench / "spec" / "table.md").write_text(table)


# Commands
def test_command_moves_the_supply_or_temperature_with_at():
    words = crossings.command(SS_HOT, BENCHES["access"])
    assert words[:6] == ["signoff", "sim", "signoff/ciestor.toml", "access", "--corner", "ss"]
    assert words[6:8] == ["--at", "temp=70"]
    assert "--samples" not in words


def test_command_of_a_passive_crossing_takes_its_own_corner_and_samples():
    words = crossings.command(FF_RC_HIGH, BENCHES["snm"])
    assert words[2] == "scripts/crossings.toml" and words[5] == "ff_rc_high"
    assert "--at" not in words
    assert words[words.index("--samples") + 1] == "30"


def test_every_block_runs_at_every_crossing():
    assert len(crossings.CROSSINGS) == 6
    assert [bench.name for bench in crossings.BENCHES] == ["access", "standby", "decoder", "column", "snm", "wmargin"]


# Rows that signoff did not find met
def test_unmet_takes_signoff_lines_that_are_not_met():
    lines = crossings.unmet(case("crossings_access.log"))
    assert [line.split(",")[0] for line in lines] == ["row read_access", "row read_access_stretch", "row write_time"]


def test_unmet_is_empty_where_every_row_is_met():
    assert crossings.unmet(case("crossings_snm.log")) == []


# Record
def test_record_of_a_missing_run_is_none(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    assert crossings.record(SS_HOT, BENCHES["snm"]) is None


def test_record_with_a_garbled_exit_file_is_none(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    folder = tmp_path / crossings.OUT / SS_HOT.key
    write_run(folder, "snm", case("crossings_snm.log"), case("crossings_snm_table.md"))
    (folder / "snm.exit").write_text("exit zero\n")
    assert crossings.record(SS_HOT, BENCHES["snm"]) is None


def test_report_copies_signoff_and_lists_what_is_not_met(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    folder = tmp_path / crossings.OUT / SS_HOT.key
    write_run(folder, "snm", case("crossings_snm.log"), case("crossings_snm_table.md"))
    write_run(folder, "access", case("crossings_access.log"), case("crossings_access_table.md"), code=1)
    records = {(SS_HOT.key, name): crossings.record(SS_HOT, BENCHES[name]) for name in ("snm", "access")}
    text, misses = crossings.report(records)
    print(text)
    assert "Generated" in text.splitlines()[0] and "make crossings" in text.splitlines()[0]
    assert case("crossings_snm_table.md").strip() in text
    assert "Exit 1, 12 s." in text
    assert any("row write_time, not measured" in miss for miss in misses)
    assert f"{SS_HOT.title}: standby has no record" in misses
    assert not any("hold_snm" in miss for miss in misses)
    assert len(misses) == 3 + 4 + 5 * 6


def test_report_with_every_run_met(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    records = {}
    for crossing in crossings.CROSSINGS:
        for bench in crossings.BENCHES:
            folder = tmp_path / crossings.OUT / crossing.key
            write_run(folder, bench.name, case("crossings_snm.log"), case("crossings_snm_table.md"))
            records[(crossing.key, bench.name)] = crossings.record(crossing, bench)
    text, misses = crossings.report(records)
    assert misses == [] and "signoff found every row met at every crossing." in text


def test_main_refuses_an_unknown_argument():
    assert crossings.main(["--fast"]) == 2
