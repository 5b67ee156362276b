"""Edge and delay times of sampled waveforms."""

import numpy as np


class EdgeError(ValueError):
    pass


def crossing(time, value, level, direction, after=None, before=None):
    """The first time after `after` that value passes level, rising (+1) or falling (-1), by linear interpolation."""
    if direction not in (1, -1):
        raise EdgeError(f"direction must be 1 or -1, not {direction}")
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise EdgeError("time and value need the same length, two points at least")
    start = -np.inf if after is None else after
    stop = np.inf if before is None else before
    offset = direction * (value - level)
    for index in range(time.size - 1):
        if time[index + 1] < start or time[index] > stop:
            continue
        if offset[index] < 0 <= offset[index + 1]:
            share = -offset[index] / (offset[index + 1] - offset[index])
            when = time[index] + share * (time[index + 1] - time[index])
            if start <= when <= stop:
                return when
    edge = "rising" if direction > 0 else "falling"
    raise EdgeError(f"no {edge} crossing of {level:g} between {start:g} and {stop:g}")


def delay(time, cause, effect, cause_level, effect_level, cause_direction, effect_direction, after=None, before=None):
    """Time from the cause's crossing to the effect's first crossing after it."""
    start = crossing(time, cause, cause_level, cause_direction, after, before)
    return crossing(time, effect, effect_level, effect_direction, start, before) - start


def meeting(time, first, second, after=None, before=None):
    """The first time after `after` that two waveforms cross each other, either way."""
    difference = np.asarray(first, float) - np.asarray(second, float)
    sign = np.sign(difference[np.searchsorted(time, after)] if after is not None else difference[0])
    if sign == 0:
        raise EdgeError("the waveforms are equal where the search starts")
    return crossing(time, difference, 0.0, -int(sign), after, before)


def lowest(time, value, after, before):
    """The lowest value within the window, end points interpolated."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if after >= before or after < time[0] or before > time[-1]:
        raise EdgeError(f"the window {after:g} to {before:g} is empty or outside the waveform")
    inside = (time > after) & (time < before)
    ends = np.interp([after, before], time, value)
    return float(min(ends.min(), value[inside].min() if inside.any() else np.inf))


def level_at(time, value, when):
    time = np.asarray(time, float)
    if not time[0] <= when <= time[-1]:
        raise EdgeError(f"{when:g} is outside the waveform")
    return float(np.interp(when, time, value))
