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


def bisect_code(measure, codes, target, rising=True, guess=None):
    """Code whose figure lies nearest the target, for a figure monotonic in the code.

    measure(code) gives the figure, or None where the code gives none, and such a code
    is passed over. The search narrows the codes down to the two measured ones on
    either side of the target, by halving, or by doubling steps out from a guessed
    code first. Returns the code and every figure measured.
    """
    codes = sorted(codes)
    if guess is not None and guess not in codes:
        raise MeasureError(f"guessed code {guess} is not a code")
    values = {}
    skipped = set()
    below, above = -1, len(codes)

    # Place a code on its side of the target
    def past(index):
        code = codes[index]
        value = measure(code)
        if value is None or not math.isfinite(value):
            skipped.add(index)
            return None
        values[code] = value
        return value >= target if rising else value <= target

    walking = guess is not None
    aim = codes.index(guess) if walking else None
    first = None
    step = 1
    while True:
        candidates = [index for index in range(below + 1, above) if index not in skipped]
        if not candidates:
            break
        if not walking:
            aim = (below + above) / 2
        index = min(candidates, key=lambda position: (abs(position - aim), position))
        side = past(index)
        if side is None:
            continue
        if side:
            above = index
        else:
            below = index

        # Step away from the guess until the target lies behind
        if walking:
            first = side if first is None else first
            if side == first:
                aim = index - step if side else index + step
                step *= 2
            else:
                walking = False

    # Nearest of the two codes around the target
    around = {codes[index]: values[codes[index]] for index in (below, above)
              if 0 <= index < len(codes)}
    return nearest_code(around, target), values


def bits(code, width):
    """Bits of a code, most significant first."""
    if not 0 <= code < (1 << width):
        raise MeasureError(f"code {code} does not fit in {width} bits")
    return [(code >> position) & 1 for position in reversed(range(width))]
