import pytest

from girsa import cell, sizing, start
from girsa.predict import PredictError


def test_bounds_match_a_hand_calculation():
    # 2 * 0.45 * (1.8 - 0.675) / 0.9 ** 2 = 1.25, and 3 * 2 * 0.45 * 1.125 / 1.35 ** 2 = 1.6667
    assert start.read_bound(1.8, 0.45) == pytest.approx(1.25)
    assert start.write_bound(1.8, 0.45, -0.45, 3.0) == pytest.approx(1.6667, abs=1e-4)


def test_first_sizing_widens_only_the_pull_downs_and_tails():
    sizes = start.first_sizing(1.8, 0.45, -0.45, 3.0)

    # a pair of equal width W at 0.15 um acts as W / 0.3, and (0.42 / 0.15) / 1.25 = 2.24 needs W = 0.672 um
    assert sizes["MNL"] == sizes["MTR"] == sizing.Size(0.675, 0.15)
    assert {name for name, size in sizes.items() if size != start.MINIMUM} == {"MNL", "MNR", "MTL", "MTR"}
    assert start.aspect(sizes["MAL"]) / start.effective(sizes["MNL"], sizes["MTL"]) <= start.read_bound(1.8, 0.45)
    assert set(sizes) == {one.name for one in cell.DEVICES}


@pytest.mark.parametrize("ratio, refused", [(1.8, False), (1.79, True)])
def test_a_pull_up_just_past_the_write_bound_is_refused(ratio, refused):
    # the bound is 0.5556 times the mobility ratio here, so 1.8 gives exactly 1 and 1.79 gives 0.994
    if refused:
        with pytest.raises(PredictError, match="too strong"):
            start.first_sizing(1.8, 0.45, -0.45, ratio)
    else:
        assert start.first_sizing(1.8, 0.45, -0.45, ratio)["MPL"] == start.MINIMUM


def test_a_pull_down_wider_than_girsa_accepts_is_refused():
    with pytest.raises(PredictError, match="above the 1.68 um"):
        start.first_sizing(1.8, 0.2, -0.45, 4.0)


@pytest.mark.parametrize("vdd, vtn", [(1.8, 0.9), (1.8, 0.0), (1.8, -0.1)])
def test_a_threshold_that_gives_no_bound_is_refused(vdd, vtn):
    with pytest.raises(PredictError, match="no read bound"):
        start.read_bound(vdd, vtn)


def test_threshold_and_mobility_come_from_the_minimum_entry():
    table = {"corner": "tt", "temps": {"27": {"nfet": [{"w": 0.84, "l": 0.15, "vt_linear": 0.6, "mobility": 1e-4},
                                                      {"w": 0.42, "l": 0.15, "vt_linear": 0.7, "mobility": 3e-4}]}}}
    assert start.measured(table, "nfet", 27) == [0.7, 3e-4]


@pytest.mark.parametrize("entry", [{"w": 0.84, "l": 0.15, "vt_linear": 0.6, "mobility": 1e-4},
                                   {"w": 0.42, "l": 0.15, "vt_linear": 0.6},
                                   {"w": 0.42, "l": 0.15, "vt_linear": "low", "mobility": 1e-4}])
def test_a_table_without_the_minimum_device_is_refused(entry):
    with pytest.raises(PredictError, match="refit it with girsa fit"):
        start.measured({"corner": "tt", "temps": {"27": {"nfet": [entry]}}}, "nfet", 27)
