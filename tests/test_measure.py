from pathlib import Path

import numpy
import pytest

from girsa import measure
from girsa.measure import MeasureError
from squares import lobe_of_q_high, tanh_inverter

CASES = Path(__file__).parent / "cases"


def step_right(threshold, supply=1.0, edge=1e-6):
    return [(0.0, supply), (threshold, supply), (threshold + edge, 0.0), (supply, 0.0)]


def step_left(threshold, supply=1.0, edge=1e-6):
    return [(supply, 0.0), (supply, threshold), (0.0, threshold + edge), (0.0, supply)]


def tanh_curve(gain, middle, points=801):
    inputs = numpy.linspace(0.0, 1.0, points)
    return inputs, 0.5 * (1 - numpy.tanh(gain * (inputs - middle)))


def test_step_inverters_give_the_known_square():
    assert measure.lobes(step_right(0.5), step_left(0.5)) == pytest.approx((0.5, 0.5), abs=1e-5)


@pytest.mark.parametrize("right_threshold, left_threshold, expected", [
    (0.6, 0.5, (0.5, 0.4)),
    (0.4, 0.5, (0.4, 0.5)),
    (0.5, 0.7, (0.3, 0.5)),
    (0.5, 0.3, (0.5, 0.3)),
])
def test_unequal_lobes_in_both_orders(right_threshold, left_threshold, expected):
    lobes = measure.lobes(step_right(right_threshold), step_left(left_threshold))
    assert lobes == pytest.approx(expected, abs=1e-5)


@pytest.mark.parametrize("gain, right_middle, left_middle", [(8.0, 0.5, 0.5), (5.0, 0.42, 0.55), (12.0, 0.6, 0.45)])
def test_smooth_butterfly_against_brute_force(gain, right_middle, left_middle):
    inputs, outputs = tanh_curve(gain, right_middle)
    right = list(zip(inputs, outputs))
    inputs, outputs = tanh_curve(gain, left_middle)
    left = list(zip(outputs, inputs))
    to_qb, to_q = tanh_inverter(gain, right_middle, 1.0), tanh_inverter(gain, left_middle, 1.0)
    expected = (lobe_of_q_high(to_q, to_qb, 1.0), lobe_of_q_high(to_qb, to_q, 1.0))
    assert min(expected) > 0.05
    assert measure.lobes(right, left) == pytest.approx(expected, abs=0.002)


def test_monostable_butterfly_has_no_lobe():
    inputs, outputs = tanh_curve(0.5, 0.5)
    flat = [(x, 0.9 + 0.05 * y) for x, y in zip(inputs, outputs)]
    mirrored = [(qb, q) for q, qb in flat]
    assert measure.lobes(flat, mirrored) == (0.0, 0.0)
    assert not measure.both_open(flat, mirrored)


def test_lobe_just_inside_and_just_past_the_rail():
    assert measure.lobes(step_right(0.5), step_left(0.999)) == pytest.approx((0.001, 0.5), abs=1e-5)
    assert measure.both_open(step_right(0.5), step_left(0.999))
    stuck_high = [(1.0, 0.0), (1.0, 1.0)]
    assert measure.lobes(step_right(0.5), stuck_high) == (0.0, 0.0)
    assert not measure.both_open(step_right(0.5), stuck_high)


def test_rising_curve_is_refused():
    with pytest.raises(MeasureError, match="rises"):
        measure.lobes([(0, 0), (0.5, 0.6), (1, 1)], step_left(0.5))
    with pytest.raises(MeasureError, match="two points"):
        measure.lobes([(0, 1)], step_left(0.5))


def test_first_crossing_interpolates_and_reports_none():
    sweep = [1.0, 0.8, 0.6, 0.4]
    assert measure.first_crossing(sweep, [1.0, 0.9, 0.2, 0.1], [0.1, 0.3, 0.8, 0.9]) == pytest.approx(0.8 - 0.2 * 0.6 / 1.2)
    assert measure.first_crossing(sweep, [1.0, 1.0, 1.0, 1.0], [0.0, 0.1, 0.2, 0.3]) is None
    with pytest.raises(MeasureError):
        measure.first_crossing(sweep, [1.0, 0.9], [0.1, 0.3])


def test_bisection_reaches_its_resolution_and_refuses_no_bracket():
    found = measure.bisect(lambda v: v >= 0.3141, 1.8, 0.02, 0.005, 12)
    assert 0.3141 <= found <= 0.3141 + 0.005
    with pytest.raises(MeasureError, match="bracket"):
        measure.bisect(lambda v: True, 1.8, 0.02, 0.005, 12)
    with pytest.raises(MeasureError, match="bracket"):
        measure.bisect(lambda v: False, 1.8, 0.02, 0.005, 12)
    with pytest.raises(MeasureError, match="steps"):
        measure.bisect(lambda v: v >= 0.3141, 1.8, 0.02, 0.005, 8)
    assert measure.bisect(lambda v: v >= 0.3141, 1.8, 0.02, 0.005, 9) <= 0.3141 + 0.005


