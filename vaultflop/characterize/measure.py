# ============================================================================
# measure.py  Delay, slew, charge and energy from sampled waveforms
# ============================================================================

import numpy as np

DELAY_PCT = 50
SLEW_LOW_PCT = 20
SLEW_HIGH_PCT = 80
SETTLED_PCT = 1           # output within this share of the swing at a window's end


class MeasureError(ValueError):
    pass


def crossing(time, values, level, direction, after=0.0):
    """First time after `after` at which values cross level in direction."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    start = np.searchsorted(time, after, side="left")
    below = values[start:] < level
    if direction == "rise":
        edges = np.nonzero(below[:-1] & ~below[1:])[0]
    elif direction == "fall":
        edges = np.nonzero(~below[:-1] & below[1:])[0]
    else:
        raise ValueError(f"direction {direction!r}")
    if edges.size == 0:
        raise MeasureError(f"no {direction} through {level:.4g} V after {after:.4g} s")
    index = start + edges[0]
    t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def delay(time, v_in, v_out, vdd, in_dir, out_dir, after=0.0):
    level = vdd * DELAY_PCT / 100
    t_in = crossing(time, v_in, level, in_dir, after)
    return crossing(time, v_out, level, out_dir, after) - t_in


def slew(time, values, vdd, direction, after=0.0):
    low, high = vdd * SLEW_LOW_PCT / 100, vdd * SLEW_HIGH_PCT / 100
    if direction == "rise":
        return crossing(time, values, high, "rise", after) - crossing(time, values, low, "rise", after)
    return crossing(time, values, low, "fall", after) - crossing(time, values, high, "fall", after)


def integral(time, values, start, stop):
    """Trapezoid integral from start to stop, with both bounds interpolated."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    slack = (time[-1] - time[0]) * 1e-9       # the last time point is rounded in ngspice's output
    if stop > time[-1] and stop - time[-1] <= slack:
        stop = time[-1]
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)


def settled(time, values, target, vdd, at):
    return abs(float(np.interp(at, time, values)) - target) <= vdd * SETTLED_PCT / 100
