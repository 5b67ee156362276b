"""Write margin extractor"""

from pathlib import Path

import numpy as np
import pytest

from post import run_post
from ciestor import wmargin

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
TIME = np.arange(0.0, 220e-9, 100e-12)
WL = np.clip(VDD * (TIME - 10e-9) / 200e-9, 0.0, VDD)


def flipping(flip, start_high):
    """Q and QB of a cell that crosses exactly at WL = flip, or holds if flip is None."""
    if flip is None:
        high = np.full_like(WL, VDD)
    else:
        high = VDD / 2 * (1 - np.tanh((WL - flip) / 0.01))
    q = high if start_high else VDD - high
    return q, VDD - q


def write_waves(folder, flip_0, flip_1, start_0=None, start_1=None):
    q0, qb0 = start_0 if start_0 else flipping(flip_0, True)
    q1, qb1 = start_1 if start_1 else flipping(flip_1, False)
    columns = [TIME, WL, np.full_like(TIME, VDD), q0, qb0, q1, qb1]
    lines = [" time v(WL) v(VDD) v(xw0.Q) v(xw0.QB) v(xw1.Q) v(xw1.QB)"]
    for row in zip(*columns):
        lines.append(" " + " ".join(f"{value:.10e}" for value in row))
    (folder / wmargin.DATA_FILE).write_text("\n".join(lines) + "\n")


def run_main(folder):
    return run_post("ciestor.wmargin", folder)


def figure(result):
    lines = [line for line in result.stdout.splitlines() if line.startswith("margin_mv = ")]
    assert len(lines) == 1
    return float(lines[0].split("=")[1])


def failed(result):
    print(result.stdout)
    return result.returncode != 0 and any(line.startswith("ERROR:") for line in result.stdout.splitlines())


@pytest.mark.parametrize("flip", [0.3, 0.9, 1.5])
def test_flip_voltage(flip):
    q, qb = flipping(flip, True)
    assert wmargin.flip_voltage(WL, q, qb, VDD, True) == pytest.approx(flip, abs=0.002)
    q, qb = flipping(flip, False)
    assert wmargin.flip_voltage(WL, q, qb, VDD, False) == pytest.approx(flip, abs=0.002)


def test_no_flip_returns_none():
    q, qb = flipping(None, True)
    assert wmargin.flip_voltage(WL, q, qb, VDD, True) is None


# Unequal directions in both orders: the worse is 1.8 V less a flip at 1.1 V
@pytest.mark.parametrize("flip_0, flip_1", [(0.9, 1.1), (1.1, 0.9)])
def test_worse_direction(tmp_path, flip_0, flip_1):
    write_waves(tmp_path, flip_0, flip_1)
    result = run_main(tmp_path)
    print(result.stdout)
    assert result.returncode == 0
    assert figure(result) == pytest.approx(700, abs=3)


@pytest.mark.parametrize("flip_0, flip_1", [(None, 0.9), (0.9, None)])
def test_no_flip_prints_zero(tmp_path, flip_0, flip_1):
    write_waves(tmp_path, flip_0, flip_1)
    result = run_main(tmp_path)
    print(result.stdout)
    assert result.returncode == 0
    assert figure(result) == 0


def test_start_in_target_state_fails(tmp_path):
    write_waves(tmp_path, 0.9, 0.9, start_0=flipping(0.9, False))
    assert failed(run_main(tmp_path))


def test_metastable_start_fails(tmp_path):
    middle = np.full_like(WL, VDD / 2)
    write_waves(tmp_path, 0.9, 0.9, start_1=(middle, middle))
    assert failed(run_main(tmp_path))


def test_missing_file_fails(tmp_path):
    assert failed(run_main(tmp_path))


@pytest.mark.parametrize("case", ["wmargin_empty.dat", "wmargin_garbled.dat", "wmargin_no_cell.dat"])
def test_bad_file_fails(tmp_path, case):
    (tmp_path / wmargin.DATA_FILE).write_text((CASES / case).read_text())
    result = run_main(tmp_path)
    assert failed(result)
    assert "margin_mv" not in result.stdout
