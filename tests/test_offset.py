import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from girsa import offset, spice
from girsa.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SENSE_AMP = ROOT / "netlists" / "sram10t_sense_amp.spice"
NEAR_ZERO = [-0.1, -0.0001953125, 0.0001953125, 0.1]
SUPPLY = 1.8


def need_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")


def asked_in(deck):
    found = re.findall(r"> (\w+)\.txt\nalterparam common = \S+\nforeach difference (.+)", deck)
    return {name: [float(word) for word in words.split()] for name, words in found}


def threshold(high, low):
    """Q of a latch that reads 0 above a threshold difference for each common mode."""
    return lambda name, difference: 0.0 if difference > {"high": high, "low": low}[name] else SUPPLY


def fake_run(level, calls=None):
    """A stand-in for spice.run that writes the table of each common mode the deck asks for, with Q from level."""
    def run(folder, deck, name="deck.sp"):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(deck)
        asked = asked_in(deck)
        if calls is not None:
            calls.append(asked)
        for mode, differences in asked.items():
            middle = offset.COMMON_MODES[mode] * SUPPLY
            rows = [f"{d:.12g} {d:.6g} {middle:.6g} {SUPPLY:g} {level(mode, d):.6g}" for d in differences]
            (folder / f"{mode}.txt").write_text("\n".join([" ".join(offset.COLUMNS), *rows]) + "\n")
        return ""
    return run


def signoff_variables(folder, netlist=SENSE_AMP, header_text=None):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text or f".temp 27\n.param vdd={SUPPLY}\n")
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_VDD": str(SUPPLY), "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27",
            "SIGNOFF_SEED": "1"}


def run_main(monkeypatch, capsys, folder, run):
    monkeypatch.setattr(spice, "run", run)
    for name, value in signoff_variables(folder).items():
        monkeypatch.setenv(name, value)
    status = offset.main()
    out, err = capsys.readouterr()
    return status, out, err


def figures(text):
    found = {}
    for line in text.splitlines():
        name, value = (word.strip() for word in line.split("="))
        found[name] = float(value)
    return found


def failed(status, out, err, message):
    assert status == 1
    assert out == ""
    assert len(err.splitlines()) == 1, err
    assert err.startswith("girsa.offset: ") and message in err, err


def test_rounds_reach_the_resolution_in_one_run_each():
    assert offset.ROUNDS == 2
    assert (offset.HIGH - offset.LOW) / 2 ** (offset.STEPS * offset.ROUNDS) <= offset.RESOLUTION
    assert len(offset.interior(offset.LOW, offset.HIGH)) == 2 ** offset.STEPS - 1


def test_deck_decides_every_difference_after_an_alterparam_and_a_reset(tmp_path):
    asked = {"high": NEAR_ZERO, "low": NEAR_ZERO[1:3]}
    deck = offset.deck(tmp_path / "header.spice", tmp_path / "cells.spice", asked)
    assert asked_in(deck) == asked
    lines = [line.strip() for line in deck.splitlines()]
    assert lines.count("alterparam difference = $difference") == 2
    assert lines.count("reset") == 2
    assert "alterparam common = 0.95" in lines and "alterparam common = 0.85" in lines
    assert "xdut rbl rblr sae q vdd vss sram10t_sense_amp" in lines


@pytest.mark.parametrize("high, low", [(0.0251, 0.010), (0.010, 0.0251)])
def test_an_offset_just_past_the_limit_is_reported_past_it(monkeypatch, capsys, tmp_path, high, low):
    calls = []
    status, out, err = run_main(monkeypatch, capsys, tmp_path, fake_run(threshold(high, low), calls))
    assert status == 0, err
    found = figures(out)

    # the answer is the middle of an interval of 0.195 mV, here from 25.0 to 25.195 mV
    assert found["offset_mv"] > 25
    assert found["offset_mv"] == pytest.approx(25.1, abs=offset.RESOLUTION / 2 * 1e3)
    assert found["signed_mv"] == found["offset_mv"]
    assert found["offset_high_mv"] == pytest.approx(high * 1e3, abs=0.1)
    assert found["offset_low_mv"] == pytest.approx(low * 1e3, abs=0.1)
    assert "offset_mv = 25.0977" in out.splitlines()
    assert [sum(map(len, asked.values())) for asked in calls] == [2 * 33, 2 * 31]


