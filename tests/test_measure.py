from pathlib import Path

import numpy
import pytest

from girsa import measure, post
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
        measure.column(measure.read_table(CASES / "write0.txt"), "v(xdut.x)")


def _write(folder, name, header, rows):
    (folder / name).write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def _leakage_files(folder, q0, q1):
    names = ["v-sweep", "v(xdut.q)", "v(xdut.qb)", "i(vdd)", "i(vbl)", "i(vblb)", "i(vrbl)"]
    _write(folder, "leak0.txt", names, [[0, 0.0, 1.8, -q0 * 0.7, -q0 * 0.1, -q0 * 0.1, -q0 * 0.1]])
    _write(folder, "leak1.txt", names, [[0, 1.8, 0.0, -q1 * 0.7, -q1 * 0.1, -q1 * 0.1, -q1 * 0.1]])


@pytest.mark.parametrize("q0, q1", [(30e-12, 20e-12), (20e-12, 30e-12)])
def test_leakage_takes_the_worse_state_in_both_orders(tmp_path, q0, q1):
    _leakage_files(tmp_path, q0, q1)
    figures = post.leakage(tmp_path)
    assert figures["cell_pa"] == pytest.approx(30.0)
    assert figures["leak_q0_pa"] == pytest.approx(q0 * 1e12)


def test_leakage_refuses_a_cell_in_the_wrong_state(tmp_path):
    _leakage_files(tmp_path, 30e-12, 20e-12)
    (tmp_path / "leak1.txt").write_text((tmp_path / "leak0.txt").read_text())
    with pytest.raises(MeasureError, match="q high"):
        post.leakage(tmp_path)


def _write_files(folder, zero_at, one_at, supply=1.8, points=181):
    for name, bitline, level, start_high in (("write0.txt", "v(bl)", zero_at, True), ("write1.txt", "v(blb)", one_at, False)):
        rows = []
        for i in range(points):
            swept = supply * (1 - i / (points - 1))
            flipped = level is not None and swept < level
            high = start_high != flipped
            rows.append([swept, swept, supply if high else 0.1, 0.1 if high else supply])
        _write(folder, name, ["v-sweep", bitline, "v(xdut.q)", "v(xdut.qb)"], rows)


@pytest.mark.parametrize("zero_at, one_at", [(0.72, 0.54), (0.54, 0.72)])
def test_write_trip_takes_the_worse_direction_in_both_orders(tmp_path, zero_at, one_at):
    _write_files(tmp_path, zero_at, one_at)
    figures = post.write(tmp_path)
    assert figures["trip_pct"] == pytest.approx(30.0, abs=0.6)
    assert figures["trip0_pct"] == pytest.approx(100 * zero_at / 1.8, abs=0.6)


def test_write_trip_is_zero_when_the_cell_never_flips(tmp_path):
    _write_files(tmp_path, 0.72, None)
    assert post.write(tmp_path)["trip_pct"] == 0.0


def test_write_trip_is_full_when_the_state_is_lost_before_the_bitline_moves(tmp_path):
    _write_files(tmp_path, 0.72, 0.54)
    lines = (tmp_path / "write0.txt").read_text().splitlines()
    lost = "1.800000000e+00 1.800000000e+00 1.000000000e-01 1.800000000e+00"
    (tmp_path / "write0.txt").write_text("\n".join([lines[0], lines[1], lost, *lines[2:]]) + "\n")
    figures = post.write(tmp_path)
    assert figures["trip0_pct"] == pytest.approx(100.0)
    assert figures["trip_pct"] == pytest.approx(30.0, abs=0.6)


def test_write_trip_refuses_a_cell_that_starts_in_the_wrong_state(tmp_path):
    _write_files(tmp_path, 0.72, 0.54)
    (tmp_path / "write1.txt").write_text((tmp_path / "write0.txt").read_text().replace("v(bl)", "v(blb)"))
    with pytest.raises(MeasureError, match="q low"):
        post.write(tmp_path)


def test_write_trip_from_a_real_sweep():
    figures = post.write(CASES)
    for name, bitline, high in (("write0.txt", "v(bl)", True), ("write1.txt", "v(blb)", False)):
        table = measure.read_table(CASES / name)
        rows = list(zip(table[bitline], table["v(xdut.q)"], table["v(xdut.qb)"]))
        flipped = next(i for i, (_, q, qb) in enumerate(rows) if (q > qb) != high)
        level = figures[f"trip{int(not high)}_pct"] / 100 * rows[0][0]
        assert rows[flipped][0] <= level <= rows[flipped - 1][0]
    assert figures["trip_pct"] == min(figures["trip0_pct"], figures["trip1_pct"])


def test_post_fails_on_missing_files(tmp_path, capsys):
    for bench in ("hold", "write", "leakage"):
        assert post.main([bench, str(tmp_path)]) == 1
    assert post.main(["absent"]) == 2
    assert "= " not in capsys.readouterr().out
