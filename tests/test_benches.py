import shutil
from pathlib import Path

import numpy
import pytest

from girsa import measure, post, retention, spice
from squares import lobe_of_q_high, tanh_inverter

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CELL = ROOT / "netlists" / "sram10t_cell.spice"
IDEAL_CELL = Path(__file__).parent / "cases" / "ideal_cell.spice"
CORNER = "tt"
TEMP = 27


def corner_supply():
    """The supply of the corner, after a check that ngspice and every file the tests read are there."""
    files = (spice.LIMITS, CELL, IDEAL_CELL, *(BENCHES / f"{name}.sp" for name in post.BENCHES))
    missing = [str(path) for path in files if not path.is_file()]
    if shutil.which("ngspice") is None:
        missing.append("ngspice on the PATH")
    if missing:
        pytest.fail(f"missing {', '.join(missing)}")
    return spice.corner(CORNER)["vdd"]


def run_bench(folder, name, netlist, parameters=""):
    body = (BENCHES / f"{name}.sp").read_text().split("\n", 1)[1]
    deck = "\n".join([f"{name} bench on {netlist.name}", spice.header(CORNER, temp=TEMP), parameters,
                      f".include {netlist}", body, ".end", ""])
    spice.run(folder, deck)
    return getattr(post, name)(folder)


def run_deck(folder, title, lines, analysis, vectors):
    deck = "\n".join([title, spice.header(CORNER, temp=TEMP), f".include {CELL}", *lines,
                      ".control", "set wr_vecnames", "set wr_singlescale", analysis,
                      f"wrdata result.txt {' '.join(vectors)}", ".endc", ".end", ""])
    spice.run(folder, deck)
    return measure.read_table(Path(folder) / "result.txt")


def final_state(table, instance, supply):
    """1 or 0 for the value held on q at the end of a transient, None while q and qb are less than half a supply apart."""
    q = measure.column(table, f"v({instance}.q)")[-1]
    qb = measure.column(table, f"v({instance}.qb)")[-1]
    if abs(q - qb) < supply / 2:
        return None
    return int(q > qb)


def ideal_parameters(gain, right, left):
    return f".param ideal_gain={gain} ideal_right={right} ideal_left={left}"


def test_hold_snm_of_step_inverters(tmp_path):
    supply = corner_supply()
    right, left = 0.6, 0.45
    figures = run_bench(tmp_path, "hold", IDEAL_CELL, ideal_parameters(3000, right, left))

    # each lobe of step inverters is a rectangle between one switching point and the rails
    expected_q0 = min(right, 1 - left) * supply * 1e3
    expected_q1 = min(1 - right, left) * supply * 1e3
    print(f"step inverters: bench lobes {figures['lobe_q0_mv']:.1f} and {figures['lobe_q1_mv']:.1f} mV, "
          f"rectangles {expected_q0:.1f} and {expected_q1:.1f} mV")
    assert figures["lobe_q0_mv"] == pytest.approx(expected_q0, abs=5)
    assert figures["lobe_q1_mv"] == pytest.approx(expected_q1, abs=5)
    assert figures["snm_mv"] == pytest.approx(expected_q1, abs=5)


def test_hold_snm_of_smooth_inverters(tmp_path):
    supply = corner_supply()
    gain, right, left = 8.0, 0.4, 0.55
    figures = run_bench(tmp_path, "hold", IDEAL_CELL, ideal_parameters(gain, right, left))

    to_qb, to_q = tanh_inverter(gain, right, supply), tanh_inverter(gain, left, supply)
    # the lobe of q low is the lobe of q high of the butterfly mirrored about q = qb
    expected_q0 = lobe_of_q_high(to_q, to_qb, supply) * 1e3
    expected_q1 = lobe_of_q_high(to_qb, to_q, supply) * 1e3
    print(f"smooth inverters: bench lobes {figures['lobe_q0_mv']:.1f} and {figures['lobe_q1_mv']:.1f} mV, "
          f"corner search {expected_q0:.1f} and {expected_q1:.1f} mV")
    assert expected_q0 < expected_q1 - 100
    assert figures["lobe_q0_mv"] == pytest.approx(expected_q0, abs=5)
    assert figures["lobe_q1_mv"] == pytest.approx(expected_q1, abs=5)
    assert figures["snm_mv"] == pytest.approx(expected_q0, abs=5)