@pytest.mark.parametrize("high, low, worse", [
    (0.012, -0.020, -20), (-0.020, 0.012, -20), (0.020, -0.012, 20), (-0.012, 0.020, 20),
])
def test_the_worse_common_mode_is_reported_with_its_sign(monkeypatch, capsys, tmp_path, high, low, worse):
    status, out, err = run_main(monkeypatch, capsys, tmp_path, fake_run(threshold(high, low)))
    assert status == 0, err
    found = figures(out)
    assert list(found) == ["offset_mv", "signed_mv", "offset_high_mv", "offset_low_mv"]
    assert found["offset_mv"] == pytest.approx(abs(worse), abs=0.1)
    assert found["signed_mv"] == pytest.approx(worse, abs=0.1)
    assert found["offset_high_mv"] == pytest.approx(high * 1e3, abs=0.1)
    assert found["offset_low_mv"] == pytest.approx(low * 1e3, abs=0.1)


@pytest.mark.parametrize("level, message", [
    (threshold(0.15, 0.0), "high common mode, 0.95 VDD, round 1: the bracket from -100 mV to +100 mV does not "
                           "bracket the offset, as both ends read 1"),
    (threshold(0.0, -0.15), "low common mode, 0.85 VDD, round 1: the bracket from -100 mV to +100 mV does not "
                            "bracket the offset, as both ends read 0"),
    (lambda name, difference: SUPPLY - threshold(0.0, 0.0)(name, difference),
     "the latch reads 0 at -100 mV and 1 at +100 mV, so its inputs act the wrong way round"),
])
def test_a_bracket_that_does_not_bracket_fails(monkeypatch, capsys, tmp_path, level, message):
    failed(*run_main(monkeypatch, capsys, tmp_path, fake_run(level)), message)


def test_a_bracket_just_inside_its_ends_is_taken(monkeypatch, capsys, tmp_path):
    status, out, err = run_main(monkeypatch, capsys, tmp_path, fake_run(threshold(0.0999, -0.0999)))
    assert status == 0, err
    assert figures(out)["offset_high_mv"] == pytest.approx(99.9, abs=0.1)
    assert figures(out)["offset_low_mv"] == pytest.approx(-99.9, abs=0.1)


@pytest.mark.parametrize("window, message", [
    ((0.050, 0.060), "round 1: the decision changes 3 times from -100 mV to +100 mV"),
    ((0.0055, 0.0059), "round 2: the decision changes 3 times from +0 mV to +6.25 mV"),
])
def test_a_round_that_is_not_monotonic_fails(monkeypatch, capsys, tmp_path, window, message):
    def level(name, difference):
        inside = window[0] < difference < window[1]
        return SUPPLY if inside or difference <= 0.005 else 0.0
    failed(*run_main(monkeypatch, capsys, tmp_path, fake_run(level)), message)


def test_an_undecided_q_fails(monkeypatch, capsys, tmp_path):
    def level(name, difference):
        return 0.5 * SUPPLY if abs(difference - 0.0123) < 0.0001 else threshold(0.0123, 0.0)(name, difference)
    failed(*run_main(monkeypatch, capsys, tmp_path, fake_run(level)), "Q is 0.9 V at +12.3047 mV, between 20% and 80% "
                                                                       "of VDD, so the latch has not decided")


def test_reader_takes_q_just_inside_the_decided_levels():
    assert offset.decisions(CASES / "offset_normal" / "high.txt", NEAR_ZERO, 0.95, SUPPLY) == [False, False, True, True]
    assert offset.decisions(CASES / "offset_normal" / "low.txt", NEAR_ZERO, 0.85, SUPPLY) == [False, False, True, True]


@pytest.mark.parametrize("case, message", [
    ("offset_undecided_low", "Q is 0.361 V at +0.195312 mV, between 20% and 80% of VDD"),
    ("offset_undecided_high", "Q is 1.439 V at -0.195312 mV, between 20% and 80% of VDD"),
    ("offset_garbled", "high.txt:4: '0.0.0' is not a number"),
    ("offset_short", "high.txt: 3 decisions for 4 differences"),
    ("offset_wrong_difference", "RBL - RBLR is -0.196413 mV where -0.195312 mV was asked for"),
    ("offset_missing_high", "high.txt: no such file; did the simulation run?"),
])
def test_reader_refuses_a_bad_table(case, message):
    with pytest.raises(MeasureError, match=re.escape(message)):
        offset.decisions(CASES / case / "high.txt", NEAR_ZERO, 0.95, SUPPLY)


