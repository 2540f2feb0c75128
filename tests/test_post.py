import os
import subprocess
import sys
from pathlib import Path

import pytest

from girsa import measure, post
from girsa.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def write_table(folder, name, header, rows):
    text = " ".join(header) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n"
    (folder / name).write_text(text)


def run_post(bench, folder, supply=None):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if supply is not None:
        environment["SIGNOFF_VDD"] = supply
    return subprocess.run([sys.executable, "-m", "girsa.post", bench, str(folder)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def assert_refused(done):
    assert done.returncode != 0
    assert done.stdout == ""
    lines = done.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("girsa.post "), done.stderr


def butterfly_files(folder, supply=1.8, forced_to=None, points=11):
    top = supply if forced_to is None else forced_to
    right, left = [], []
    for i in range(points):
        level = top * i / (points - 1)
        other = supply if level < supply / 2 else 0.0
        right.append([level, supply, level, other])
        left.append([level, supply, other, level])
    write_table(folder, "right.txt", ["v-sweep", "v(vdd)", "v(xdut.q)", "v(xdut.qb)"], right)
    write_table(folder, "left.txt", ["v-sweep", "v(vdd)", "v(xdut.q)", "v(xdut.qb)"], left)


def test_hold_reads_a_full_butterfly():
    figures = post.hold(CASES / "hold_good", 1.8)
    assert figures["snm_mv"] == pytest.approx(620, abs=1)
    assert figures["snm_mv"] == min(figures["lobe_q0_mv"], figures["lobe_q1_mv"])


def test_hold_refuses_a_sweep_stopped_at_half_the_supply():
    with pytest.raises(MeasureError, match="runs from 0 to 0.9 V, not from 0 to 1.8 V"):
        post.hold(CASES / "hold_half_sweep")


def test_hold_refuses_a_sweep_run_at_half_the_supply():
    with pytest.raises(MeasureError, match="right.txt ran at 0.9 V and left.txt at 1.8 V"):
        post.hold(CASES / "hold_half_supply")
    with pytest.raises(MeasureError, match="ran at 0.9 V, not at the bench's 1.8 V"):
        post.hold(CASES / "hold_half_supply", 1.8)


@pytest.mark.parametrize("levels", [{"a.txt": 1.8, "b.txt": 1.7979}, {"a.txt": 1.7979, "b.txt": 1.8},
                                    {"a.txt": 1.8, "b.txt": 1.8, "c.txt": 1.62}])
def test_tables_must_share_one_supply(levels):
    with pytest.raises(MeasureError, match="ran at"):
        post.one_supply(levels)


def test_tables_within_a_thousandth_share_a_supply():
    assert post.one_supply({"a.txt": 1.8, "b.txt": 1.7983}) == 1.8


def test_hold_refuses_both_sweeps_at_another_supply_than_the_bench(tmp_path):
    butterfly_files(tmp_path, supply=1.62)
    assert post.hold(tmp_path, 1.62)["snm_mv"] > 0
    with pytest.raises(MeasureError, match="not at the bench's 1.8 V"):
        post.hold(tmp_path, 1.8)


@pytest.mark.parametrize("short, accepted", [(0.0099, True), (0.0101, False)])
def test_hold_sweep_end_just_inside_and_just_past_its_tolerance(tmp_path, short, accepted):
    butterfly_files(tmp_path, forced_to=1.8 * (1 - short))
    if accepted:
        post.hold(tmp_path, 1.8)
    else:
        with pytest.raises(MeasureError, match="runs from"):
            post.hold(tmp_path, 1.8)


@pytest.mark.parametrize("off, accepted", [(0.0009, True), (0.0011, False)])
def test_hold_supply_just_inside_and_just_past_its_tolerance(tmp_path, off, accepted):
    butterfly_files(tmp_path, supply=1.8 * (1 + off))
    if accepted:
        post.hold(tmp_path, 1.8)
    else:
        with pytest.raises(MeasureError, match="not at the bench's 1.8 V"):
            post.hold(tmp_path, 1.8)


def test_hold_refuses_a_sweep_that_turns_back(tmp_path):
    butterfly_files(tmp_path)
    lines = (tmp_path / "left.txt").read_text().splitlines()
    lines[3], lines[4] = lines[4], lines[3]
    (tmp_path / "left.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="turns back"):
        post.hold(tmp_path, 1.8)


def test_hold_refuses_a_supply_that_moves(tmp_path):
    butterfly_files(tmp_path)
    text = (tmp_path / "right.txt").read_text().splitlines()
    words = text[5].split()
    words[1] = "1.7"
    text[5] = " ".join(words)
    (tmp_path / "right.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError, match="supply moved"):
        post.hold(tmp_path, 1.8)


def leakage_files(folder, q0, q1, supply=1.8):
    names = ["xdut.qb", "v(vdd)", "v(xdut.q)", "v(xdut.qb)", "i(vdd)", "i(vbl)", "i(vblb)", "i(vrbl)"]
    write_table(folder, "leak0.txt", names, [[supply, supply, 0.0, supply, -q0 * 0.7, -q0 * 0.1, -q0 * 0.1, -q0 * 0.1]])
    write_table(folder, "leak1.txt", names, [[0.0, supply, supply, 0.0, -q1 * 0.7, -q1 * 0.1, -q1 * 0.1, -q1 * 0.1]])


@pytest.mark.parametrize("q0, q1", [(30e-12, 20e-12), (20e-12, 30e-12)])
def test_leakage_takes_the_worse_state_in_both_orders(tmp_path, q0, q1):
    leakage_files(tmp_path, q0, q1)
    figures = post.leakage(tmp_path, 1.8)
    assert figures["cell_pa"] == pytest.approx(30.0)
    assert figures["leak_q0_pa"] == pytest.approx(q0 * 1e12)


def test_leakage_refuses_a_cell_in_the_wrong_state(tmp_path):
    leakage_files(tmp_path, 30e-12, 20e-12)
    (tmp_path / "leak1.txt").write_text((tmp_path / "leak0.txt").read_text())
    with pytest.raises(MeasureError, match="q high"):
        post.leakage(tmp_path)


def test_leakage_refuses_currents_of_the_wrong_sign():
    with pytest.raises(MeasureError, match="leak0.txt: the cell gives 24.5 pA back"):
        post.leakage(CASES / "leakage_wrong_sign")


def test_leakage_refuses_one_state_of_the_wrong_sign_beside_a_normal_one():
    with pytest.raises(MeasureError, match="leak1.txt: the cell gives 24.5 pA back"):
        post.leakage(CASES / "leakage_one_wrong_sign")


@pytest.mark.parametrize("q1, accepted", [(1e-18, True), (0.0, False), (-1e-18, False)])
def test_leakage_just_above_and_at_zero(tmp_path, q1, accepted):
    leakage_files(tmp_path, 30e-12, q1)
    if accepted:
        assert post.leakage(tmp_path)["leak_q1_pa"] == pytest.approx(1e-6)
    else:
        with pytest.raises(MeasureError, match="wrong sign"):
            post.leakage(tmp_path)


def test_leakage_refuses_a_run_at_another_supply(tmp_path):
    leakage_files(tmp_path, 30e-12, 20e-12, supply=0.9)
    with pytest.raises(MeasureError, match="ran at 0.9 V"):
        post.leakage(tmp_path, 1.8)


def write_files(folder, zero_at, one_at, supply=1.8, points=181):
    for name, bitline, level, start_high in (("write0.txt", "v(bl)", zero_at, True), ("write1.txt", "v(blb)", one_at, False)):
        rows = []
        for i in range(points):
            swept = supply * (1 - i / (points - 1))
            flipped = level is not None and swept < level
            high = start_high != flipped
            rows.append([swept, supply, swept, supply if high else 0.1, 0.1 if high else supply])
        write_table(folder, name, ["v-sweep", "v(vdd)", bitline, "v(xdut.q)", "v(xdut.qb)"], rows)


@pytest.mark.parametrize("zero_at, one_at", [(0.72, 0.54), (0.54, 0.72)])
def test_write_trip_takes_the_worse_direction_in_both_orders(tmp_path, zero_at, one_at):
    write_files(tmp_path, zero_at, one_at)
    figures = post.write(tmp_path, 1.8)
    assert figures["trip_pct"] == pytest.approx(30.0, abs=0.6)
    assert figures["trip0_pct"] == pytest.approx(100 * zero_at / 1.8, abs=0.6)
    assert figures["early_flips"] == 0


def test_write_trip_is_zero_when_the_cell_never_flips(tmp_path):
    write_files(tmp_path, 0.72, None)
    assert post.write(tmp_path)["trip_pct"] == 0.0


def test_write_counts_a_direction_that_flips_before_its_bitline_moves():
    figures = post.write(CASES / "write_one_early")
    assert figures["early_flips"] == 1
    assert "trip0_pct" not in figures
    assert figures["trip_pct"] == figures["trip1_pct"] == pytest.approx(100 * (0.72 - 0.36 / 2.59) / 1.8, abs=0.01)


@pytest.mark.parametrize("early", ["write0.txt", "write1.txt"])
def test_write_leaves_the_trip_to_the_other_direction_in_both_orders(tmp_path, early):
    write_files(tmp_path, 0.72, 0.54)
    lines = (tmp_path / early).read_text().splitlines()
    words = lines[1].split()
    words[3], words[4] = words[4], words[3]
    lines[1] = " ".join(words)
    (tmp_path / early).write_text("\n".join(lines) + "\n")
    figures = post.write(tmp_path)
    other = 0.54 if early == "write0.txt" else 0.72
    assert figures["early_flips"] == 1
    assert figures["trip_pct"] == pytest.approx(100 * other / 1.8, abs=0.6)


def test_write_refuses_both_directions_flipping_before_their_bitlines_move():
    with pytest.raises(MeasureError, match="no bistable cell"):
        post.write(CASES / "write_both_early")


def test_write_refuses_a_bitline_that_does_not_reach_ground(tmp_path):
    write_files(tmp_path, 0.72, 0.54)
    lines = (tmp_path / "write1.txt").read_text().splitlines()
    (tmp_path / "write1.txt").write_text("\n".join(lines[:100]) + "\n")
    with pytest.raises(MeasureError, match="v\\(blb\\) runs from 1.8 to"):
        post.write(tmp_path)


def test_write_trip_from_a_real_sweep():
    folder = CASES / "write_sweep"
    figures = post.write(folder, 1.62)
    for name, bitline, high in (("write0.txt", "v(bl)", True), ("write1.txt", "v(blb)", False)):
        table = measure.read_table(folder / name)
        rows = list(zip(table[bitline], table["v(xdut.q)"], table["v(xdut.qb)"]))
        flipped = next(i for i, (_, q, qb) in enumerate(rows) if (q > qb) != high)
        level = figures[f"trip{int(not high)}_pct"] / 100 * 1.62
        assert rows[flipped][0] <= level <= rows[flipped - 1][0]
    assert figures["trip_pct"] == min(figures["trip0_pct"], figures["trip1_pct"])
    assert figures["early_flips"] == 0


@pytest.mark.parametrize("bench, case, supply", [
    ("hold", "hold_half_sweep", None),
    ("hold", "hold_half_supply", None),
    ("hold", "hold_half_supply", "1.8"),
    ("leakage", "leakage_wrong_sign", None),
    ("leakage", "leakage_one_wrong_sign", None),
    ("write", "write_both_early", None),
    ("hold", "absent", None),
    ("hold", "hold_good", "1,8"),
    ("hold", "hold_good", "nan"),
])
def test_command_refuses_garbled_runs_in_one_line(bench, case, supply):
    assert_refused(run_post(bench, CASES / case, supply))


def test_command_prints_the_figures_of_a_good_run():
    done = run_post("hold", CASES / "hold_good", "1.8")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["lobe_q0_mv = 620", "lobe_q1_mv = 620", "snm_mv = 620"]


def test_command_refuses_an_unknown_bench():
    done = run_post("absent", CASES)
    assert done.returncode == 2 and done.stdout == ""


import tomllib

from girsa import netlist, sizing, spice

ASSIST_LIMIT = next(row["min"] for row in tomllib.loads(spice.CONFIG.read_text())["spec"] if row["name"] == "assisted_write")


@pytest.mark.parametrize("case, rise0, rise1", [("assist_normal", 60, 65), ("assist_worse_write1", 65, 52)])
def test_assist_takes_the_worse_direction_in_both_orders(case, rise0, rise1):
    figures = post.assist(CASES / case, 1.8)
    assert figures["rise0_pp"] == pytest.approx(rise0, abs=1e-6)
    assert figures["rise1_pp"] == pytest.approx(rise1, abs=1e-6)
    assert figures["rise_pp"] == pytest.approx(min(rise0, rise1), abs=1e-6)
    assert figures["early_flips"] == 0


def test_assist_counts_a_flip_before_the_bitline_moves_as_a_trip_of_100_percent():
    figures = post.assist(CASES / "assist_normal")
    assert figures["assisted0_pct"] == figures["assisted1_pct"] == 100
    assert post.assist(CASES / "assist_worse_write1")["assisted1_pct"] == pytest.approx(92, abs=1e-6)


@pytest.mark.parametrize("case, met", [("assist_past_limit", False), ("assist_inside_limit", True)])
def test_assist_just_past_and_just_inside_the_row_limit(case, met):
    rise = post.assist(CASES / case, 1.8)["rise_pp"]
    assert rise == pytest.approx(ASSIST_LIMIT + (0.1 if met else -0.1), abs=1e-4)
    assert (rise >= ASSIST_LIMIT) == met


def test_assist_leaves_out_a_direction_without_its_trip_with_both_tails_on():
    figures = post.assist(CASES / "assist_no_trip1", 1.8)
    assert figures["early_flips"] == 1
    assert "trip1_pct" not in figures and "rise1_pp" not in figures
    assert figures["rise_pp"] == figures["rise0_pp"] == pytest.approx(60, abs=1e-6)


def edited_assist_case(folder, name, column, value):
    for table in (CASES / "assist_normal").iterdir():
        (folder / table.name).write_text(table.read_text())
    lines = (folder / name).read_text().splitlines()
    at = lines[0].split().index(column)
    for number in range(1, len(lines)):
        words = lines[number].split()
        words[at] = value
        lines[number] = " ".join(words)
    (folder / name).write_text("\n".join(lines) + "\n")
    return folder


@pytest.mark.parametrize("name, column, value, message", [
    ("assist0.txt", "v(rw)", "1.8", "assist0.txt: v\\(rw\\) is not held at 0 V, so its tail is not open"),
    ("assist1.txt", "v(rw)", "0", "assist1.txt: v\\(rw\\) is not held at 1.8 V, so its tail is not on"),
    ("write1.txt", "v(lw)", "0", "write1.txt: v\\(lw\\) is not held at 1.8 V"),
    ("assist1.txt", "v(vdd)", "1.62", "write0.txt ran at 1.8 V and assist1.txt at 1.62 V"),
])
def test_assist_refuses_a_table_of_another_run(tmp_path, name, column, value, message):
    with pytest.raises(MeasureError, match=message):
        post.assist(edited_assist_case(tmp_path, name, column, value))


def test_assist_refuses_both_directions_flipping_with_both_tails_on(tmp_path):
    for table in (CASES / "assist_no_trip1").iterdir():
        (tmp_path / table.name).write_text(table.read_text())
    lines = (tmp_path / "write0.txt").read_text().splitlines()
    flipped = [lines[0]]
    for line in lines[1:]:
        words = line.split()
        words[3], words[4] = "0.1", "1.8"
        flipped.append(" ".join(words))
    (tmp_path / "write0.txt").write_text("\n".join(flipped) + "\n")
    with pytest.raises(MeasureError, match="no bistable cell"):
        post.assist(tmp_path)


@pytest.mark.parametrize("case, supply", [
    ("assist_garbled", None),
    ("assist_missing", None),
    ("assist_normal", "1.62"),
    ("absent", None),
])
def test_assist_command_refuses_garbled_runs_in_one_line(case, supply):
    assert_refused(run_post("assist", CASES / case, supply))


def test_assist_command_prints_every_figure_and_the_worse_rise():
    done = run_post("assist", CASES / "assist_worse_write1", "1.8")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["assisted0_pct = 100", "trip0_pct = 35", "assisted1_pct = 92", "trip1_pct = 40",
                                        "rise0_pp = 65", "rise1_pp = 52", "early_flips = 0", "rise_pp = 52"]


def test_assist_rise_against_held_bitline_steps(tmp_path):
    corner, temp = "tt", 27
    supply = spice.corner(corner)["vdd"]
    cells = tmp_path / "sram10t_cell.spice"
    cells.write_text(netlist.cell_text(sizing.load(CASES / "assist_lopsided.toml"), "assist_lopsided.toml"))
    header = spice.header(corner, temp=temp)
    body = (ROOT / "benches" / "assist.sp").read_text().split("\n", 1)[1]
    spice.run(tmp_path / "bench", "\n".join(["assist bench", header, f".include {cells}", body, ".end", ""]))
    figures = post.assist(tmp_path / "bench", supply)
    assert figures["early_flips"] == 0
    assert figures["assisted0_pct"] == figures["assisted1_pct"] == 100
    assert abs(figures["rise0_pp"] - figures["rise1_pp"]) > 4, "the case no longer tells the directions apart"

    # with its tail open the cell must flip with both bitlines held at VDD, and with both tails on the trip that each
    # rise implies is stepped 1 % either side, so a halved rise or one of the other direction lands on the wrong side
    lines, cases = ["vdd vdd 0 {vdd}", "vss vss 0 0"], []
    for direction, bitline, held in ((0, "bl", 1), (1, "blb", 0)):
        trip = 100 - figures[f"rise{direction}_pp"]
        steps = [("open", None, 1 - held), ("below", trip - 1, 1 - held), ("above", trip + 1, held)]
        for label, level, expected in steps:
            instance = f"x{bitline}{label}"
            tail = {"lw": supply, "rw": supply}
            if level is None:
                tail["rw" if held else "lw"] = f"pwl(0 {supply} 5n {supply} 6n 0)"
            lines.append(f"{instance} {instance}bl {instance}blb vdd {instance}lw {instance}rw vdd 0 vdd vss sram10t_cell")
            for line in ("bl", "blb"):
                wave = supply if line != bitline or level is None else f"pwl(0 {supply} 5n {supply} 6n {level / 100 * supply:.6f})"
                lines.append(f"v{instance}{line} {instance}{line} 0 {wave}")
            for line, wave in tail.items():
                lines.append(f"v{instance}{line} {instance}{line} 0 {wave}")
            lines.append(f".ic v({instance}.q)={held * supply} v({instance}.qb)={(1 - held) * supply}")
            cases.append((instance, expected))
    vectors = [f"v({instance}.{node})" for instance, _ in cases for node in ("q", "qb")]
    control = [".control", "set wr_vecnames", "set wr_singlescale", "tran 1n 2u 0 20n", f"wrdata result.txt {' '.join(vectors)}", ".endc"]
    spice.run(tmp_path / "steps", "\n".join(["assist by held bitline steps", header, f".include {cells}", *lines, *control, ".end", ""]))
    table = measure.read_table(tmp_path / "steps" / "result.txt")

    # with WL high the long left tail lets MAL hold a stored 0 on q near 0.7 V, so a settled state is only taken to
    # need a quarter of the supply between q and qb
    found = {}
    for instance, _ in cases:
        q, qb = (measure.column(table, f"v({instance}.{node})")[-1] for node in ("q", "qb"))
        assert abs(q - qb) > supply / 4, f"{instance} has not settled"
        found[instance] = int(q > qb)
    print(f"lopsided cell at {corner} and {temp} C: rises {figures['rise0_pp']:.2f} and {figures['rise1_pp']:.2f} points, "
          f"states after the steps {found}")
    assert figures["rise_pp"] == min(figures["rise0_pp"], figures["rise1_pp"])
    for instance, expected in cases:
        assert found[instance] == expected, f"{instance} ended with q = {found[instance]}"