def test_write_trip_against_bitline_steps(tmp_path):
    supply = corner_supply()
    figures = run_bench(tmp_path / "bench", "write", CELL)

    # each direction starts with 1 on the side of the stepped bitline
    directions = {"bl": ("trip0_pct", 1), "blb": ("trip1_pct", 0)}
    lines = ["vdd vdd 0 {vdd}", "vss vss 0 0"]
    cases = []
    for bitline, (figure, held) in directions.items():
        for factor in (0.8, 1.2):
            instance = f"x{bitline}{round(factor * 10)}"
            level = factor * figures[figure] / 100 * supply
            lines.append(f"{instance} {instance}bl {instance}blb vdd vdd vdd vdd 0 vdd vss sram10t_cell")
            for line in ("bl", "blb"):
                if line == bitline:
                    lines.append(f"v{instance}{line} {instance}{line} 0 pwl(0 {supply} 5n {supply} 6n {level:.6f})")
                else:
                    lines.append(f"v{instance}{line} {instance}{line} 0 {supply}")
            lines.append(f".ic v({instance}.q)={held * supply} v({instance}.qb)={(1 - held) * supply}")
            cases.append((instance, held, factor))
    table = run_deck(tmp_path / "steps", "write trip by bitline steps", lines, "tran 0.1n 60n",
                     [f"v({instance}.{node})" for instance, _, _ in cases for node in ("q", "qb")])

    found = {instance: final_state(table, instance, supply) for instance, _, _ in cases}
    print(f"write trip: bench {figures['trip0_pct']:.1f} % on bl and {figures['trip1_pct']:.1f} % on blb, "
          f"states after steps to 0.8 and 1.2 times {found}")
    assert figures["trip_pct"] == min(figures["trip0_pct"], figures["trip1_pct"])
    for instance, held, factor in cases:
        assert found[instance] == (1 - held if factor < 1 else held), f"{instance} ended with q = {found[instance]}"


def cell_devices():
    devices = {}
    for line in CELL.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            devices[words[0][1:].upper()] = (words[1:5], " ".join(words[5:]))
    return devices


# Counted in hold: the off pull-up with its drain junction, the off pull-down, both access devices, which leak
# through the channel on the 0 side and through the junctions at VDD on both sides, and the read access device MRA on
# RBL. The on devices have no voltage across them. RX is set to ground, which slightly overstates the read stack when
# Q is 0, because MRS is then off as well.
LEAKING = {0: ("MPL", "MNR", "MAL", "MAR", "MRA"), 1: ("MPR", "MNL", "MAL", "MAR", "MRA")}


def hold_levels(state):
    levels = dict.fromkeys(("VDD", "BL", "BLB", "RBL", "LW", "RW"), 1)
    levels |= dict.fromkeys(("VSS", "WL", "RWL", "TL", "TR", "RX"), 0)
    return levels | {"Q": state, "QB": 1 - state}


def test_leakage_against_single_devices(tmp_path):
    supply = corner_supply()
    figures = run_bench(tmp_path / "bench", "leakage", CELL)

    devices = cell_devices()
    lines, drawn = [], {0: [], 1: []}
    for state, names in LEAKING.items():
        levels = hold_levels(state)
        for name in names:
            nodes, model = devices[name]
            instance = f"{name.lower()}{state}"
            terminals = [f"{instance}{terminal}" for terminal in "dgsb"]
            lines.append(f"x{instance} {' '.join(terminals)} {model}")
            for terminal, node in zip(terminals, nodes):
                lines.append(f"v{terminal} {terminal} 0 {levels[node] * supply}")
                if levels[node]:
                    drawn[state].append(f"i(v{terminal})")
    table = run_deck(tmp_path / "devices", "cell leakage device by device", lines, "op",
                     drawn[0] + drawn[1])

    expected = {state: measure.supply_current([measure.column(table, name)[0] for name in names]) * 1e12
                for state, names in drawn.items()}
    print(f"leakage: bench {figures['leak_q0_pa']:.2f} and {figures['leak_q1_pa']:.2f} pA, "
          f"devices alone {expected[0]:.2f} and {expected[1]:.2f} pA")
    assert figures["leak_q0_pa"] == pytest.approx(expected[0], rel=0.3)
    assert figures["leak_q1_pa"] == pytest.approx(expected[1], rel=0.3)
    assert figures["cell_pa"] == pytest.approx(max(expected.values()), rel=0.3)


