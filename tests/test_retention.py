import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from girsa import measure, post, retention, spice
from girsa.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
CELL = ROOT / "netlists" / "sram10t_cell.spice"
WINDOW_CELL = CASES / "retention_window_cell.spice"
NO_CELL = CASES / "retention_no_cell.spice"
SUPPLY_SOURCES = {"vdd", "vbl", "vblb", "vrbl", "vlw", "vrw"}


def need_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")


def test_sweep_deck_alters_every_supply_source_and_never_resets(tmp_path):
    deck = retention.sweep_deck(tmp_path / "header.spice", tmp_path / "cells.spice", [1.8, 1.75, 0.02])
    lines = [line.strip() for line in deck.splitlines()]
    altered = {line.split()[1] for line in lines if line.startswith("alter ") and line.endswith("dc = $supply")}
    assert SUPPLY_SOURCES <= altered
    assert "foreach supply 1.800000 1.750000 0.020000" in lines
    assert not [line for line in lines if line.split()[:1] in (["reset"], ["alterparam"])]
    assert lines[-2:] == [f".param vdd=1.800000 points={retention.POINTS}", ".end"]


def test_counts_cover_the_supply_of_every_corner():
    for name, entry in spice.corners().items():
        found = measure.descend(lambda supplies: (supply >= 0.3141 for supply in supplies), lambda supply: supply >= 0.3141,
                                entry["vdd"], retention.FLOOR, retention.STEP, retention.RESOLUTION, retention.LEVELS,
                                retention.HALVINGS)
        assert 0.3141 <= found <= 0.3141 + retention.RESOLUTION, name


def write_butterfly(place, supply, forced_to=None, word=None):
    """Tables of two step inverters switching at half the supply, with the forced node swept up to forced_to."""
    place.mkdir(parents=True, exist_ok=True)
    top = supply if forced_to is None else forced_to
    for name, forced_is_q in (("right.txt", True), ("left.txt", False)):
        rows = []
        for i in range(51):
            forced = top * i / 50
            other = supply if forced < supply / 2 else 0.0
            q, qb = (forced, other) if forced_is_q else (other, forced)
            rows.append(f"{forced:.9e} {supply:.9e} {word if word and i == 10 else f'{q:.9e}'} {qb:.9e}")
        (place / name).write_text("v-sweep v(vdd) v(xdut.q) v(xdut.qb)\n" + "\n".join(rows) + "\n")


def test_reader_takes_a_good_butterfly_and_refuses_a_short_sweep(tmp_path):
    write_butterfly(tmp_path / "good", 0.9)
    assert retention.opened(tmp_path / "good", 0.9)
    write_butterfly(tmp_path / "half", 0.9, forced_to=0.45)
    with pytest.raises(MeasureError, match="at 0.9000 V: right.txt: v\\(xdut.q\\) runs from 0 to 0.45 V"):
        retention.opened(tmp_path / "half", 0.9)


def signoff_variables(folder, netlist, supply):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f".temp 27\n.param vdd={supply}\n")
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_VDD": supply, "SIGNOFF_CORNER": "ss", "SIGNOFF_PROCESS": "ss", "SIGNOFF_TEMP": "27",
            "SIGNOFF_SEED": "1"}


def run_command(folder, netlist, supply):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.pop("SPICE_USERINIT_DIR", None)
    environment |= signoff_variables(folder, netlist, supply)
    return subprocess.run([sys.executable, "-m", "girsa.retention"], cwd=ROOT, env=environment, capture_output=True,
                          text=True)


def figures(text):
    found = {}
    for line in text.splitlines():
        name, value = (word.strip() for word in line.split("="))
        found[name] = float(value)
    return found


def test_window_cell_gives_the_top_edge_of_its_window(tmp_path):
    need_ngspice()
    done = run_command(tmp_path / "run", WINDOW_CELL, "1.62")
    assert done.returncode == 0, done.stderr

    # From 1.62 V the sweep finds 0.92 V open and 0.87 V closed, the last of its second run of eight levels. The
    # bisection tries 0.895 V (closed), 0.9075 V and 0.90125 V (open) and 0.898125 V (closed), and ends on the interval
    # from 898.125 to 901.25 mV, which holds the window's edge at 0.9 V. No trial falls on an edge of the window, where
    # the cell's comparisons would decide.
    assert figures(done.stdout) == {"runs": 6, "drv_mv": 901.25}
    assert done.stderr == ""
    assert (tmp_path / "run" / "sweep2").is_dir() and not (tmp_path / "run" / "sweep3").exists()


