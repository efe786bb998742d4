"""Block figures for the cold-start model, and its output"""

import math
import re

import numpy as np

from measure import MeasureError, crossings

FIGURE = re.compile(r"^\s*([a-z_]+)\s*=\s*(\S+)\s*$")


def _finite(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def write_parameters(path, scalars, tables):
    """Parameter file of the model: 'name value' lines, then each table as 'name count' and its rows."""
    lines = []
    for name, value in scalars.items():
        lines.append(f"{name} {_finite(name, value):.9g}")
    for name, rows in tables.items():
        rows = [(_finite(name, x), _finite(name, y)) for x, y in rows]
        if len(rows) < 2:
            raise MeasureError(f"table {name} needs two rows or more")
        if any(b[0] <= a[0] for a, b in zip(rows, rows[1:])):
            raise MeasureError(f"table {name} must rise in its first column")
        lines.append(f"{name} {len(rows)}")
        lines += [f"{x:.9g} {y:.9g}" for x, y in rows]
    path.write_text("\n".join(lines) + "\n")


def parse_model_output(text):
    """Figures that the model printed; the pg time, or None with the highest vout when it gave up."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = _finite(match.group(1), match.group(2))
    if "model_t_pg_us" in figures:
        if figures["model_t_pg_us"] <= 0:
            raise MeasureError("the model's pg time is not after the step")
        return figures
    if "model_vout_peak_v" in figures:
        return figures
    raise MeasureError("the model printed neither a pg time nor its highest vout")


SETTLED = ("model_settle_us", "model_vt_settled_v", "model_vout_settled_v",
           "model_vout_equation_settled_v")


def parse_settled_output(text):
    """Figures of a settle run, or an empty dict when vout never settled."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in SETTLED:
            figures[match.group(1)] = _finite(match.group(1), match.group(2))
    if not figures:
        return {}
    missing = [name for name in SETTLED if name not in figures]
    if missing:
        raise MeasureError(f"the settle run left out {', '.join(missing)}")
    if not 0 < figures["model_vt_settled_v"] < figures["model_vout_settled_v"]:
        raise MeasureError("the settled drop is not between 0 V and the settled output")
    return figures


def diode_table(drop, current, floor=1e-12):
    """Rows of a forward diode law, from the first drop where the current passes the floor,
    with the current rising at every row."""
    drop = np.asarray(drop, dtype=float)
    current = np.asarray(current, dtype=float)
    if drop.shape != current.shape or len(drop) < 2:
        raise MeasureError("diode sweep must be two equal arrays")
    if not (np.all(np.isfinite(drop)) and np.all(np.isfinite(current))):
        raise MeasureError("diode sweep holds a value that is not finite")
    if np.any(np.diff(drop) <= 0):
        raise MeasureError("diode sweep drop must rise")
    rows = []
    for v, i in zip(drop, current):
        if i <= floor:
            continue
        if rows and i <= rows[-1][1]:
            raise MeasureError(f"diode current falls at {v:.3f} V")
        rows.append((float(v), float(i)))
    if len(rows) < 2:
        raise MeasureError("diode never conducts above the floor")
    return rows


def threshold_and_delay(slow, fast, slow_rate, fast_rate):
    """Static threshold and delay from the same edge on two ramps of opposite or equal sign.

    A ramp of rate r (V/s, signed) crosses at the threshold plus r times the delay.
    """
    slow, fast = _finite("slow threshold", slow), _finite("fast threshold", fast)
    if fast_rate == slow_rate:
        raise MeasureError("the two ramps need different rates")
    delay = (fast - slow) / (fast_rate - slow_rate)
    if delay < 0:
        raise MeasureError(f"the edge leads on the faster ramp ({delay * 1e9:.1f} ns)")
    return slow - delay * slow_rate, delay


def current_table(vout, current, levels, span):
    """Median current in a band of plus or minus span around each level of a rising vout."""
    vout = np.asarray(vout, dtype=float)
    current = np.asarray(current, dtype=float)
    rows = []
    for level in levels:
        band = np.abs(vout - level) <= span
        if not band.any():
            raise MeasureError(f"the ramp never passes {level:g} V")
        rows.append((float(level), float(np.median(current[band]))))
    return rows


def phase_gaps(time, ph1, ph2, level, start):
    """Mean non-overlap of the two phases at a level after a time: ph2 falling to ph1 rising,
    and ph1 falling to ph2 rising, the larger of the two."""
    gaps = []
    for first, second in ((ph2, ph1), (ph1, ph2)):
        falls = crossings(time, first, level, -1)
        rises = crossings(time, second, level, 1)
        falls = falls[falls > start]
        pairs = []
        for fall in falls:
            later = rises[rises > fall]
            if len(later):
                pairs.append(later[0] - fall)
        if not pairs:
            raise MeasureError("no phase edge pair in the window")
        gaps.append(float(np.mean(pairs)))
    return max(gaps)


def sustained_start(edges, period, count, slack=3.0):
    """First edge of the first run of count edges with no gap longer than slack periods, or None."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or np.any(np.diff(edges) < 0) or not np.all(np.isfinite(edges)):
        raise MeasureError("edges must be finite times in order")
    if period <= 0 or count < 2:
        raise MeasureError("a run needs a positive period and two edges or more")
    first = 0
    for k in range(1, len(edges)):
        if edges[k] - edges[k - 1] > slack * period:
            first = k
        elif k - first + 1 >= count:
            return float(edges[first])
    return None


def settled_swing(time, phase, level, step=0.5e-9):
    """Settled high level less settled low level of a clock phase: the median of each side of
    the level on an even time grid, so that edges and their overshoot weigh little."""
    time = np.asarray(time, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if time.shape != phase.shape or len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("phase record must be two equal arrays in time order")
    grid = np.arange(time[0], time[-1], step)
    even = np.interp(grid, time, phase)
    high = even[even > level]
    low = even[even <= level]
    if len(high) == 0 or len(low) == 0:
        raise MeasureError("the phase stays on one side of the level")
    return float(np.median(high) - np.median(low))


def error_pct(model, transistor):
    """Distance of the model's figure from the transistors', in percent of the latter."""
    model = _finite("model figure", model)
    transistor = _finite("transistor figure", transistor)
    if transistor <= 0:
        raise MeasureError("transistor figure must be positive")
    return abs(model - transistor) / transistor * 100