@pytest.mark.parametrize("column, value, message", [
    ("difference", "0.0002", "a decision at +0.2 mV where +0.195312 mV was asked for"),
    ("middle", "1.6", "the inputs sit at 1.6 V, not at 0.95 of 1.8 V"),
    ("supply", "1.62", "ran at 1.62 V, not at the bench's 1.8 V"),
])
def test_reader_refuses_a_table_of_another_run(tmp_path, column, value, message):
    lines = (CASES / "offset_normal" / "high.txt").read_text().splitlines()
    words = lines[3].split()
    words[offset.COLUMNS.index(column)] = value
    lines[3] = " ".join(words)
    (tmp_path / "high.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=re.escape(message)):
        offset.decisions(tmp_path / "high.txt", NEAR_ZERO, 0.95, SUPPLY)


@pytest.mark.parametrize("case, message", [
    ("offset_missing_high", "high.txt: no such file; did the simulation run?"),
    ("offset_garbled", "'0.0.0' is not a number"),
])
def test_main_fails_in_one_line_on_a_missing_or_garbled_output(monkeypatch, capsys, tmp_path, case, message):
    def run(folder, deck, name="deck.sp"):
        shutil.copytree(CASES / case, folder)
        return ""
    failed(*run_main(monkeypatch, capsys, tmp_path, run), message)


def test_main_fails_in_one_line_on_a_failed_simulation(monkeypatch, capsys, tmp_path):
    need_ngspice()
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    for name, value in signoff_variables(tmp_path, netlist=CASES / "retention_no_cell.spice").items():
        monkeypatch.setenv(name, value)
    status = offset.main()
    out, err = capsys.readouterr()
    failed(status, out, err, "ngspice failed in")


@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"])
def test_main_needs_each_signoff_variable(monkeypatch, capsys, tmp_path, missing):
    monkeypatch.setattr(spice, "run", fake_run(threshold(0.01, 0.01)))
    for name, value in signoff_variables(tmp_path).items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv(missing)
    assert offset.main() == 2
    out, err = capsys.readouterr()
    assert out == ""
    assert len(err.splitlines()) == 1 and missing in err


@pytest.mark.parametrize("supply", ["1,8", "nan", "-1.8", ""])
def test_main_refuses_a_garbled_supply(monkeypatch, capsys, tmp_path, supply):
    for name, value in signoff_variables(tmp_path).items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_VDD", supply)
    assert offset.main() == 2
    assert len(capsys.readouterr().err.splitlines()) == 1


@pytest.mark.parametrize("wrapper, expected", [("offset_rbl_plus_20mv", 20.0), ("offset_rbl_minus_20mv", -20.0)])
def test_a_series_source_gives_its_own_offset(tmp_path, wrapper, expected):
    need_ngspice()
    cells = tmp_path / "cells.spice"
    cells.write_text(SENSE_AMP.read_text() + (CASES / f"{wrapper}.spice").read_text())
    header = tmp_path / "header.spice"
    header.write_text(spice.header("tt"))
    supply = spice.corner("tt")["vdd"]
    found = offset.search(offset.simulator(tmp_path, header, cells, supply, cell=wrapper))
    print(f"{wrapper}: {found['high'] * 1e3:.4f} mV at the high common mode, {found['low'] * 1e3:.4f} mV at the low")
    for value in found.values():
        assert value * 1e3 == pytest.approx(expected, abs=1.5)


def run_command(folder, header_text):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.pop("SPICE_USERINIT_DIR", None)
    environment |= signoff_variables(folder, header_text=header_text)
    return subprocess.run([sys.executable, "-m", "girsa.offset"], cwd=ROOT, env=environment, capture_output=True,
                          text=True)


def test_a_sample_keeps_its_mismatch_from_one_process_to_the_next(tmp_path):
    need_ngspice()
    supply = spice.corner("tt")["vdd"]
    offsets = {}
    for seed in (7, 8):
        done = run_command(tmp_path / f"seed{seed}", spice.header("tt", seed=seed))
        assert done.returncode == 0, done.stderr
        offsets[seed] = figures(done.stdout)
        print(f"seed {seed}: {offsets[seed]}")

    # the ends of the last interval, decided again in another process, must read as they did in the search
    step = (offset.HIGH - offset.LOW) / 2 ** (offset.STEPS * offset.ROUNDS)
    ends = {}
    for name in offset.COMMON_MODES:
        middle = offsets[7][f"offset_{name}_mv"]
        ends[name] = [round(middle * 1e-3 / step - 0.5) * step, round(middle * 1e-3 / step + 0.5) * step]
        assert ends[name][0] < middle * 1e-3 < ends[name][1]
    decide = offset.simulator(tmp_path / "again", tmp_path / "seed7" / "header.spice", SENSE_AMP, supply)
    assert decide(1, ends) == {name: [False, True] for name in offset.COMMON_MODES}

    # a sample without mismatch would sit within a step of 0, so each seed must stand clear of it and of the other
    for name in offset.COMMON_MODES:
        assert abs(offsets[7][f"offset_{name}_mv"]) > 1
        assert abs(offsets[7][f"offset_{name}_mv"] - offsets[8][f"offset_{name}_mv"]) > 1
