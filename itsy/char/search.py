from itsy import ItsyError

MOST_TRIES = 30


def least_passing(passes, start, step, most=MOST_TRIES):
    """(the least whole number that passes, {tried: whether it passed}), where every number above a passing one
    passes too. The search steps out from start, doubling its step until the answer is bracketed, then halves the
    bracket down to 1."""
    tried = {}

    def test(value):
        if value not in tried:
            if len(tried) == most:
                raise ItsyError(f"no bracket within {most} tries from {start}: {_shown(tried)}")
            tried[value] = bool(passes(value))
        return tried[value]

    step = max(1, int(step))
    value = round(start)
    if test(value):
        high = value
        while test(high - step):
            high -= step
            step *= 2
        low = high - step
    else:
        low = value
        while not test(low + step):
            low += step
            step *= 2
        high = low + step
    while high - low > 1:
        middle = (low + high) // 2
        if test(middle):
            high = middle
        else:
            low = middle
    return high, tried


def _shown(tried):
    return ", ".join(f"{value} {'passes' if passed else 'fails'}" for value, passed in sorted(tried.items()))


def guess(found, i, j, first, second):
    """(a start for point (i, j) of a table, a first step) from the points before it, whose index values are first[i]
    and second[j] in ps. Both neighbours give a plane; two before it in a row or column give a line; one gives its
    own value with a step of a quarter of the distance to it. (None, None) for the first point."""
    def at(k, l):
        return found.get((k, l))

    # The step is a tenth of the move from the nearest point, about what such a guess misses by.
    if None not in (at(i, j - 1), at(i - 1, j), at(i - 1, j - 1)):
        start = at(i, j - 1) + at(i - 1, j) - at(i - 1, j - 1)
        return start, max(2, round(abs(start - at(i, j - 1)) / 10))
    for before, older, axis, k in ((at(i, j - 1), at(i, j - 2), second, j), (at(i - 1, j), at(i - 2, j), first, i)):
        if before is not None and older is not None:
            start = before + (before - older) / (axis[k - 1] - axis[k - 2]) * (axis[k] - axis[k - 1])
            return start, max(2, round(abs(start - before) / 10))
    for before, axis, k in ((at(i, j - 1), second, j), (at(i - 1, j), first, i)):
        if before is not None:
            return before, max(2, round((axis[k] - axis[k - 1]) / 4))
    return None, None
