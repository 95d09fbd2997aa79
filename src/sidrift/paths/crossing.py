# ----------------------------------------------------------------------
# crossing.py  Time grid and crossings of the delay margin
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass

from .. import config
from .chain import PathError

# Direct runs and method B on a log-spaced grid, every mission time added
PER_DECADE = 3
GRID_FIRST = "1h"
GRID_LAST  = "15y"

# Margin of normalised delay in the level-shifter study's path figure
MARGIN     = 1.30

YEAR       = config.SECONDS["y"]


# ----------------------------------------------------------------------
# Time grid
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class GridTime:
    label: str
    seconds: float
    mission: bool

    @property
    def years(self):
        return self.seconds / YEAR


def time_grid(mission, per_decade=PER_DECADE, first=GRID_FIRST, last=GRID_LAST):
    """t = 0, points per decade from first to last, last itself and every mission time."""
    start = config.parse_time(first, "path grid")
    end = config.parse_time(last, "path grid")
    if not 0 < start < end or per_decade < 1:
        raise PathError(f"path grid from {first} to {last} at {per_decade} per decade is empty")
    points = {0.0: "0"}
    step = 0
    while start * 10 ** (step / per_decade) < end * (1 - 1e-9):
        points[start * 10 ** (step / per_decade)] = f"g{step:02d}"
        step += 1
    points[end] = last
    times = [GridTime(label, seconds, False) for seconds, label in points.items()]

    # Mission times replace grid points of the same time and keep their names
    named = {entry.seconds: entry.name for entry in mission.times}
    if 0.0 not in named:
        raise PathError(f"{mission.path}: no mission time 0 gives the fresh path")
    times = [time for time in times if time.seconds not in named]
    times += [GridTime(name, seconds, True) for seconds, name in named.items()]
    return sorted(times, key=lambda time: time.seconds)


def mission_grid(mission, corners=None):
    """The mission times only, or those of the named corners with t = 0."""
    chosen = None if corners is None else {mission.corner(name).time.name for name in corners}
    times = [GridTime(entry.name, entry.seconds, True) for entry in mission.times
             if chosen is None or entry.seconds == 0 or entry.name in chosen]
    if not any(time.seconds == 0 for time in times):
        raise PathError(f"{mission.path}: no mission time 0 gives the fresh path")
    return times


# ----------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------

def finite(values, where):
    for value in values:
        if value is None or not math.isfinite(value):
            raise PathError(f"{where}: value {value!r} is not a finite number")
    return values


@dataclass(frozen=True)
class Crossing:
    """First time a curve reaches the margin; None when it stays below within its window."""
    seconds: float | None
    first: bool = False


def crossing(times, values, level=MARGIN, where="curve"):
    """First time of a normalised curve at or above level, linear in log time between the points around it.

    Only positive times take part, because log time has no place for t = 0.
    A curve already at the level at its first positive time crossed at or
    before it.
    """
    points = [(time, value) for time, value in zip(finite(list(times), where), finite(list(values), where))
              if time > 0]
    if not points:
        raise PathError(f"{where}: no positive time to find a crossing on")
    if any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])):
        raise PathError(f"{where}: times must rise")
    if points[0][1] >= level:
        return Crossing(points[0][0], True)
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v1 == level:
            return Crossing(t1)
        if v1 > level:
            fraction = (level - v0) / (v1 - v0)
            return Crossing(math.exp(math.log(t0) + fraction * (math.log(t1) - math.log(t0))))
    return Crossing(None)


@dataclass(frozen=True)
class Span:
    """A crossing, and the range of times in seconds that the curve's measured error allows."""
    crossing: Crossing
    least: float
    largest: float
    low: Crossing
    high: Crossing
    window: float

    @staticmethod
    def bounds(found, window):
        """A crossing as numbers: at or before its first time from 0, past the window up to infinity."""
        if found.seconds is None:
            return window, math.inf
        return (0.0 if found.first else found.seconds), found.seconds

    @property
    def interval(self):
        return self.bounds(self.low, self.window)[0], self.bounds(self.high, self.window)[1]


def span(times, values, least, largest, level=MARGIN, where="curve"):
    """Crossing of a curve, and the range from the crossings of the curve over 1 + least and over 1 + largest.

    least and largest are the signed normalised errors of the curve against
    the reference, with 0 among them, so the range holds the curve's own
    crossing and, where the error stays between them, the reference's.
    """
    if not (math.isfinite(least) and math.isfinite(largest) and least <= 0 <= largest):
        raise PathError(f"{where}: errors {least!r} and {largest!r} do not bracket 0")
    times = list(times)
    found = crossing(times, values, level, where)
    positive = [time for time in times if time > 0]
    if least <= -1:
        low = Crossing(positive[0], True)
    else:
        low = crossing(times, [value / (1 + least) for value in values], level, where)
    high = crossing(times, [value / (1 + largest) for value in values], level, where)
    return Span(found, least, largest, low, high, max(positive))


def resolved(item, other):
    """The other's crossing lies outside this crossing's range."""
    low, high = item.interval
    first, last = Span.bounds(other.crossing, other.window)
    return last < low or first > high


def duration(seconds):
    """Time in the largest unit that keeps it at one or more."""
    for unit in ("y", "mo", "d", "h"):
        if seconds >= config.SECONDS[unit]:
            return f"{seconds / config.SECONDS[unit]:.3g} {unit}"
    return f"{seconds:.3g} s"


def describe_crossing(found, window):
    if found.seconds is None:
        return f"no crossing within {duration(window)}"
    if found.first:
        return f"at or before {duration(found.seconds)}"
    return duration(found.seconds)


def describe_span(item):
    if item.low.seconds is None:
        return f"beyond {duration(item.window)}"
    low = describe_crossing(item.low, item.window)
    high = f"beyond {duration(item.window)}" if item.high.seconds is None else duration(item.high.seconds)
    return low if low == high else f"{low} to {high}"
