import re
import shutil
from pathlib import Path

import pytest

from girsa import cell, measure, netlist, refine, sizing, spice
from girsa.measure import MeasureError

CASES = Path(__file__).parent / "cases"
MINIMUM = CASES / "sram6t_minimum.toml"
STRONG_PULL_DOWN = CASES / "sram6t_strong_pull_down.toml"
BENCHES = ("hold", "write", "leakage", "read")
NOISY = "sram6t_noisy"
STRONG_TAIL = sizing.Size(1.68, 0.15)


def typical_point():
    """The tt point at 27 C, after a check that ngspice and every file the tests read are there."""
    files = (spice.LIMITS, spice.CONFIG, MINIMUM, STRONG_PULL_DOWN, refine.bench_path(cell.NAME, "write"),
             *(refine.bench_path(cell.SIX_T, bench) for bench in BENCHES))
    missing = [str(path) for path in files if not path.is_file()]
    if shutil.which("ngspice") is None:
        missing.append("ngspice on the PATH")
    if missing:
        pytest.fail(f"missing {', '.join(missing)}")
    return refine.Point("tt", 27.0, float(spice.corner("tt")["vdd"]))


def six_t_netlist(folder, sizing_file):
    sizes = sizing.load(sizing_file, cell.SIX_T)
    path = Path(folder) / f"{cell.SIX_T}.spice"
    path.write_text(netlist.cell_text(sizes, sizing_file.name, cell.SIX_T))
    return sizes, path


def figures_of(folder, bench, point, netlist_file):
    figure, runs = refine.measure_point(folder, cell.SIX_T, bench, point, netlist_file)
    assert runs == 1
    return figure, refine.reader(cell.SIX_T, bench)(folder, point.vdd)


@pytest.fixture(scope="module")
def minimum_cell(tmp_path_factory):
    point = typical_point()
    folder = tmp_path_factory.mktemp("minimum")
    _, netlist_file = six_t_netlist(folder, MINIMUM)
    figures = {bench: figures_of(folder / bench, bench, point, netlist_file)[0] for bench in BENCHES}
    print(f"all-minimum 6T cell at {point}: {figures}")
    return point, figures


def test_hold_snm_lies_between_zero_and_half_the_supply(minimum_cell):
    point, figures = minimum_cell
    assert 0 < figures["hold"] < point.vdd / 2 * 1e3


def test_write_trip_lies_inside_the_bitline_swing(minimum_cell):
    _, figures = minimum_cell
    assert 0 < figures["write"] < 100


def test_leakage_is_drawn_from_the_sources(minimum_cell):
    _, figures = minimum_cell
    assert figures["leakage"] > 0


def test_read_snm_is_positive_and_below_the_hold_snm(minimum_cell):
    _, figures = minimum_cell
    assert 0 < figures["read"] < figures["hold"]


def noisy_subcircuit(netlist_file):
    """The cell of a netlist file as a subcircuit with a source in series with the gates of each inverter. A positive
    lean raises the input of the inverter that drives q and lowers the input of the one that drives qb."""
    inputs = {"QB": "GL", "Q": "GR"}
    lines = [f".subckt {NOISY} {' '.join(cell.SIX_T_PORTS)} lean=0", "vleft GL QB {lean}", "vright GR Q {-lean}"]
    moved = []
    for line in netlist_file.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends"):
            continue
        assert words[0][0] in "Xx" and len(words) == 8, f"unexpected line in {netlist_file}: {line}"
        if words[2].upper() in inputs:
            words[2] = inputs[words[2].upper()]
            moved.append(words[0][1:].upper())
        lines.append(" ".join(words))
    assert sorted(moved) == ["MNL", "MNR", "MPL", "MPR"], f"inverter gates found on {moved}"
    return "\n".join(lines + [".ends"])


