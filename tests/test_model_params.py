"""Parameter copies from the model bench's runs"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_params  # noqa: E402

GOOD = ["model bench at tt: tt, 1.8 V, 27 C, extracted array", "t_wake_ns = 4.4265", "read_error_pct = 7.1246"]


def run_folder(tmp_path, lines, params=True):
    """A finished run's folder for tt with its log and, unless told otherwise, its parameter file."""
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    if params:
        (folder / "params.svh").write_text("// params\n")
    return folder


def test_clean_run_is_taken(tmp_path):
    model_params.checked(run_folder(tmp_path, GOOD), 0, "tt")


def test_run_without_a_committed_file_is_taken(tmp_path):
    line = "ERROR: model bench failed: no committed parameter file model/params/tt.svh"
    model_params.checked(run_folder(tmp_path, [*GOOD, line]), 1, "tt")


def test_run_against_a_committed_file_without_a_new_parameter_is_taken(tmp_path):
    print("a committed file from before t_wake_ns fails only the bench's last step")
    line = f"ERROR: model bench failed: {model_params.PARAMS / 'tt.svh'} has no t_wake_ns, i_header_na"
    model_params.checked(run_folder(tmp_path, [*GOOD, line]), 1, "tt")


def test_other_corners_stale_file_is_refused(tmp_path):
    line = f"ERROR: model bench failed: {model_params.PARAMS / 'ff.svh'} has no t_wake_ns"
    with pytest.raises(SystemExit, match="failed"):
        model_params.checked(run_folder(tmp_path, [*GOOD, line]), 1, "tt")


def test_garbled_committed_file_is_refused(tmp_path):
    line = f"ERROR: model bench failed: {model_params.PARAMS / 'tt.svh'}:4: not a parameter line: x"
    with pytest.raises(SystemExit, match="failed"):
        model_params.checked(run_folder(tmp_path, [*GOOD, line]), 1, "tt")


def test_failed_block_run_is_refused(tmp_path):
    lines = [GOOD[0], "ERROR: model bench failed: no rising crossing of 1.71 between 1e-09 and inf"]
    with pytest.raises(SystemExit, match="rising crossing"):
        model_params.checked(run_folder(tmp_path, lines), 1, "tt")


def test_run_without_the_read_error_is_refused(tmp_path):
    with pytest.raises(SystemExit, match="read_error_pct"):
        model_params.checked(run_folder(tmp_path, GOOD[:2]), 0, "tt")


def test_run_without_parameters_is_refused(tmp_path):
    with pytest.raises(SystemExit, match="params.svh"):
        model_params.checked(run_folder(tmp_path, GOOD, params=False), 0, "tt")


def test_from_needs_a_folder(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["model_params.py", "--from"])
    with pytest.raises(SystemExit, match="--out folder"):
        model_params.main()


def test_from_reads_a_finished_run_without_running_signoff(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["model_params.py", "--from", str(tmp_path), "tt"])
    monkeypatch.setattr(model_params.subprocess, "run", lambda *arguments, **options: pytest.fail("signoff was run"))
    with pytest.raises(SystemExit, match="no log"):
        model_params.main()


@pytest.mark.parametrize("arguments, start", [(["tt"], None), (["--coarse", "tt"], "coarse")])
def test_coarse_start_reaches_signoff_only_when_asked(tmp_path, monkeypatch, arguments, start):
    print(f"checking the timing search's start that model_params.py {' '.join(arguments)} passes on")
    seen = {}

    def run(command, cwd, env):
        seen.update(command=command, start=env.get(model_params.timing.START))
        return model_params.subprocess.CompletedProcess(command, 1)

    monkeypatch.delenv(model_params.timing.START, raising=False)
    monkeypatch.setattr(model_params, "OUT", tmp_path)
    monkeypatch.setattr(sys, "argv", ["model_params.py", *arguments])
    monkeypatch.setattr(model_params.subprocess, "run", run)
    with pytest.raises(SystemExit, match="no log"):
        model_params.main()
    assert seen["start"] == start
    assert "--coarse" not in seen["command"] and seen["command"][:3] == ["signoff", "sim", model_params.CONFIG]
