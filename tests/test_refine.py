import dataclasses
import io
import math
from pathlib import Path

import numpy
import pytest

from girsa import cell, refine, sizing, spice
from girsa.refine import Point, Row, Trial

ROOT = Path(__file__).resolve().parent.parent
HOT = Point("ss", 125.0, 1.62)
COLD = Point("ss", -40.0, 1.62)
AREA = Row("cell_area", "sram10t_cell.area_um2", 15.0, False, 0.0, (), "um2")
TRIP = Row("write_trip", "write.trip_pct", 20.0, True, 10.0, (HOT, COLD), "% of VDD")
RETENTION = Row("retention", "retention.drv_mv", 700.0, False, 160.0, (HOT, COLD), "mV")


def minimum():
    return {one.name: sizing.Size(0.42, 0.15) for one in cell.DEVICES}


def trial(trips, retentions, area=11.0, error=""):
    figures = {("write_trip", point): value for point, value in zip((HOT, COLD), trips)}
    figures |= {("retention", point): value for point, value in zip((HOT, COLD), retentions)}
    return Trial(minimum(), area=area, figures=figures, error=error)


def test_a_trial_just_inside_every_limit_is_feasible_and_scores_its_area():
    feasible, _, _, objective = refine.standing(trial((30.001, 31), (539.9, 500), 14.999), [TRIP, RETENTION], AREA)
    assert feasible and objective == 14.999


@pytest.mark.parametrize("trips, retentions, area, row", [
    ((29.999, 31), (500, 500), 11.0, "write_trip"),
    ((31, 29.999), (500, 500), 11.0, "write_trip"),
    ((31, 31), (540.1, 500), 11.0, "retention"),
    ((31, 31), (500, 540.1), 11.0, "retention"),
    ((31, 31), (500, 500), 15.001, "cell_area"),
])
def test_a_trial_just_past_a_limit_and_margin_is_infeasible(trips, retentions, area, row):
    feasible, least, left, objective = refine.standing(trial(trips, retentions, area), [TRIP, RETENTION], AREA)
    assert not feasible and least == row and left < 0
    assert objective > refine.INFEASIBLE > area


@pytest.mark.parametrize("trips, retentions, worst", [
    ((32, 35), (400, 520), "retention"),
    ((35, 32), (520, 400), "retention"),
    ((31, 35), (400, 400), "write_trip"),
    ((35, 31), (400, 400), "write_trip"),
])
def test_the_row_with_least_margin_left_is_reported_in_either_order(trips, retentions, worst):
    _, least, left, _ = refine.standing(trial(trips, retentions), [TRIP, RETENTION], AREA)
    assert least == worst
    assert left == pytest.approx(1.0 if worst == "write_trip" else 20.0)


def test_the_worst_figure_of_a_row_is_the_least_for_a_floor_and_the_greatest_for_a_ceiling():
    for values in ((25.0, 35.0), (35.0, 25.0)):
        assert TRIP.worst(values) == 25.0
        assert RETENTION.worst(values) == 35.0


def test_more_shortfall_scores_worse():
    rows = [TRIP, RETENTION]
    near = refine.standing(trial((29, 31), (500, 500)), rows, AREA)[3]
    far = refine.standing(trial((22, 31), (500, 500)), rows, AREA)[3]
    assert refine.INFEASIBLE < near < far < refine.FAILED


def test_a_failed_run_is_infeasible_and_scores_worst():
    feasible, least, left, objective = refine.standing(trial((40, 40), (300, 300), error="ngspice failed"), [TRIP], AREA)
    assert not feasible and least is None and left == -math.inf and objective == refine.FAILED


def test_a_missing_figure_is_infeasible_and_never_a_pass():
    partial = trial((40, 40), (300, 300))
    del partial.figures[("retention", COLD)]
    assert refine.standing(partial, [TRIP, RETENTION], AREA)[3] == refine.FAILED
    assert refine.standing(trial((40, 40), (300, 300), area=math.nan), [TRIP], AREA)[3] == refine.FAILED


def test_a_garbled_ngspice_run_leaves_the_trial_with_an_error(tmp_path, monkeypatch):
    def garbled(folder, deck, name="deck.sp"):
        Path(folder, "write0.txt").write_text("v(vdd) v(bl)\n1.62 banana\n")
        return ""

    monkeypatch.setattr(spice, "run", garbled)
    done = refine.evaluate(Trial(minimum()), cell.NAME, [TRIP], tmp_path)
    assert done.error and not done.figures
    assert refine.standing(done, [TRIP], AREA)[3] == refine.FAILED