def state_under_noise(folder, point, netlist_file, held, noise):
    """1 or 0 for the value on q at the operating point reached from a cell holding held, with both noise sources
    at noise volts against that value."""
    lean = noise if held else -noise
    deck = "\n".join([
        "read noise margin by series noise sources", spice.header(point.corner, temp=point.temp, vdd=point.vdd),
        noisy_subcircuit(netlist_file),
        "vdd vdd 0 {vdd}", "vss vss 0 0", "vbl bl 0 {vdd}", "vblb blb 0 {vdd}", "vwl wl 0 {vdd}",
        f"xdut bl blb wl vdd vss {NOISY} lean={lean:.6f}",
        f".nodeset v(xdut.q)={held * point.vdd:g} v(xdut.qb)={(1 - held) * point.vdd:g}",
        ".control", "set wr_vecnames", "set wr_singlescale", "op", "wrdata state.txt v(vdd) v(xdut.q) v(xdut.qb)",
        ".endc", ".end", ""])
    spice.run(folder, deck)
    table = measure.read_table(Path(folder) / "state.txt")
    q, qb = measure.column(table, "v(xdut.q)")[0], measure.column(table, "v(xdut.qb)")[0]
    assert abs(q - qb) > point.vdd / 2, f"q {q:g} V and qb {qb:g} V are no stored value"
    return int(q > qb)


def test_read_snm_against_series_noise_sources(tmp_path):
    point = typical_point()
    _, netlist_file = six_t_netlist(tmp_path, STRONG_PULL_DOWN)
    snm, figures = figures_of(tmp_path / "read", "read", point, netlist_file)
    assert snm > 100

    # Run each case as a deck of one cell. An operating point of several cells in one deck drops every nodeset once
    # one cell fails to converge from its own, and then cells that should hold are found flipped.
    found = {}
    for held, lobe in ((1, "lobe_q1_mv"), (0, "lobe_q0_mv")):
        for factor in (0.85, 1.15):
            noise = factor * figures[lobe] / 1e3
            found[held, factor] = state_under_noise(tmp_path / f"held{held}_at{round(factor * 100)}", point,
                                                    netlist_file, held, noise)
    print(f"read SNM {snm:.1f} mV, lobes {figures['lobe_q0_mv']:.1f} and {figures['lobe_q1_mv']:.1f} mV, "
          f"q after noise at 0.85 and 1.15 times the lobe {found}")
    for (held, factor), state in found.items():
        assert state == (held if factor < 1 else 1 - held), f"q held at {held} ended at {state} at {factor} times"


def test_write_trip_matches_the_10t_cell_on_strong_tails(tmp_path):
    point = typical_point()
    sizes, six_file = six_t_netlist(tmp_path, MINIMUM)
    read_stack = sizing.Size(sizing.MIN_WIDTH, sizing.MIN_LENGTH)
    ten_sizes = sizes | {"MTL": STRONG_TAIL, "MTR": STRONG_TAIL, "MRS": read_stack, "MRA": read_stack}
    ten_file = tmp_path / f"{cell.NAME}.spice"
    ten_file.write_text(netlist.cell_text(ten_sizes, "the 6T latch on strong tails", cell.NAME))

    six_trip, _ = refine.measure_point(tmp_path / "six", cell.SIX_T, "write", point, six_file)
    ten_trip, _ = refine.measure_point(tmp_path / "ten", cell.NAME, "write", point, ten_file)
    print(f"write trip: 6T {six_trip:.2f} %, 10T on tails of W {STRONG_TAIL.w} um {ten_trip:.2f} %")
    assert six_trip == pytest.approx(ten_trip, abs=3)


@pytest.mark.parametrize("bench, case, message", [
    ("leakage", "sram6t_leakage_no_vblb", "no column i(vblb)"),
    ("read", "sram6t_read_cut_short", "left.txt: v(xdut.qb) runs from 0 to 0.9 V, not from 0 to 1.8 V"),
    ("write", "sram6t_write_garbled", "'garbage' is not a number"),
])
def test_a_garbled_output_is_refused(bench, case, message):
    with pytest.raises(MeasureError, match=re.escape(message)):
        refine.reader(cell.SIX_T, bench)(CASES / case, 1.8)


@pytest.mark.parametrize("bench", BENCHES)
def test_a_missing_output_is_refused(tmp_path, bench):
    with pytest.raises(MeasureError, match="no such file"):
        refine.reader(cell.SIX_T, bench)(tmp_path, 1.8)


def test_a_bench_on_a_netlist_without_the_cell_fails(tmp_path):
    point = typical_point()
    other = tmp_path / "other.spice"
    other.write_text(netlist.cell_text(sizing.load(MINIMUM, cell.SIX_T), "a renamed cell", cell.SIX_T)
                     .replace(cell.SIX_T, "renamed_cell"))
    with pytest.raises(MeasureError, match="ngspice failed"):
        refine.measure_point(tmp_path / "run", cell.SIX_T, "hold", point, other)
