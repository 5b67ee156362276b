"""Hold static noise margin from open-loop transfer curves."""

import os
import sys

import numpy as np

from . import waves

DATA_FILE = "snm.dat"
SWEEP_COLUMN = "v(sweep)"
Q_COLUMN = "v(q)"
QB_COLUMN = "v(qb)"
MIN_POINTS = 10
GRID_POINTS = 4001

# Outputs of a static inverter may step back by numerical noise only
MONOTONIC_TOLERANCE = 1e-3


class CurveError(ValueError):
    pass


def read_curves(path):
    """Return the sweep, Q and QB columns of a wrdata file as arrays."""
    try:
        columns = waves.read(path)
        sweep, q_out, qb_out = (waves.column(columns, name) for name in (SWEEP_COLUMN, Q_COLUMN, QB_COLUMN))
    except waves.WaveError as error:
        raise CurveError(str(error)) from None
    if len(sweep) < MIN_POINTS:
        raise CurveError(f"{path} holds {len(sweep)} points, fewer than {MIN_POINTS}")
    if np.any(np.diff(sweep) <= 0):
        raise CurveError(f"{path} sweep does not rise steadily")
    return sweep, q_out, qb_out


def _sum_along_diagonal(difference, total, grid, label):
    """Interpolate x + y of a curve at the given values of x - y."""
    if np.any(np.diff(difference) < -MONOTONIC_TOLERANCE):
        raise CurveError(f"transfer curve of {label} is not monotonic")
    difference = np.maximum.accumulate(difference)
    return np.interp(grid, difference, total)


def lobe_squares(sweep, q_out, qb_out):
    """Return the largest square side, in volts, in the Q-high and the Q-low lobe.

    q_out is the output of the half that drives Q from QB, and qb_out that
    of the half that drives QB from Q, both against the same input sweep.
    """
    # Place both curves in the (Q, QB) plane
    qb_curve_x, qb_curve_y = sweep, qb_out
    q_curve_x, q_curve_y = q_out[::-1], sweep[::-1]

    # Measure along 45 degree lines, where a square's diagonal lies
    qb_difference = qb_curve_x - qb_curve_y
    q_difference = q_curve_x - q_curve_y
    low = max(qb_difference[0], q_difference[0])
    high = min(qb_difference[-1], q_difference[-1])
    if high <= low:
        raise CurveError("transfer curves do not overlap")
    grid = np.linspace(low, high, GRID_POINTS)
    qb_sum = _sum_along_diagonal(qb_difference, qb_curve_x + qb_curve_y, grid, "QB")
    q_sum = _sum_along_diagonal(q_difference, q_curve_x + q_curve_y, grid, "Q")

    # Split the gap into lobes, a square's side is half the gap in x + y
    gap = qb_sum - q_sum
    q_low_side = max(gap.max(), 0.0) / 2
    q_high_side = max(-gap.min(), 0.0) / 2
    return q_high_side, q_low_side


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, DATA_FILE)
    print(f"snm: reading {path}")
    try:
        sweep, q_out, qb_out = read_curves(path)
        q_high, q_low = lobe_squares(sweep, q_out, qb_out)
    except CurveError as error:
        print(f"ERROR: {error}")
        return 1

    print(f"snm: lobe with Q high {q_high * 1e3:.1f} mV, lobe with Q low {q_low * 1e3:.1f} mV")
    print(f"hold_mv = {min(q_high, q_low) * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