def test_a_sizing_the_generator_refuses_leaves_the_trial_with_an_error(tmp_path, monkeypatch):
    def refused(sizes):
        raise ValueError("the generator cannot draw this sizing")

    monkeypatch.setattr(refine, "area_of", lambda name, sizes: refused(sizes))
    done = refine.evaluate(Trial(minimum()), cell.NAME, [TRIP], tmp_path)
    assert "cannot draw" in done.error


def test_widening_adds_the_worst_point_of_a_checked_trial_once():
    book = refine.Search(cell.NAME, [TRIP, RETENTION], AREA, "unused")
    assert book.widen(trial((33, 31), (450, 520))) == ["write_trip", "retention"]
    assert book.chosen == {"write_trip": [COLD], "retention": [COLD]}
    assert book.widen(trial((30, 31), (530, 520))) == ["write_trip", "retention"]
    assert book.chosen == {"write_trip": [COLD, HOT], "retention": [COLD, HOT]}
    assert book.widen(trial((35, 36), (400, 410))) == []
    assert book.widen(trial((36, 35), (400, 410), error="ngspice failed")) == []


def fake_check(book, verdicts):
    def check(sizes):
        return trial(*verdicts[refine.key(sizes)])
    book.check = check


def test_the_pick_takes_the_smallest_trial_that_also_passes_every_point():
    book = refine.Search(cell.NAME, [TRIP], AREA, "unused")
    sizes = [{**minimum(), "MPL": sizing.Size(0.42 + 0.005 * k, 0.15)} for k in range(3)]
    for k, area in enumerate((10.5, 10.0, 11.0)):
        book.note(Trial(sizes[k], area=area, figures={("write_trip", HOT): 35, ("write_trip", COLD): 35}), [TRIP])
    fake_check(book, {refine.key(sizes[0]): ((35, 35), (0, 0), 10.5), refine.key(sizes[1]): ((35, 25), (0, 0), 10.0),
                      refine.key(sizes[2]): ((35, 35), (0, 0), 11.0)})
    assert refine.pick(book, 3).area == 10.5
    assert refine.pick(book, 1) is None


def test_the_bookkeeping_counts_runs_to_the_first_feasible_and_to_the_best_trial():
    book = refine.Search(cell.NAME, [TRIP], AREA, "unused")
    for area, value, runs in ((12.0, 25, 5), (11.0, 35, 7), (12.5, 36, 3), (10.5, 40, 4)):
        book.note(Trial(minimum(), area=area, runs=runs, figures={("write_trip", HOT): value, ("write_trip", COLD): value}), [TRIP])
    assert book.runs == 19 and book.first_feasible_runs == 12 and book.best_runs == 19
    assert book.best[0].area == 10.5


def test_the_space_maps_grid_steps_to_sizes_and_back():
    start = minimum()
    space = refine.Space(cell.NAME, start)
    assert len(space.bounds) == 8 and space.bounds[0] == (84, 336) and space.bounds[1] == (30, 200)
    vector = numpy.array([100, 40, 84, 30, 200, 60, 84, 30], dtype=float)
    sizes = space.sizes(vector)
    assert sizes["MPL"] == sizes["MPR"] == sizing.Size(0.5, 0.2)
    assert sizes["MTL"] == sizes["MTR"] == sizing.Size(1.0, 0.3)
    assert sizes["MRS"] == start["MRS"]
    assert list(space.vector(sizes)) == list(vector)
    drawn = space.random(3)
    assert all(low <= value <= high for value, (low, high) in zip(drawn, space.bounds))
    assert list(drawn) == list(space.random(3))


def test_the_rows_come_from_the_specification_at_its_points():
    rows = {row.name: row for row in refine.spec_rows()}
    assert {"hold_snm", "write_trip", "retention", "leakage", "crossing_fs_write", "crossing_fs_retention",
            "assisted_write", "open_tail"} <= set(rows)
    assert all(point.vdd == 1.8 for point in rows["hold_snm"].points)
    assert Point("fs", 125.0, 1.62) in rows["crossing_fs_write"].points
    assert rows["leakage"].points == (Point("tt", 27.0, 1.8),)
    six = {row.name for row in refine.spec_rows(cell.SIX_T)}
    assert "assisted_write" not in six and "open_tail" not in six and "read_stability" in six