def searched_retention(folder, monkeypatch):
    """The supply of the corner and the retention voltage that the search finds for the committed cell there."""
    supply = corner_supply()
    (folder / ".spiceinit").write_text(spice.START)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))
    header = folder / "header.sp"
    header.write_text(spice.header(CORNER, temp=TEMP))
    lowest, _ = retention.retention(folder / "search", header, CELL, supply)
    return supply, lowest


# listed miss: below its retention voltage the refined cell drifts for far longer than the 500 us dip at 27 C, so the
# dip to 0.7 times that voltage keeps both states; the operating points below hold the figure instead
@pytest.mark.xfail(strict=True, reason="the refined cell keeps its state through a 500 us dip below its retention voltage")
def test_retention_against_supply_dips(tmp_path, monkeypatch):
    supply, lowest = searched_retention(tmp_path, monkeypatch)

    # Below the retention voltage this cell drifts to a common level near q = qb within some hundreds of
    # microseconds at 27 C, so the dip lasts 500 us. The slow ramps keep every edge resolved at the coarse time step.
    ramp, dip = 10e-6, 500e-6
    lines = ["vss vss 0 0"]
    cases = []
    for held in (1, 0):
        for factor in (1.3, 0.7):
            instance = f"x{held}at{round(factor * 10)}"
            rail = f"{instance}vdd"
            level = factor * lowest
            times = [0, 10e-9, 10e-9 + ramp, 10e-9 + ramp + dip, 10e-9 + 2 * ramp + dip]
            wave = " ".join(f"{time:.9g} {value:.6f}" for time, value in
                            zip(times, (supply, supply, level, level, supply)))
            lines.append(f"{instance} {rail} {rail} {rail} {rail} {rail} vss vss {rail} vss sram10t_cell")
            lines.append(f"v{instance} {rail} 0 pwl({wave})")
            lines.append(f".ic v({instance}.q)={held * supply} v({instance}.qb)={(1 - held) * supply}")
            cases.append((instance, held, factor))
    table = run_deck(tmp_path / "dips", "retention by supply dips", lines,
                     f"tran 1n {dip + 2 * ramp + 1e-6:.9g} 0 200n",
                     [f"v({instance}.{node})" for instance, _, _ in cases for node in ("q", "qb")])

    kept = {(held, factor): final_state(table, instance, supply) == held for instance, held, factor in cases}
    print(f"retention: search {lowest * 1e3:.1f} mV, states kept after dips to 1.3 and 0.7 times {kept}")
    assert kept[1, 1.3] and kept[0, 1.3]
    assert not (kept[1, 0.7] and kept[0, 0.7])


def test_retention_against_operating_points_from_each_state(tmp_path, monkeypatch):
    supply, lowest = searched_retention(tmp_path, monkeypatch)

    # one cell a deck, as a cell that fails to converge from its nodeset makes ngspice drop every other nodeset
    kept = {}
    for held in (1, 0):
        for factor in (1.3, 0.7):
            level = factor * lowest
            lines = ["xcell vdd vdd vdd vdd vdd vss vss vdd vss sram10t_cell", f"vdd vdd 0 {level:.6f}", "vss vss 0 0",
                     f".nodeset v(xcell.q)={held * level:.6f} v(xcell.qb)={(1 - held) * level:.6f}"]
            table = run_deck(tmp_path / f"held{held}at{round(factor * 10)}", "retention by operating points", lines,
                             "op", ["v(xcell.q)", "v(xcell.qb)"])
            q, qb = measure.column(table, "v(xcell.q)")[0], measure.column(table, "v(xcell.qb)")[0]
            kept[held, factor] = (q - qb) * (1 if held else -1) > level / 2
    print(f"retention: search {lowest * 1e3:.1f} mV, states kept at 1.3 and 0.7 times {kept}")
    assert kept[1, 1.3] and kept[0, 1.3]
    assert not (kept[1, 0.7] and kept[0, 0.7])