def test_bisection_tries_an_end_only_when_it_never_left_it():
    tried = []

    def holds(threshold):
        def is_good(value):
            tried.append(value)
            return value >= threshold
        return is_good

    found = measure.bisect(holds(0.3141), 0.35, 0.3, 0.005, 4)
    assert 0.3141 <= found <= 0.3141 + 0.005
    assert len(tried) == 4 and 0.35 not in tried and 0.3 not in tried

    tried.clear()
    assert measure.bisect(holds(0.349), 0.35, 0.3, 0.005, 4) == 0.35
    assert len(tried) == 5 and tried[-1] == 0.35


TOP, FLOOR, STEP, RESOLUTION, LEVELS, HALVINGS = 1.8, 0.02, 0.05, 0.005, 37, 4


def holds_above(threshold):
    return lambda supply: supply >= threshold


def holds_outside_window(supply):
    return supply >= 0.2 and not 0.5 < supply < 0.9


def search(is_good, sweep=None, top=TOP, levels=LEVELS, halvings=HALVINGS):
    """The search's answer, the values it swept and the values it tried one at a time."""
    swept, tried = [], []

    def are_good(values):
        swept.extend(values)
        return map(sweep or is_good, values)

    def trial(value):
        tried.append(value)
        return is_good(value)

    found = measure.descend(are_good, trial, top, FLOOR, STEP, RESOLUTION, levels, halvings)
    return found, swept, tried


@pytest.mark.parametrize("top, threshold", [(1.8, 0.3141), (1.8, 0.35), (1.8, 1.76), (1.8, 0.03), (1.62, 0.4417), (1.98, 0.1234)])
def test_descent_reports_the_good_end_within_resolution(top, threshold):
    found, swept, tried = search(holds_above(threshold), top=top, levels=41)
    assert threshold <= found <= threshold + RESOLUTION
    assert found in swept + tried
    assert swept[0] == top and swept[-1] == FLOOR
    assert all(before - after == pytest.approx(STEP) for before, after in zip(swept[:-2], swept[1:-1]))
    assert 0 < swept[-2] - swept[-1] <= STEP + 1e-9


def test_descent_finds_a_closed_window_that_bisection_misses():
    found, _, _ = search(holds_outside_window)
    assert 0.9 <= found <= 0.9 + RESOLUTION
    assert measure.bisect(holds_outside_window, TOP, FLOOR, RESOLUTION, 12) < 0.5


def test_descent_refuses_a_cell_bad_at_the_top():
    with pytest.raises(MeasureError, match="bad already at its top, 1.8"):
        search(lambda supply: False)


def test_descent_refuses_a_cell_that_never_turns_bad():
    with pytest.raises(MeasureError, match="good all the way down to its floor, 0.02"):
        search(lambda supply: True)


def test_descent_just_inside_and_just_past_its_counts():
    assert search(holds_above(0.3141))[0] >= 0.3141
    with pytest.raises(MeasureError, match="37 values, more than 36"):
        search(holds_above(0.3141), levels=LEVELS - 1)
    with pytest.raises(MeasureError, match="did not reach 0.005 in 3 steps"):
        search(holds_above(0.3141), halvings=HALVINGS - 1)


def test_descent_refuses_trials_that_disagree_with_the_sweep():
    with pytest.raises(MeasureError, match="does not bracket: 0.3 is good"):
        search(holds_above(0.2), sweep=holds_above(0.32))
    with pytest.raises(MeasureError, match="does not bracket: 0.35 is not good"):
        search(holds_above(0.4), sweep=holds_above(0.32))


def test_descent_refuses_a_sweep_that_stops_short():
    with pytest.raises(MeasureError, match="no verdict for 1.65"):
        measure.descend(lambda values: [True] * 3, holds_above(0.3), TOP, FLOOR, STEP, RESOLUTION, LEVELS, HALVINGS)


def test_descent_reads_no_verdict_past_the_first_bad_value():
    def are_good(values):
        for value in values:
            yield value >= 0.3141
            assert value >= 0.3141, "the search read on past a bad value"

    found = measure.descend(are_good, holds_above(0.3141), TOP, FLOOR, STEP, RESOLUTION, LEVELS, HALVINGS)
    assert 0.3141 <= found <= 0.3141 + RESOLUTION


def test_supply_current_sums_into_the_cell():
    assert measure.supply_current([-20e-12, -2e-12, 1e-12, -3e-12]) == pytest.approx(24e-12)
    with pytest.raises(MeasureError):
        measure.supply_current([])


def test_table_reading_fails_on_bad_files(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_table(tmp_path / "absent.txt")
    with pytest.raises(MeasureError, match="not a number"):
        measure.read_table(CASES / "garbled_table.txt")
    with pytest.raises(MeasureError, match="values under"):
        measure.read_table(CASES / "short_row.txt")
    with pytest.raises(MeasureError, match="no rows"):
        measure.read_table(CASES / "header_only.txt")
    with pytest.raises(MeasureError, match="no column"):
        measure.column(measure.read_table(CASES / "write_sweep" / "write0.txt"), "v(xdut.x)")
