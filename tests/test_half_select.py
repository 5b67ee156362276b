"""Half-select extractor"""

from pathlib import Path

import numpy as np
import pytest

from ciestor import half_select, waves

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
TIME = np.arange(0.0, 22.001e-9, 10e-12)
NAMES = ("vdd", "pchb", "wl", "xhold0.q", "xhold0.qb", "xhold1.q", "xhold1.qb")


def pulse(rise, fall, edge=100e-12):
    """0 to VDD and back, straight edges starting at rise and fall."""
    up = np.clip((TIME - rise) / edge, 0.0, 1.0)
    down = np.clip((TIME - fall) / edge, 0.0, 1.0)
    return VDD * (up - down)


def bump(peak, when=3.0e-9, width=0.2e-9):
    return peak * np.exp(-(((TIME - when) / width) ** 2))


def waveforms(pchb=(2.1e-9, 15.6e-9), wl=(2.7e-9, 14.8e-9), low_peaks=(0.3, 0.2), high_dips=(0.1, 0.05),
              end_splits=(VDD, VDD)):
    """Columns of a run where each cell's low node rises by its peak and its high node dips at 3 ns.

    The cell holding 0 is xhold0 and the one holding 1 is xhold1. Each split then settles to its
    end value from 17 ns on.
    """
    settle = np.clip((TIME - 17e-9) / 1e-9, 0.0, 1.0)
    columns = {"time": TIME, "vdd": np.full_like(TIME, VDD), "pchb": pulse(*pchb), "wl": pulse(*wl)}
    for index, (instance, high_is_q) in enumerate((("xhold0", False), ("xhold1", True))):
        low = bump(low_peaks[index]) + settle * (VDD - end_splits[index]) / 2
        high = VDD - bump(high_dips[index]) - settle * (VDD - end_splits[index]) / 2
        columns[f"{instance}.q"], columns[f"{instance}.qb"] = (high, low) if high_is_q else (low, high)
    return columns


def write(folder, columns):
    lines = [" " + " ".join(["time"] + [f"v({name})" for name in NAMES])]
    for row in zip(*(columns[name] for name in ("time",) + NAMES)):
        lines.append(" " + " ".join(f"{value:.10e}" for value in row))
    path = folder / half_select.WAVES
    path.write_text("\n".join(lines) + "\n")
    return path


def test_lowest_split_of_each_cell():
    found = half_select.cell_figures(waveforms())
    assert found["hold 0"][0] == pytest.approx((VDD - 0.4) / VDD, abs=1e-4)
    assert found["hold 1"][0] == pytest.approx((VDD - 0.25) / VDD, abs=1e-4)


def test_recovery_of_each_cell():
    found = half_select.cell_figures(waveforms(end_splits=(0.85 * VDD, 0.95 * VDD)))
    assert found["hold 0"][1] == pytest.approx(0.85, abs=1e-4)
    assert found["hold 1"][1] == pytest.approx(0.95, abs=1e-4)


def test_flipped_cell_reads_negative():
    found = half_select.cell_figures(waveforms(end_splits=(VDD, -VDD)))
    assert found["hold 1"][1] == pytest.approx(-1.0, abs=1e-4)


def test_peak_outside_the_word_line_is_not_counted():
    # WL rises after the disturbance at 3 ns, so only its tail is inside the window
    found = half_select.cell_figures(waveforms(pchb=(2.1e-9, 15.6e-9), wl=(3.5e-9, 14.8e-9)))
    assert found["hold 0"][0] > (VDD - 0.4) / VDD + 0.05


def test_read_from_a_file(tmp_path):
    found = half_select.cell_figures(waves.read(write(tmp_path, waveforms())))
    assert found["hold 0"][0] == pytest.approx((VDD - 0.4) / VDD, abs=1e-4)


def test_word_line_before_precharge_off_fails():
    with pytest.raises(half_select.HalfSelectError, match="before the precharge was off"):
        half_select.cell_figures(waveforms(pchb=(2.8e-9, 15.6e-9)))


def test_precharge_back_under_the_word_line_fails():
    with pytest.raises(half_select.HalfSelectError, match="before WL fell"):
        half_select.cell_figures(waveforms(pchb=(2.1e-9, 14.0e-9)))


def test_word_line_that_never_falls_fails():
    with pytest.raises(half_select.HalfSelectError, match="incomplete"):
        half_select.cell_figures(waveforms(wl=(2.7e-9, 30e-9)))


def test_short_run_fails():
    columns = {name: values[TIME < 20e-9] for name, values in waveforms().items()}
    with pytest.raises(half_select.HalfSelectError, match="before the recovery"):
        half_select.cell_figures(columns)


def test_wrong_start_state_fails():
    columns = waveforms()
    columns["xhold0.q"], columns["xhold0.qb"] = columns["xhold0.qb"], columns["xhold0.q"]
    with pytest.raises(half_select.HalfSelectError, match="hold 0"):
        half_select.cell_figures(columns)


def test_missing_cell_fails():
    with pytest.raises(waves.WaveError):
        half_select.cell_figures(waves.read(CASES / "half_select_no_cell.txt"))


def test_butterfly_of_step_halves():
    # Step halves switching at 1.0 and 0.5 V leave lobes of 1.0 and 0.5 V, as in the hold SNM
    sweep = np.linspace(0.0, VDD, 901)
    columns = {"sweep": sweep, "snm_q": np.where(sweep < 1.0, VDD, 0.0), "snm_qb": np.where(sweep < 0.5, VDD, 0.0)}
    assert half_select.butterfly(columns) == pytest.approx(500, abs=3)


def test_butterfly_without_overlap_fails():
    sweep = np.linspace(0.0, VDD, 901)
    flat = np.full_like(sweep, VDD)
    with pytest.raises(half_select.HalfSelectError, match="read butterfly"):
        half_select.butterfly({"sweep": sweep, "snm_q": flat, "snm_qb": flat})
