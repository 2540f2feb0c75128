from pathlib import Path

from girsa import measure
from girsa.measure import MeasureError

MARGIN = 0.05
SCHEMES = {"fixed": ("v(rbl_fixed)", "v(rblr_fixed)"), "replica": ("v(rbl_replica)", "v(rblr_replica)")}


def rising_time(time, values, level):
    """The first time that values rise through level, interpolated."""
    for i in range(1, len(time)):
        if values[i - 1] < level <= values[i]:
            return time[i - 1] + (time[i] - time[i - 1]) * (level - values[i - 1]) / (values[i] - values[i - 1])
    raise MeasureError(f"the signal never rises through {level:g} V")


def at(time, values, moments):
    return [measure.interpolate(time, values, moment) for moment in moments]


def window(moments, read0, read1, start, margin=MARGIN):
    """The first interval from start on where RBL lies at least margin above RBLR in a read of 0 and at least margin
    below it in a read of 1, as (open, close, closed) with times from start. closed is False when the interval is still
    open at the last moment, which is then its close."""
    if len(moments) != len(read0) or len(moments) != len(read1):
        raise MeasureError("the differences and their times differ in length")
    if any(later <= earlier for earlier, later in zip(moments, moments[1:])):
        raise MeasureError("the times do not rise")
    inside = [moment >= start and zero >= margin and one >= margin for moment, zero, one in zip(moments, read0, read1)]
    if True not in inside:
        raise MeasureError(f"the difference never reaches {margin * 1e3:g} mV for both values")
    first = inside.index(True)
    last = first
    while last + 1 < len(inside) and inside[last + 1]:
        last += 1
    closed = last + 1 < len(inside)
    return moments[first] - start, moments[last] - start, closed


def common(windows):
    """The interval shared by every (open, close) window, which must not be empty."""
    if not windows:
        raise MeasureError("no windows to intersect")
    opening, closing = max(one[0] for one in windows), min(one[1] for one in windows)
    if opening >= closing:
        raise MeasureError(f"the windows share no interval: the latest opens at {opening * 1e9:.3f} ns and the earliest "
                           f"closes at {closing * 1e9:.3f} ns")
    return opening, closing


def study(folder):
    tables = [measure.read_table(Path(folder) / name) for name in ("read0.txt", "read1.txt")]
    times = [measure.column(table, "time") for table in tables]
    end = min(one[-1] for one in times)
    moments = sorted({moment for one in times for moment in one if moment <= end})
    starts = [rising_time(one, measure.column(table, "v(rwl)"), measure.column(table, "v(rwl)")[-1] / 2)
              for one, table in zip(times, tables)]
    if abs(starts[0] - starts[1]) > 1e-12:
        raise MeasureError("the read word line rose at different times in the two reads")
    start = starts[0]

    figures = {}
    for scheme, (rbl, rblr) in SCHEMES.items():
        zero, one = ([a - b for a, b in zip(at(time, measure.column(table, rbl), moments),
                                             at(time, measure.column(table, rblr), moments))]
                     for time, table in zip(times, tables))
        opening, closing, closed = window(moments, zero, [-value for value in one], start)
        figures[f"{scheme}_open_ns"] = opening * 1e9
        figures[f"{scheme}_close_ns"] = closing * 1e9
        figures[f"{scheme}_closed"] = int(closed)
    sae = [rising_time(time, measure.column(table, "v(sae)"), measure.column(table, "v(rwl)")[-1] / 2)
           for time, table in zip(times, tables)]
    figures["replica_sae_ns"] = (max(sae) - start) * 1e9
    return figures
