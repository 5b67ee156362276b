"""Write margin from a slow word line ramp."""

import os
import sys

import numpy as np

from . import waves

DATA_FILE = "wmargin.dat"
TIME_COLUMN = "time"
WL_COLUMN = "v(wl)"
VDD_COLUMN = "v(vdd)"
MIN_POINTS = 10

# Cells and the Q level each starts from, before it is written the other way
CELLS = (
    ("write 0", "xw0", True),
    ("write 1", "xw1", False),
)

# The ramp counts as started once WL passes this share of VDD
RAMP_START = 0.02
START_SPLIT = 0.9


class WaveformError(ValueError):
    pass


def read_waveforms(path):
    """Return the columns of a wrdata file as a dict of arrays, by bare lower-case name."""
    try:
        columns = waves.read(path)
    except waves.WaveError as error:
        raise WaveformError(str(error)) from None
    if TIME_COLUMN not in columns:
        raise WaveformError(f"{path} has no column {TIME_COLUMN}")
    if len(columns[TIME_COLUMN]) < MIN_POINTS:
        raise WaveformError(f"{path} holds {len(columns[TIME_COLUMN])} points, fewer than {MIN_POINTS}")
    return columns


def column(columns, name):
    try:
        return waves.column(columns, name)
    except waves.WaveError as error:
        raise WaveformError(str(error)) from None


def flip_voltage(wl, q, qb, vdd, start_high, label="cell"):
    """Return the WL voltage where Q and QB cross, or None if they never do.

    The start state is checked on the last point before WL begins to rise.
    """
    rising = np.nonzero(wl > RAMP_START * vdd)[0]
    if len(rising) == 0 or rising[0] == 0:
        raise WaveformError(f"{label}: no quiet start before the word line ramp")
    start = rising[0] - 1

    # Check the start state
    split = q - qb if start_high else qb - q
    if split[start] < START_SPLIT * vdd:
        raise WaveformError(
            f"{label}: bad start state, Q {q[start]:.3f} V and QB {qb[start]:.3f} V, "
            f"expected Q {'high' if start_high else 'low'}"
        )

    # Find the first crossing after the start
    crossed = np.nonzero(split[start:] <= 0)[0]
    if len(crossed) == 0:
        return None
    after = start + crossed[0]
    before = after - 1
    share = split[before] / (split[before] - split[after])
    return wl[before] + share * (wl[after] - wl[before])


def margins(columns):
    """Return each write direction's margin in volts, by label."""
    wl = column(columns, WL_COLUMN)
    vdd = float(np.median(column(columns, VDD_COLUMN)))
    if vdd <= 0:
        raise WaveformError(f"supply reads {vdd:.3f} V")

    result = {}
    for label, instance, start_high in CELLS:
        q = column(columns, f"v({instance}.q)")
        qb = column(columns, f"v({instance}.qb)")
        flip = flip_voltage(wl, q, qb, vdd, start_high, label)
        if flip is None:
            print(f"wmargin: {label} did not flip by WL at VDD")
            result[label] = 0.0
        else:
            print(f"wmargin: {label} flips at WL {flip:.3f} V")
            result[label] = max(vdd - flip, 0.0)
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, DATA_FILE)
    print(f"wmargin: reading {path}")
    try:
        result = margins(read_waveforms(path))
    except WaveformError as error:
        print(f"ERROR: {error}")
        return 1

    for label, margin in result.items():
        print(f"wmargin: {label} margin {margin * 1e3:.1f} mV")
    print(f"margin_mv = {min(result.values()) * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
