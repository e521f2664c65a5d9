# -----------------------------------------------------------------------------
# measure.py  Edge, window and charge measurements on ngspice waveforms
# -----------------------------------------------------------------------------
"""Measurements used by the bench post scripts.

Waveforms come from ngspice's wrdata with wr_singlescale and wr_vecnames set:
one header line of vector names, the first being time, then one row of
numbers per time point. Lines starting with # are notes and are skipped. Every function raises MeasureError rather than return
a guess when its input cannot give an answer.
"""

import bisect
import math
from pathlib import Path


class MeasureError(ValueError):
    pass


class Unmeasured:
    """A figure that the input cannot give, with the reason. The post scripts
    name it instead of printing a value, so any row that judges it fails."""

    def __init__(self, reason):
        self.reason = reason

    def __repr__(self):
        return f"Unmeasured({self.reason!r})"


# Waveform files
def load(path, required=()):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform file")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two time points")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: the header does not start with time")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if not all(math.isfinite(number) for row in rows for number in row):
        raise MeasureError(f"{path}: a value is not finite")
    columns = list(zip(*rows))
    if any(later < earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise MeasureError(f"{path}: time runs backwards")
    waves = {name.lower(): list(column) for name, column in zip(names, columns)}
    missing = [name for name in required if name.lower() not in waves]
    if missing:
        raise MeasureError(f"{path}: missing vectors {', '.join(missing)}")
    return waves


def check_operating_point(log):
    """A failed operating point silently becomes a transient one, which leaves
    the starting state unsettled, so the run log is read for that fallback."""
    log = Path(log)
    if not log.is_file():
        raise MeasureError(f"{log}: no simulator log")
    if "transient op" in log.read_text().lower():
        raise MeasureError(f"{log}: the operating point failed and fell back to a transient one")


# Levels and crossings
def value_at(time, value, at):
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:.4e} s lies outside the waveform")
    index = bisect.bisect_right(time, at)
    if index >= len(time):
        return float(value[-1])
    t0, t1 = time[index - 1], time[index]
    if t1 == t0:
        return float(value[index])
    return float(value[index - 1] + (value[index] - value[index - 1]) * (at - t0) / (t1 - t0))


def crossings(time, value, level, start=None, stop=None, direction=None):
    """Times at which value passes level, linearly interpolated."""
    first = 0 if start is None else max(bisect.bisect_left(time, start) - 1, 0)
    last = len(time) - 1 if stop is None else min(bisect.bisect_right(time, stop), len(time) - 1)
    found = []
    for index in range(first, last):
        rising = value[index + 1] > level
        if rising == (value[index] > level):
            continue
        if direction == "rise" and not rising or direction == "fall" and rising:
            continue
        v0, v1 = value[index], value[index + 1]
        t0, t1 = time[index], time[index + 1]
        at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if (start is None or at >= start) and (stop is None or at <= stop):
            found.append(float(at))
    return found


def first_crossing(time, value, level, start, stop, direction=None):
    found = crossings(time, value, level, start, stop, direction)
    if not found:
        raise MeasureError(f"no crossing of {level:.3f} V between {start:.4e} and {stop:.4e} s")
    return found[0]


def last_wrong_side(time, value, level, expect_high, start, stop):
    """Last instant in [start, stop] at which value is on the wrong side of level.

    Returns start when the value is right throughout. A value still wrong at
    stop has not settled, which is an error.
    """
    if (value_at(time, value, stop) > level) != expect_high:
        raise MeasureError(f"still on the wrong side of {level:.3f} V at {stop:.4e} s")
    wrong_at_start = (value_at(time, value, start) > level) != expect_high
    direction = "rise" if expect_high else "fall"
    found = crossings(time, value, level, start, stop, direction)
    if found:
        return found[-1]
    if wrong_at_start:
        raise MeasureError(f"wrong at {start:.4e} s and never crosses {level:.3f} V")
    return start


def last_wrong_side_or_stop(time, value, level, expect_high, start, stop):
    """As last_wrong_side, but a value still wrong at stop is given stop, so a
    figure taken from it reads as at least the whole window."""
    if (value_at(time, value, stop) > level) != expect_high:
        return stop
    return last_wrong_side(time, value, level, expect_high, start, stop)


def stays_below(time, value, level, start, stop):
    points = [v for t, v in zip(time, value) if start < t < stop]
    points += [value_at(time, value, start), value_at(time, value, stop)]
    return max(points) < level


def charge(time, current, start, stop):
    """Integral of current over [start, stop] by the trapezoid rule."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4e} to {stop:.4e} s lies outside the waveform")
    points = [(start, value_at(time, current, start))]
    points += [(t, i) for t, i in zip(time, current) if start < t < stop]
    points.append((stop, value_at(time, current, stop)))
    return sum((i0 + i1) * (t1 - t0) / 2 for (t0, i0), (t1, i1) in zip(points, points[1:]))


def supply_level(waves, name="v(vdd_macro)"):
    ordered = sorted(waves[name])
    level = ordered[len(ordered) // 2]
    if not level > 0:
        raise MeasureError(f"{name} is not a positive supply")
    return level


def worst(items):
    """The (value, label) pair with the largest value."""
    items = list(items)
    if not items:
        raise MeasureError("nothing to take the worst of")
    if any(math.isnan(value) for value, _ in items):
        raise MeasureError("a value to compare is not a number")
    return max(items, key=lambda item: item[0])