@pytest.mark.parametrize("netlist, supply, message", [
    (WINDOW_CELL, "0.7", "bad already at its top, 0.7"),
    (WINDOW_CELL, "0.45", "good all the way down to its floor, 0.02"),
    (NO_CELL, "1.62", "ngspice failed in"),
])
def test_command_fails_in_one_line_without_a_figure(tmp_path, netlist, supply, message):
    need_ngspice()
    done = run_command(tmp_path / "run", netlist, supply)
    assert done.returncode == 1
    assert done.stdout == ""
    assert len(done.stderr.splitlines()) == 1
    assert done.stderr.startswith("girsa.retention: ") and message in done.stderr


def fake_run(**butterfly):
    def run(folder, deck, name="deck.sp"):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(deck)
        write_butterfly(folder / "step1" if name == "sweep.sp" else folder, 1.62, **butterfly)
        return ""
    return run


@pytest.mark.parametrize("butterfly, message", [
    ({"forced_to": 0.81}, "runs from 0 to 0.81 V, not from 0 to 1.62 V"),
    ({"word": "garbage"}, "'garbage' is not a number"),
])
def test_main_fails_in_one_line_on_a_bad_table(tmp_path, monkeypatch, capsys, butterfly, message):
    monkeypatch.setattr(spice, "run", fake_run(**butterfly))
    for name, value in signoff_variables(tmp_path, WINDOW_CELL, "1.62").items():
        monkeypatch.setenv(name, value)
    assert retention.main() == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert len(err.splitlines()) == 1 and message in err


def test_search_stops_on_a_failed_simulation(tmp_path):
    need_ngspice()
    (tmp_path / "header.spice").write_text(".temp 27\n")
    with pytest.raises(MeasureError, match="ngspice failed"):
        retention.retention(tmp_path, tmp_path / "header.spice", NO_CELL, 1.8)


def test_main_needs_the_signoff_variables(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert retention.main() == 2
    assert "drv_mv" not in capsys.readouterr().out


@pytest.mark.parametrize("supply", ["1,8", "inf", "-1.8"])
def test_main_refuses_a_garbled_supply(monkeypatch, tmp_path, supply):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", supply)
    assert retention.main() == 2


def lobes_in(place, supply):
    right, left, _ = post.butterfly(place, supply)
    return measure.lobes(right, left)


def test_sweep_runs_a_chunk_only_when_its_first_verdict_is_read(tmp_path):
    need_ngspice()
    (tmp_path / "header.spice").write_text(".temp 27\n")
    supplies = [1.4, 1.3, 1.2, 1.1, 1.0, 0.95, 0.92, 0.91, 0.7]
    runs = []
    verdicts = retention.sweep(tmp_path, tmp_path / "header.spice", WINDOW_CELL, supplies, runs)
    assert [next(verdicts) for _ in range(8)] == [True] * 8
    assert len(runs) == 1 and not (tmp_path / "sweep2").exists()

    # the last chunk holds a single level, which a vector of one value in ngspice could not index
    assert list(verdicts) == [False]
    assert len(runs) == 2


def test_a_sweep_keeps_the_mismatch_sample_of_a_run_of_one_supply(tmp_path):
    need_ngspice()
    headers = {}
    for seed in (7, 8):
        headers[seed] = tmp_path / f"header{seed}.spice"
        headers[seed].write_text(spice.header("tt", seed=seed))
    supplies = [1.2, 0.8, 0.45, 0.35]
    list(retention.sweep(tmp_path / "seed7", headers[7], CELL, supplies))

    for trial, (step, supply) in enumerate(((2, 0.8), (3, 0.45)), 1):
        list(retention.sweep(tmp_path / "seed7" / f"trial{trial}", headers[7], CELL, [supply]))
        swept = lobes_in(tmp_path / "seed7" / "sweep1" / f"step{step}", supply)
        single = lobes_in(tmp_path / "seed7" / f"trial{trial}" / "sweep1" / "step1", supply)
        print(f"seed 7 at {supply} V: lobes {swept[0] * 1e3:.3f} and {swept[1] * 1e3:.3f} mV in the sweep, "
              f"{single[0] * 1e3:.3f} and {single[1] * 1e3:.3f} mV alone")
        assert swept == pytest.approx(single, abs=1e-4)

    # another sample must differ by more than the tolerance, or the check above would prove nothing about mismatch
    list(retention.sweep(tmp_path / "seed8", headers[8], CELL, [0.45]))
    other = lobes_in(tmp_path / "seed8" / "sweep1" / "step1", 0.45)
    print(f"seed 8 at 0.45 V: lobes {other[0] * 1e3:.3f} and {other[1] * 1e3:.3f} mV")
    assert max(abs(a - b) for a, b in zip(other, swept)) > 1e-3
