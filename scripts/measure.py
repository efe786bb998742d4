"""Waveform measurements for the benches"""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def _arrays(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError("time and signal must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("signal holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    return t, v


def crossings(t, v, level, direction):
    """Times where v crosses level, rising (+1) or falling (-1), by linear interpolation."""
    if direction not in (1, -1):
        raise MeasureError("direction must be +1 or -1")
    t, v = _arrays(t, v)
    level = np.broadcast_to(np.asarray(level, dtype=float), v.shape)
    above = v - level
    if direction == 1:
        index = np.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]
    else:
        index = np.nonzero((above[:-1] > 0) & (above[1:] <= 0))[0]
    share = above[index] / (above[index] - above[index + 1])
    return t[index] + share * (t[index + 1] - t[index])


def frequency(t, v, level, periods):
    """Mean frequency over the last given number of rising edges' periods."""
    edges = crossings(t, v, level, 1)
    if len(edges) < periods + 1:
        raise MeasureError(f"{len(edges)} rising edges, {periods + 1} needed")
    span = edges[-1] - edges[-1 - periods]
    return periods / span


def settled_frequency(t, v, level, periods, tolerance):
    """Frequency over the last periods, or None while they differ from the periods before them by more than the tolerance."""
    edges = crossings(t, v, level, 1)
    if len(edges) < 2 * periods + 1:
        return None
    last = edges[-1] - edges[-1 - periods]
    before = edges[-1 - periods] - edges[-1 - 2 * periods]
    if abs(last - before) > tolerance * last:
        return None
    return periods / last


def first_full_cycle(t, v, high, low, after=0.0):
    """End of the first cycle that rises past high and then falls past low, after a time."""
    t, v = _arrays(t, v)
    rises = crossings(t, v, high, 1)
    rises = rises[rises >= after]
    if len(rises) == 0:
        raise MeasureError("the signal never rises past the high level")
    falls = crossings(t, v, low, -1)
    falls = falls[falls > rises[0]]
    if len(falls) == 0:
        raise MeasureError("the signal never falls back past the low level")
    return falls[0]


def rises_above(t, signal, level, supply, after, minimum):
    """Rising edges of a signal through a level, after a time, where the supply has reached a minimum."""
    t, signal = _arrays(t, signal)
    t, level = _arrays(t, level)
    t, supply = _arrays(t, supply)
    edges = crossings(t, signal, level, 1)
    return [float(edge) for edge in edges
            if edge > after and np.interp(edge, t, supply) >= minimum]


def stall_start(t, v, edges, cycles, rise):
    """Start of the last given number of clock cycles when v rose by less than rise over them, else None."""
    t, v = _arrays(t, v)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) < 0):
        raise MeasureError("clock edges must be finite times in order")
    if cycles < 1 or rise <= 0:
        raise MeasureError("a stall needs at least one cycle and a positive rise")
    if len(edges) < cycles + 1:
        return None
    start = float(edges[-1 - cycles])
    before = v[t <= start]
    after = v[t >= start]
    if len(before) == 0 or len(after) == 0:
        raise MeasureError("the clock edges lie outside the record")
    if after.max() - before.max() >= rise:
        return None
    return start


def value_at(t, v, when):
    """Signal value at a time, by linear interpolation."""
    t, v = _arrays(t, v)
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"time {when:g} lies outside the record")
    return float(np.interp(when, t, v))


def average(t, v, start, stop):
    """Time average of v between two times (trapezoids on the simulator's own steps)."""
    t, v = _arrays(t, v)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"interval {start:g} to {stop:g} is empty or outside the record")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (stop - start))


def nearest_code(values, target):
    """Code whose measured value lies nearest the target; a tie goes to the lower code."""
    if not values:
        raise MeasureError("no code was measured")
    best = None
    for code in sorted(values):
        value = values[code]
        if value is None or not math.isfinite(value):
            raise MeasureError(f"code {code} has no valid measurement")
        error = abs(value - target)
        if best is None or error < best[1]:
            best = (code, error)
    return best[0]


def bits(code, width):
    """Bits of a code, most significant first."""
    if not 0 <= code < (1 << width):
        raise MeasureError(f"code {code} does not fit in {width} bits")
    return [(code >> position) & 1 for position in reversed(range(width))]
