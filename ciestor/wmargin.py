"""Write margin from a slow word line ramp."""

import os
import sys

import numpy as np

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
    """Return the columns of a wrdata file as a dict of arrays, by lower-case name."""
    if not os.path.isfile(path):
        raise WaveformError(f"no waveform file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < MIN_POINTS + 1:
        raise WaveformError(f"{path} holds {max(len(lines) - 1, 0)} points, fewer than {MIN_POINTS}")

    names = [name.lower() for name in lines[0]]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveformError(f"{path} line {number} has {len(fields)} fields, not {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path} line {number} is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path} holds a value that is not finite")

    waves = {name: data[:, index] for index, name in enumerate(names)}
    if TIME_COLUMN not in waves:
        raise WaveformError(f"{path} has no column {TIME_COLUMN}")
    if np.any(np.diff(waves[TIME_COLUMN]) < 0):
        raise WaveformError(f"{path} time runs backwards")
    return waves


def column(waves, name):
    if name not in waves:
        raise WaveformError(f"waveforms have no column {name}")
    return waves[name]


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


def margins(waves):
    """Return each write direction's margin in volts, by label."""
    wl = column(waves, WL_COLUMN)
    vdd = float(np.median(column(waves, VDD_COLUMN)))
    if vdd <= 0:
        raise WaveformError(f"supply reads {vdd:.3f} V")

    result = {}
    for label, instance, start_high in CELLS:
        q = column(waves, f"v({instance}.q)")
        qb = column(waves, f"v({instance}.qb)")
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
