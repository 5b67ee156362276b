"""Hold SNM extractor"""

from pathlib import Path

import numpy as np
import pytest

from post import run_post
from ciestor import snm

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
SWEEP = np.linspace(0.0, VDD, 901)


def step(switch):
    return np.where(SWEEP < switch, VDD, 0.0)


def ramp(start, end):
    return np.clip(VDD * (end - SWEEP) / (end - start), 0.0, VDD)


def write_curves(folder, q_out, qb_out):
    lines = [" v-sweep v(SWEEP) v(Q) v(QB)"]
    for sweep, q, qb in zip(SWEEP, q_out, qb_out):
        lines.append(f" {sweep:.10e} {sweep:.10e} {q:.10e} {qb:.10e}")
    (folder / snm.DATA_FILE).write_text("\n".join(lines) + "\n")


def run_main(folder):
    return run_post("ciestor.snm", folder)


# Step inverters: the Q-high lobe is [m_qb, VDD] x [0, m_q], the Q-low lobe [0, m_qb] x [m_q, VDD]
@pytest.mark.parametrize("q_switch, qb_switch, q_high, q_low", [
    (0.9, 0.9, 0.9, 0.9),
    (1.0, 0.5, 1.0, 0.5),
    (0.5, 1.0, 0.5, 1.0),
    (1.2, 1.2, 0.6, 0.6),
])
def test_step_inverters(q_switch, qb_switch, q_high, q_low):
    print(f"steps at {q_switch} V and {qb_switch} V")
    high, low = snm.lobe_squares(SWEEP, step(q_switch), step(qb_switch))
    assert high == pytest.approx(q_high, abs=0.005)
    assert low == pytest.approx(q_low, abs=0.005)


# Linear from VDD at 0.6 V to 0 at 1.2 V: the square spans (0, 1.2) to (0.6, 1.8)
def test_linear_inverters():
    high, low = snm.lobe_squares(SWEEP, ramp(0.6, 1.2), ramp(0.6, 1.2))
    assert high == pytest.approx(0.6, abs=0.003)
    assert low == pytest.approx(0.6, abs=0.003)


# Q stuck at 0.9 V closes the Q-low lobe and leaves Q from 0.3 V to 0.9 V in the other
def test_lobe_closes():
    flat = np.full_like(SWEEP, 0.9)
    high, low = snm.lobe_squares(SWEEP, flat, step(0.3))
    assert high == pytest.approx(0.6, abs=0.005)
    assert low == pytest.approx(0.0, abs=0.005)


@pytest.mark.parametrize("q_switch, qb_switch", [(1.0, 0.5), (0.5, 1.0)])
def test_main_prints_worse_lobe(tmp_path, q_switch, qb_switch):
    write_curves(tmp_path, step(q_switch), step(qb_switch))
    result = run_main(tmp_path)
    print(result.stdout)
    assert result.returncode == 0
    figures = [line for line in result.stdout.splitlines() if line.startswith("hold_mv = ")]
    assert len(figures) == 1
    assert float(figures[0].split("=")[1]) == pytest.approx(500, abs=5)


def test_missing_file_fails(tmp_path):
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert any(line.startswith("ERROR:") for line in result.stdout.splitlines())
    assert "hold_mv" not in result.stdout


@pytest.mark.parametrize("case", ["snm_empty.dat", "snm_garbled.dat", "snm_short_row.dat", "snm_no_q.dat"])
def test_bad_file_fails(tmp_path, case):
    (tmp_path / snm.DATA_FILE).write_text((CASES / case).read_text())
    result = run_main(tmp_path)
    print(result.stdout)
    assert result.returncode != 0
    assert any(line.startswith("ERROR:") for line in result.stdout.splitlines())
    assert "hold_mv" not in result.stdout
