from bisect import bisect_left
import math
from pathlib import Path


class MeasureError(Exception):
    pass


def read_table(path):
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file; did the simulation run?") from None
    if len(lines) < 2:
        raise MeasureError(f"{path}: no rows of data")
    names, rows = lines[0], lines[1:]
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise MeasureError(f"{path}: a column name appears twice")
    for number, row in enumerate(rows, 2):
        if len(row) != len(names):
            raise MeasureError(f"{path}:{number}: {len(row)} values under {len(names)} names")
        for name, word in zip(names, row):
            try:
                value = float(word)
            except ValueError:
                raise MeasureError(f"{path}:{number}: {word!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {name} is {word}")
            columns[name].append(value)
    return columns


def column(table, name):
    for key, values in table.items():
        if key.lower() == name.lower():
            return values
    raise MeasureError(f"no column {name} among {', '.join(table)}")


def interpolate(xs, ys, x):
    if not xs[0] <= x <= xs[-1]:
        raise MeasureError(f"{x:g} lies outside {xs[0]:g} to {xs[-1]:g}")
    i = min(max(bisect_left(xs, x) - 1, 0), len(xs) - 2)
    low, high = xs[i], xs[i + 1]
    return ys[i] if high == low else ys[i] + (ys[i + 1] - ys[i]) * (x - low) / (high - low)


def _along_diagonals(points, rising):
    """(x - y, x + y) of a transfer curve, ordered by x - y, which must be monotonic along the curve."""
    pairs = [(x - y, x + y) for x, y in points]
    if not rising:
        pairs.reverse()
    for (first, _), (second, _) in zip(pairs, pairs[1:]):
        if second < first:
            raise MeasureError("a transfer curve rises somewhere, so it is no inverter's")
    return [pair[0] for pair in pairs], [pair[1] for pair in pairs]


def lobes(right, left):
    """Sides of the largest squares in the two lobes of a butterfly, as (lobe of q low, lobe of q high).

    right holds (q, qb) points with q forced, so qb = f(q); left holds (q, qb) points with qb forced, so q = g(qb).
    Each curve is cut by the lines q - qb = c, and a square's diagonal lies on one of them (Seevinck's rotated axes).
    A lobe is a run of diagonals on which the curves keep their order between two crossings; where there is none, it
    counts as 0. Each curve is first extended flat past both rails, as an inverter's output stays there, so that a
    stable state at a rail gives a crossing inside the common range of diagonals.
    """
    if len(right) < 2 or len(left) < 2:
        raise MeasureError("a transfer curve needs at least two points")
    right = sorted(right)
    left = sorted(left, key=lambda point: point[1])
    span = max(abs(value) for point in right + left for value in point) or 1.0
    right = [(right[0][0] - span, right[0][1]), *right, (right[-1][0] + span, right[-1][1])]
    left = [(left[0][0], left[0][1] - span), *left, (left[-1][0], left[-1][1] + span)]
    right_c, right_t = _along_diagonals(right, True)
    left_c, left_t = _along_diagonals(left, False)
    low, high = max(right_c[0], left_c[0]), min(right_c[-1], left_c[-1])
    if not low < high:
        raise MeasureError("the two transfer curves share no diagonal")
    cuts = sorted({c for c in right_c + left_c if low <= c <= high})
    gaps = [(interpolate(right_c, right_t, c) - interpolate(left_c, left_t, c)) / 2 for c in cuts]

    found = {1: 0.0, -1: 0.0}
    start = 0
    for i in range(1, len(gaps) + 1):
        if i < len(gaps) and (gaps[i] > 0) == (gaps[start] > 0) and gaps[i] != 0:
            continue
        sign = 1 if gaps[start] > 0 else -1
        if start > 0 and i < len(gaps):
            found[sign] = max(found[sign], max(sign * gap for gap in gaps[start:i]))
        start = i
    return found[1], found[-1]


def both_open(right, left):
    return min(lobes(right, left)) > 0


def first_crossing(sweep, first, second):
    """The sweep value where first - second first changes sign, linearly interpolated, or None."""
    if not len(sweep) == len(first) == len(second) or len(sweep) < 2:
        raise MeasureError("a crossing needs columns of one length, two values or more")
    start = first[0] - second[0]
    if start == 0:
        return sweep[0]
    for i in range(1, len(sweep)):
        now = first[i] - second[i]
        if now == 0 or (now > 0) != (start > 0):
            before = first[i - 1] - second[i - 1]
            return sweep[i - 1] + (sweep[i] - sweep[i - 1]) * before / (before - now)
    return None


def bisect(is_good, good, bad, resolution, steps):
    """The good end of a bisection between a good and a bad value, to within resolution, in at most steps trials.

    The ends are taken as given while the bisection moves away from them. An end that it never left is tried once at
    the close, so a caller that found both ends by other means pays for neither, and a wrong bracket is still refused.
    """
    first_good, first_bad = good, bad
    for _ in range(steps):
        if abs(good - bad) <= resolution:
            break
        middle = (good + bad) / 2
        if is_good(middle):
            good = middle
        else:
            bad = middle
    if abs(good - bad) > resolution:
        raise MeasureError(f"the search did not reach {resolution:g} in {steps} steps")
    if good == first_good and not is_good(good):
        raise MeasureError(f"the search does not bracket: {good:g} is not good")
    if bad == first_bad and is_good(bad):
        raise MeasureError(f"the search does not bracket: {bad:g} is good")
    return good


def descend(are_good, is_good, top, floor, step, resolution, steps, halvings):
    """The lowest good value found going down from top: the first bad value of a sweep in equal steps from top to
    floor, at most steps values, and then a bisection of the step above it in at most halvings trials.

    are_good takes the list of sweep values and gives a verdict for each, lazily if it likes, as the search reads none
    past the first bad one. Nothing below that value is looked at, so a bad window wider than a step is found wherever
    it lies.
    """
    if not (step > 0 and top > floor):
        raise MeasureError(f"no sweep from {top:g} down to {floor:g} in steps of {step:g}")
    count = math.ceil(round((top - floor) / step, 9))
    values = [top - k * step for k in range(count)] + [floor]
    if len(values) > steps:
        raise MeasureError(f"the sweep from {top:g} to {floor:g} in steps of {step:g} takes {len(values)} values, more than {steps}")

    verdicts = iter(are_good(values))
    above = None
    for value in values:
        verdict = next(verdicts, None)
        if verdict is None:
            raise MeasureError(f"the sweep gave no verdict for {value:g}")
        if not verdict:
            if above is None:
                raise MeasureError(f"the sweep is bad already at its top, {top:g}")
            return bisect(is_good, above, value, resolution, halvings)
        above = value
    raise MeasureError(f"the sweep is good all the way down to its floor, {floor:g}")


def supply_current(currents):
    """Current drawn from the supply and bitline sources, from ngspice's source currents, which flow into the + node."""
    if not currents:
        raise MeasureError("no source currents")
    return -sum(currents)
