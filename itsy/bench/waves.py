import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from itsy import ItsyError

HIGH, LOW = 0.9, 0.1  # shares of the supply that a full-swing signal must pass


@dataclass
class Waves:
    """Vectors of one transient run, as ngspice's wrdata writes them with wr_singlescale and wr_vecnames."""

    time: np.ndarray
    vectors: dict

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.vectors:
            raise ItsyError(f"the run saved no vector {name}; it has {', '.join(self.vectors)}")
        return self.vectors[key]


def read(path):
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise ItsyError(f"{path}: {error.strerror}") from None
    names = lines[0].split()
    if len(names) < 2 or names[0].lower() != "time":
        raise ItsyError(f"{path}:1: expected a header line starting with 'time', found {lines[0][:60]!r}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise ItsyError(f"{path}:{number}: {line.strip()[:60]!r} holds something that is not a number") from None
        if len(row) != len(names) or not all(map(math.isfinite, row)):
            raise ItsyError(f"{path}:{number}: expected {len(names)} finite numbers, found {line.strip()[:60]!r}")
        rows.append(row)
    if len(rows) < 2:
        raise ItsyError(f"{path}: fewer than two time points")
    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise ItsyError(f"{path}: time runs backwards")
    return Waves(time, {_bare(name): table[:, column] for column, name in enumerate(names[1:], 1)})


def _bare(name):
    """v(pfar) as pfar; other names as they are, in lower case."""
    name = name.lower()
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


def crossings(time, values, level, rising):
    """Times at which values pass level upwards (rising) or downwards, interpolated between points."""
    above = values >= level if rising else values <= level
    starts = np.nonzero(~above[:-1] & above[1:])[0]
    found = []
    for at in starts:
        step = values[at + 1] - values[at]
        found.append(time[at] + (level - values[at]) / step * (time[at + 1] - time[at]))
    return found


def first_crossing(time, values, level, rising, after, before=math.inf):
    for when in crossings(time, values, level, rising):
        if after <= when < before:
            return when
    return None


def last_crossing(time, values, level, rising, after, before):
    found = [when for when in crossings(time, values, level, rising) if after <= when < before]
    return found[-1] if found else None


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise ItsyError(f"{when * 1e9:.4g} ns lies outside the run, {time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns")
    return float(np.interp(when, time, values))


def bit(level, supply):
    """1 or 0 for a level within 10 % of a rail, None between."""
    if level >= HIGH * supply:
        return 1
    if level <= LOW * supply:
        return 0
    return None


def transition(time, values, supply, centre, rising):
    """The 20 to 80 % time of the edge whose half-supply crossing is at centre."""
    lower, upper = 0.2 * supply, 0.8 * supply
    if rising:
        start = last_crossing(time, values, lower, True, -math.inf, centre)
        end = first_crossing(time, values, upper, True, centre)
    else:
        start = last_crossing(time, values, upper, False, -math.inf, centre)
        end = first_crossing(time, values, lower, False, centre)
    if start is None or end is None:
        raise ItsyError(f"the edge at {centre * 1e9:.4g} ns does not pass both 20 and 80 % of the supply")
    return end - start


def edges(time, values, supply):
    """Half-supply crossings of a clock, in order, each as (time, rising)."""
    found = [(when, True) for when in crossings(time, values, supply / 2, True)]
    found += [(when, False) for when in crossings(time, values, supply / 2, False)]
    return sorted(found)


def pulse_after(time, values, supply, start, end):
    """(rise, fall) at half supply of the first positive pulse that starts and ends between start and end, or None."""
    rise = first_crossing(time, values, supply / 2, True, start, end)
    if rise is None:
        return None
    fall = first_crossing(time, values, supply / 2, False, rise, end)
    return None if fall is None else (rise, fall)


def full_swing_pulses(time, values, supply, bounds):
    """Full-swing pulses in each interval between consecutive bounds.

    A pulse rises through 90 % of the supply from below 10 % and falls back below 10 %, and both crossings must
    lie inside the same interval, so a level that rests high and dips after each edge counts no pulse at all.
    Returns a list of (interval, rise, fall), with the crossings at 90 and 10 %."""
    high, low = HIGH * supply, LOW * supply
    found = []
    for interval, (start, end) in enumerate(zip(bounds[:-1], bounds[1:])):
        low_since = start if value_at(time, values, start) <= low else None
        rise = None
        for at in np.nonzero((time > start) & (time < end))[0]:
            level = values[at]
            if rise is None and low_since is not None and level >= high:
                rise = max(start, _passing(time, values, at, high))
            elif rise is not None and level <= low:
                found.append((interval, rise, _passing(time, values, at, low)))
                rise = None
            elif low_since is None and level <= low:
                low_since = time[at]
    return found


def _passing(time, values, at, level):
    """Where the line from point at - 1 to point at passes level."""
    before, after = values[at - 1], values[at]
    if before == after:
        return time[at]
    return time[at - 1] + (level - before) / (after - before) * (time[at] - time[at - 1])


def first_departure(time, values, expected, supply, start):
    """The first time from start on at which a signal leaves the 10 % band of the rail of its expected bit, or None."""
    if expected not in (0, 1):
        raise ItsyError(f"an expected bit is 0 or 1, not {expected!r}")
    if start > time[-1]:
        raise ItsyError(f"the run ends at {time[-1] * 1e9:.4g} ns, before {start * 1e9:.4g} ns")
    level = HIGH * supply if expected else LOW * supply
    if bit(value_at(time, values, start), supply) != expected:
        return start
    return first_crossing(time, values, level, not expected, start)
