from pathlib import Path

import pytest

from girsa import measure, netlist, post, sizing, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
CORNER = "ss"
TEMP = -40
SETTLE = 3e-6


def simulate(folder, title, body, cells):
    deck = "\n".join([title, spice.header(CORNER, temp=TEMP), f".include {cells}", body, ".end", ""])
    spice.run(folder, deck)


def test_write_trip_of_long_devices_against_held_bitline_steps(tmp_path):
    cells = tmp_path / "sram10t_cell.spice"
    cells.write_text(netlist.cell_text(sizing.load(CASES / "long_devices.toml"), "long_devices.toml"))
    supply = spice.corner(CORNER)["vdd"]
    simulate(tmp_path / "bench", "write bench", (ROOT / "benches/write.sp").read_text().split("\n", 1)[1], cells)
    figures = post.write(tmp_path / "bench", supply)

    # each bitline steps to 1 % of the supply either side of the trip and is then held for microseconds, so a slow
    # cell has long settled where a ramp would still lag
    lines, cases = ["vdd vdd 0 {vdd}", "vss vss 0 0"], []
    for bitline, figure, held in (("bl", "trip0_pct", 1), ("blb", "trip1_pct", 0)):
        for offset in (-1, 1):
            instance = f"x{bitline}{'low' if offset < 0 else 'high'}"
            level = (figures[figure] + offset) / 100 * supply
            lines.append(f"{instance} {instance}bl {instance}blb vdd vdd vdd vdd 0 vdd vss sram10t_cell")
            for line in ("bl", "blb"):
                wave = f"pwl(0 {supply} 5n {supply} 6n {level:.6f})" if line == bitline else f"{supply}"
                lines.append(f"v{instance}{line} {instance}{line} 0 {wave}")
            lines.append(f".ic v({instance}.q)={held * supply} v({instance}.qb)={(1 - held) * supply}")
            cases.append((instance, held, offset))
    vectors = [f"v({instance}.{node})" for instance, _, _ in cases for node in ("q", "qb")]
    control = [".control", "set wr_vecnames", "set wr_singlescale", f"tran 1n {SETTLE:g} 0 20n",
               f"wrdata result.txt {' '.join(vectors)}", ".endc"]
    simulate(tmp_path / "steps", "write trip by held bitline steps", "\n".join(lines + control), cells)
    table = measure.read_table(tmp_path / "steps" / "result.txt")

    found = {}
    for instance, held, offset in cases:
        q, qb = (measure.column(table, f"v({instance}.{node})")[-1] for node in ("q", "qb"))
        assert abs(q - qb) > supply / 2, f"{instance} has not settled"
        found[instance] = int(q > qb)
    print(f"long devices at {CORNER} and {TEMP} C: bench {figures['trip0_pct']:.2f} % on bl and "
          f"{figures['trip1_pct']:.2f} % on blb, states after steps 1 % either side {found}")
    assert figures["early_flips"] == 0
    for instance, held, offset in cases:
        assert found[instance] == (1 - held if offset < 0 else held), f"{instance} ended with q = {found[instance]}"
