import math

from itsy import ItsyError

MOST_TRIES = 30
JUMP = 2  # steps that an estimate may carry a search past its last try before the answer is bracketed
SPLIT = 1 << 30
STALL = 2  # tries in a row on one side of the bracket, after which the next halves it


def least_passing(judge, start, step, slope=None, known=None, most=MOST_TRIES):
    """(the least whole number that passes, {tried: (passed, excess)}), where every number above a passing one passes
    too. judge(value) gives whether the value passes and its excess, or None where there is none: a figure that falls
    as the value rises and is at most 0 where it passes, such as the delay's push-out beyond its limit. known holds
    tries already made.

    The search steps out from start, doubling its step, until the answer is bracketed, and then narrows the bracket
    to 1. Each try goes where the excess of the tries around it crosses 0, by a line through two of them or, from one,
    by slope (the fall of the excess per unit near a neighbour's answer). When two tries in a row land on one side of
    the bracket it halves the bracket instead, so a poor estimate costs at most every other try. The excess only
    places the tries: the answer passes and the number below it fails, as for a bisection."""
    tried = dict(known or {})

    def test(value):
        if value not in tried:
            if len(tried) == most:
                raise ItsyError(f"no bracket within {most} tries from {start}: {_shown(tried)}")
            passed, excess = judge(value)
            if not isinstance(passed, bool) or not (excess is None or isinstance(excess, (int, float)) and math.isfinite(excess)):
                raise ItsyError(f"a try at {value} gave {passed!r} with excess {excess!r}, not whether it passes and a number or None")
            tried[value] = (passed, excess)
        return tried[value][0]

    step, reach, side, run = max(1, int(step)), 1, None, 0
    value = round(start)
    while True:
        passed = test(value)
        low, high = bracket(tried)
        if low is not None and high is not None:
            if high - low == 1:
                return high, tried
            run = run + 1 if passed == side else 1
            side = passed
            # Illinois: the end that two tries in a row left standing counts half, which pulls the next try across
            crossing = None if run > STALL else _between(tried, low, high, 0.5 ** (run - 1), passed)
            if crossing is None:
                value, run = (low + high) // 2, 0
            else:
                margin = max(1, (high - low) // SPLIT)
                value = min(max(math.ceil(crossing), low + margin), high - margin)
            continue
        estimate = _beyond(tried, slope, passed)
        if passed:
            value = high - step if estimate is None else min(max(math.ceil(estimate), high - JUMP * step), high - reach)
        else:
            value = low + step if estimate is None else max(min(math.ceil(estimate), low + JUMP * step), low + reach)
        step, reach = step * 2, reach * 2


def bracket(tried):
    """(the greatest failing value below the least passing one, the least passing one); either may be None."""
    high = min((value for value, (passed, _) in tried.items() if passed), default=None)
    low = max((value for value, (passed, _) in tried.items() if not passed and (high is None or value < high)), default=None)
    return low, high


def _between(tried, low, high, weight=1.0, moved_high=True):
    """Where a line through the excess at both ends of the bracket crosses 0, or None. The end that was not moved last
    has its excess multiplied by weight."""
    (_, below), (_, above) = tried[low], tried[high]
    if below is not None and above is not None:
        below, above = (below * weight, above) if moved_high else (below, above * weight)
    if below is None or above is None or not below > above:
        return None
    return low + below * (high - low) / (below - above)


def _beyond(tried, slope, passed):
    """Where the excess crosses 0 by a line through the two tries nearest the answer on the side already found, or
    through the nearest with the given slope; None when neither fits."""
    side = sorted(value for value, (ok, excess) in tried.items() if ok == passed and excess is not None)
    if len(side) >= 2:
        first, second = side[:2] if passed else side[-2:]
        nearer, farther = tried[first][1], tried[second][1]
        if nearer > farther:
            return first + nearer * (second - first) / (nearer - farther)
        return None
    if side and slope and slope > 0:
        return side[0] + tried[side[0]][1] / slope
    return None


def slope_at(tried, answer):
    """The fall of the excess from answer - 1 to answer, or None where either is missing or it rises."""
    below, at = tried.get(answer - 1), tried.get(answer)
    if below is None or at is None or below[1] is None or at[1] is None or not below[1] > at[1]:
        return None
    return below[1] - at[1]


def _shown(tried):
    return ", ".join(f"{value} {'passes' if passed else 'fails'}" for value, (passed, _) in sorted(tried.items()))


def guess(found, i, j, first, second, curve=None):
    """(a start for point (i, j) of a table, a first step) from the points before it, whose index values are first[i]
    and second[j]. The table is taken as linear in curve(index value), or in the index value itself. Both neighbours
    give a plane; two before it in a row or column give a line; one gives its own value with a step of a quarter of
    the distance to it in index values. (None, None) for the first point."""
    def at(k, l):
        return found.get((k, l))

    bent = [[(curve or float)(value) for value in axis] for axis in (first, second)]
    # The step is a tenth of the move from the nearest point, about what such a guess misses by.
    if None not in (at(i, j - 1), at(i - 1, j), at(i - 1, j - 1)):
        start = at(i, j - 1) + at(i - 1, j) - at(i - 1, j - 1)
        return start, max(2, round(abs(start - at(i, j - 1)) / 10))
    for before, older, axis, k in ((at(i, j - 1), at(i, j - 2), bent[1], j), (at(i - 1, j), at(i - 2, j), bent[0], i)):
        if before is not None and older is not None:
            start = before + (before - older) / (axis[k - 1] - axis[k - 2]) * (axis[k] - axis[k - 1])
            return start, max(2, round(abs(start - before) / 10))
    for before, axis, k in ((at(i, j - 1), second, j), (at(i - 1, j), first, i)):
        if before is not None:
            return before, max(2, round((axis[k] - axis[k - 1]) / 4))
    return None, None
