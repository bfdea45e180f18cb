# ------------------------------------------------------------------------------
# measure.py    crossings, slews and charges on sampled waveforms
# ------------------------------------------------------------------------------

import math
from bisect import bisect_left

from adroit.characterise import CharacteriseError
from adroit.thresholds import DELAY, SLEW_HIGH, SLEW_LOW

EDGES      = ("rise", "fall")
ROUNDING   = 1e-6      # share of a waveform's span treated as its end


class MeasureError(CharacteriseError):
    """A waveform that does not show what the measurement asks for."""


def _edge(edge):
    if edge not in EDGES:
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    return edge == "rise"


def _check(time, values):
    if len(time) != len(values) or len(time) < 2:
        raise MeasureError("a waveform needs two or more samples, as many values as times")
    if not all(map(math.isfinite, values)):
        raise MeasureError("a waveform holds a value that is not a finite number")


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def crossings(time, values, level, edge, start=None, end=None):
    """Every time that values pass level in the direction of edge, between start and end."""
    _check(time, values)
    rising = _edge(edge)
    found = []
    for k in range(len(time) - 1):
        low, high = values[k], values[k + 1]
        passed = low < level <= high if rising else low > level >= high
        if not passed:
            continue
        at = time[k] + (level - low) * (time[k + 1] - time[k]) / (high - low)
        if (start is None or at >= start) and (end is None or at <= end):
            found.append(at)
    return found


def crossing(time, values, level, edge, start=None, end=None):
    """The first such crossing; a waveform that never makes it fails."""
    found = crossings(time, values, level, edge, start, end)
    if not found:
        raise MeasureError(f"no {edge} through {level:.4g} between {start} and {end}")
    return found[0]


def delay(time, source, target, vdd, source_edge, target_edge, start, end=None):
    """From the source's 50% point to the target's first 50% point after start."""
    begin = crossing(time, source, DELAY * vdd, source_edge, start, end)
    return crossing(time, target, DELAY * vdd, target_edge, start, end) - begin


def slew(time, values, vdd, edge, start, end=None):
    """Time between the 20% and 80% points of the first whole edge after start."""
    rising = _edge(edge)
    low, high = SLEW_LOW * vdd, SLEW_HIGH * vdd
    if rising:
        finish = crossing(time, values, high, edge, start, end)
        begins = crossings(time, values, low, edge, start, finish)
    else:
        finish = crossing(time, values, low, edge, start, end)
        begins = crossings(time, values, high, edge, start, finish)
    if not begins:
        raise MeasureError(f"the {edge} edge that ends at {finish:.4g} starts before {start}")
    return finish - begins[-1]


# ------------------------------------------------------------------------------
# Values and charges
# ------------------------------------------------------------------------------

def value_at(time, values, at):
    _check(time, values)
    # Times written to a deck in decimal may land a hair past the run's end.
    if abs(at - time[-1]) <= ROUNDING * (time[-1] - time[0]):
        at = time[-1]
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"time {at:.4g} lies outside the waveform, {time[0]:.4g} to {time[-1]:.4g}")
    k = min(max(bisect_left(time, at), 1), len(time) - 1)
    share = (at - time[k - 1]) / (time[k] - time[k - 1])
    return values[k - 1] + share * (values[k] - values[k - 1])


def integral(time, values, start, end):
    """Trapezoidal integral between start and end, both inside the waveform."""
    if end <= start:
        raise MeasureError(f"an integral needs end {end:.4g} after start {start:.4g}")
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < end]
    points.append((end, value_at(time, values, end)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def beyond_standing(time, values, start, end):
    """Integral between start and end, less the mean of the standing values at both ends over that time."""
    standing = (end - start) * (value_at(time, values, start) + value_at(time, values, end)) / 2
    return integral(time, values, start, end) - standing


def settled(time, values, level, tolerance, at):
    """Fails unless the waveform lies within tolerance of level at time at."""
    found = value_at(time, values, at)
    if not abs(found - level) <= tolerance:
        raise MeasureError(f"at {at:.4g} s the waveform is {found:.4g}, not within {tolerance:.3g} of {level:.4g}")
    return found


# ------------------------------------------------------------------------------
# Side states
# ------------------------------------------------------------------------------

def slowest(results):
    """The side state whose measurement has the greatest delay; the first one wins a tie."""
    if not results:
        raise MeasureError("no side state was measured")
    best = None
    for state, result in results.items():
        if best is None or result.delay > results[best].delay:
            best = state
    return best