def test_the_written_sizing_names_its_command_and_loads(tmp_path):
    book = refine.Search(cell.NAME, [TRIP, RETENTION], AREA, "unused")
    done = trial((33, 31), (450, 520), 10.9)
    text = refine.text(book, done, "girsa refine --start build/start.toml --seed 1", "build/start.toml")
    assert text.splitlines()[0] == "# written by girsa refine --start build/start.toml --seed 1"
    path = tmp_path / "refined.toml"
    path.write_text(text)
    assert sizing.load(path) == done.sizes
    assert 'retention = { kept = 160, worst = 520, at = "ss -40 C 1.62 V", unit = "mV" }' in text


@pytest.mark.parametrize("row", refine.spec_rows() + refine.spec_rows(cell.SIX_T), ids=lambda row: row.name)
def test_every_row_passes_just_inside_its_target_and_fails_just_past_it(row):
    step = 1e-3 * (row.scale or 1)
    for offset, meets in ((step, True), (-step, False)):
        value = row.target + offset if row.high else row.target - offset
        done = Trial(minimum(), area=11.0, figures={(row.name, point): value for point in row.points})
        assert refine.standing(done, [row], AREA)[0] is meets


def test_a_failed_ngspice_run_leaves_the_trial_with_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(refine.netlist, "cell_text", lambda sizes, source, name: ".subckt sram10t_cell a\n"
                        "xbad a a a a nokit_nfet w=1 l=1\n.ends\n")
    point = Point("tt", 27.0, 1.8)
    done = refine.evaluate(Trial(minimum()), cell.NAME, [dataclasses.replace(TRIP, points=(point,))], tmp_path)
    assert "ngspice failed" in done.error and not done.figures
    assert refine.standing(done, [TRIP], AREA)[0] is False


def test_the_first_population_spreads_around_the_start_within_the_bounds():
    space = refine.Space(cell.NAME, minimum())
    first = space.vector(minimum())
    members = space.population(first, 32, 1)
    assert members.shape == (32, 8) and list(members[0]) == list(first)
    assert all(low <= value <= high for member in members for value, (low, high) in zip(member, space.bounds))
    assert (members == numpy.round(members)).all() and len({tuple(member) for member in members}) > 16
    assert (members == space.population(first, 32, 1)).all()


def test_moves_stay_within_the_bounds():
    space = refine.Space(cell.NAME, minimum())
    at_minimum = refine.moves(space, space.vector(minimum()), 4)
    assert len(at_minimum) == 8 and all((vector >= space.vector(minimum())).all() for vector in at_minimum)
    middle = numpy.array([200, 100] * 4, dtype=float)
    assert len(refine.moves(space, middle, 4)) == 16


PATTERN_START = [84, 70, 84, 30, 84, 30, 84, 30]


class ScoredBook(refine.Search):
    """A search whose trials score the sum of their pull-up length steps while that length is at least 40 steps."""

    def __init__(self, space, start):
        super().__init__(cell.NAME, [], None, "unused")
        self.space = space
        vector = numpy.array(start, dtype=float)
        self.trials.append((Trial(space.sizes(vector)), [], True, float(vector.sum())))
        self.best = self.trials[-1]

    def batch(self, sizings):
        scores = []
        for sizes in sizings:
            vector = self.space.vector(sizes)
            score = float(vector.sum()) if vector[1] >= 40 else refine.INFEASIBLE + 40 - vector[1]
            self.trials.append((Trial(sizes), [], score < refine.INFEASIBLE, score))
            scores.append(score)
        return scores

    def check(self, sizes):
        return Trial(sizes)


def test_the_pattern_search_walks_down_to_the_edge_of_the_feasible_region():
    space = refine.Space(cell.NAME, minimum())
    book = ScoredBook(space, PATTERN_START)
    out = io.StringIO()
    refine.polish(book, space, 20, out)
    best = min((entry for entry in book.trials if entry[2]), key=lambda entry: entry[3])
    assert space.vector(best[0].sizes)[1] == 40
    assert out.getvalue().count("polish round") <= 20


def test_the_pattern_search_stops_after_its_rounds():
    space = refine.Space(cell.NAME, minimum())
    book = ScoredBook(space, PATTERN_START)
    refine.polish(book, space, 1, io.StringIO())
    assert len(book.trials) == 1 + 9
