"""Signoff jobs, the decoder bench's missing edges and the fault targets"""

import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def config():
    with open(ROOT / "signoff" / "ciestor.toml", "rb") as handle:
        return tomllib.load(handle)


# Jobs from the machine
def jobs(tmp_path, cores, available_kb):
    """The job count that make chooses for a machine with these cores and this much available memory."""
    meminfo = tmp_path / "meminfo"
    meminfo.write_text(f"MemTotal:       25000000 kB\nMemFree:        1000000 kB\nMemAvailable:   {available_kb} kB\n")
    environment = {**os.environ, "OMP_NUM_THREADS": str(cores)}
    environment.pop("JOBS", None)
    result = subprocess.run(["make", "-s", "--no-print-directory", "jobs", f"MEMINFO={meminfo}"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, check=True)
    print(f"{cores} cores, {available_kb} kB available: {result.stdout.strip()} jobs")
    return int(result.stdout)


def test_jobs_follow_the_cores_when_memory_allows(tmp_path):
    assert jobs(tmp_path, 2, 23_000_000) == 2
    assert jobs(tmp_path, 4, 23_000_000) == 4


def test_jobs_follow_the_memory_when_cores_allow(tmp_path):
    assert jobs(tmp_path, 8, 23_000_000) == 7
    assert jobs(tmp_path, 8, 9_700_000) == 3


def test_at_least_one_job(tmp_path):
    assert jobs(tmp_path, 8, 1_000_000) == 1


def test_unreadable_memory_gives_no_job_count(tmp_path):
    meminfo = tmp_path / "meminfo"
    meminfo.write_text("MemTotal: garbled\n")
    result = subprocess.run(["make", "-s", "--no-print-directory", "jobs", f"MEMINFO={meminfo}"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.stdout.strip() == ""


def test_ci_passes_no_fixed_job_count():
    text = (ROOT / ".ci" / "run").read_text()
    assert not re.search(r"JOBS\s*=", text) and " -j " not in text


# Decoder bench
def test_decoder_bench_prints_failing_margins_on_a_missing_edge():
    text = (ROOT / "benches" / "decoder.sp").read_text()
    errors = re.findall(r'echo\s+"ERROR[^"]*"', text)
    print(f"lines that void the run: {errors}")
    assert not [line for line in errors if "missing" in line]
    assert "let margin_rise_ns = -1" in text and "let margin_fall_ns = -1" in text


def test_decoder_edges_that_may_fail_are_listed():
    text = (ROOT / "benches" / "decoder.sp").read_text()
    loop = text[text.index("while k < 6"):text.index("if missed > 0")]
    measured = set(re.findall(r"meas tran (\w+) when", loop))
    bench = next(bench for bench in config()["bench"] if bench["name"] == "decoder")
    print(f"edges measured in the loop: {sorted(measured)}")
    assert measured == set(bench["may_fail"])


# Fault targets
@pytest.mark.parametrize("fault, row", [("decoder_a3_as_a2", "decoder_rows"), ("sense_widths_swapped", "model_sense"),
                                        ("sleep_dout_pmos_on_vss", "sleep_entry_dout")])
def test_faults_aim_at_short_rows(fault, row):
    entry = next(entry for entry in config()["fault"] if entry["name"] == fault)
    assert entry["fails"] == f"spec:{row}"
    assert row in (ROOT / entry["patch"]).read_text().split("---")[0]
    assert (ROOT / entry["patch"]).read_text().startswith("Deliberate test bug")


def test_separate_timing_and_leakage_benches_are_gone():
    names = {bench["name"] for bench in config()["bench"]}
    assert not names & {"timing_address", "timing_data", "timing_output", "leakage"}
    rows = {row["name"]: row for row in config()["spec"]}
    assert rows["standby_model"]["figure"] == "model.standby_error_pct"


def test_idle_bench_runs_only_at_body_temperature():
    rows = [row for row in config()["spec"] if row["figure"].startswith("idle.")]
    print(f"rows on the idle bench: {[row['name'] for row in rows]}")
    assert rows
    for row in rows:
        assert row["corners"] == ["tt"] and row["at"] == {"temp": [37]}, row["name"]


def test_datasheet_rows_run_at_every_corner():
    rows = {row["name"]: row for row in config()["spec"]}
    for name in ("datasheet_read", "datasheet_standby", "model_sense"):
        assert "corners" not in rows[name], name
    assert rows["cell_standby"]["corners"] == ["ff"] and rows["cell_standby"]["max"] == 15


def test_sleep_current_runs_only_at_its_two_corners():
    rows = [row for row in config()["spec"] if row["figure"].startswith("sleep_current.")]
    print(f"rows on the sleep current bench: {[row['name'] for row in rows]}")
    assert {tuple(row["corners"]) for row in rows} == {("ff",), ("tt",)}
    for row in rows:
        assert row.get("at") == ({"temp": [37]} if row["corners"] == ["tt"] else None), row["name"]


def test_sleep_fault_reruns_the_short_entry_bench():
    rows = {row["name"]: row for row in config()["spec"]}
    assert rows["sleep_entry_dout"]["figure"].startswith("sleep_entry.")
    assert "corners" not in rows["sleep_entry_dout"]
