import sys

ROWS = 16
CELL = "{bl} {bl} {rbl} vdd vdd low {rwl} vdd vss sram10t_cell"


def column(name, rbl, rblr, sae, q):
    ports = ["vdd", "vdd", rbl, rblr, "vdd", "vdd"] + ["low"] * ROWS + ["rwl"] + ["low"] * (ROWS - 1)
    return f"x{name} {' '.join(ports + ['pre_n', sae, q, 'vdd', 'vss'])} sram10t_col16"


def states(name, line):
    """Row 0 holds the read value and the other rows its inverse. The reference column holds 1 in every row, so that its
    leakage is the largest that a column can have, as it is in a read of 0 among fifteen 1s."""
    lines = [f".ic v(x{name}.xrow0.q)={{state*vdd}} v(x{name}.xrow0.qb)={{(1-state)*vdd}}"]
    lines += [f".ic v(x{name}.xrow{row}.q)={{(1-state)*vdd}} v(x{name}.xrow{row}.qb)={{state*vdd}}" for row in range(1, ROWS)]
    lines += [f".ic v(x{line}.x{row}.q)={{vdd}} v(x{line}.x{row}.qb)=0" for row in range(ROWS)]
    return lines


def deck():
    lines = [
        "read bitline difference against the reference under the fixed-level and the replica-timed schemes",
        "* written by benches/study_reference.py",
        ".param state=1",
        ".param tpre=1n",
        ".param trwl=1.2n",
        "* wiring and junctions of 16 rows, from the extracted bit cell, since the column is simulated as a schematic",
        ".param cline=24f",
        "",
        ".include $ROOT/netlists/sram10t_reference.spice",
        "",
        "* a reference column: cells whose read word lines are tied low",
        ".subckt reference_column rbl vdd vss",
        *[f"x{row} {CELL.format(bl='vdd', rbl='rbl', rwl='vss')}".replace(" low ", " vss ") for row in range(ROWS)],
        ".ends",
        "",
        "* two cell-sized read stacks in series, for about half the cell current",
        ".subckt half_stack top gate vdd vss",
        "xaccess1 top gate n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        "xstack1 n1 vdd n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        "xaccess2 n2 gate n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        "xstack2 n3 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        ".ends",
        "",
        ".subckt full_stack top gate vdd vss",
        "xaccess top gate n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        "xstack n1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        ".ends",
        "",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vlow low 0 0",
        "vpre pre_n 0 pwl(0 0 {tpre} 0 {tpre+100p} {vdd})",
        "vrwl rwl 0 pwl(0 0 {trwl} 0 {trwl+100p} {vdd})",
        "vre re 0 pwl(0 0 {trwl} 0 {trwl+100p} {vdd})",
        "",
        "* fixed level: RBLR shares its charge with the reference block when RE rises",
        column("fixed", "rbl_fixed", "rblr_fixed", "low", "q_fixed"),
        "xfixed_line rblr_fixed vdd vss reference_column",
        "xshare rblr_fixed re pre_n vdd vss sram10t_reference",
        "cfixed rbl_fixed vss {cline}",
        "cfixed_line rblr_fixed vss {cline}",
        "",
        "* replica-timed: RBLR falls at half the cell current, and a replica bitline of two stacks fires SAE",
        column("replica", "rbl_replica", "rblr_replica", "low", "q_replica"),
        "xreplica_line rblr_replica vdd vss reference_column",
        "xhalf rblr_replica re vdd vss half_stack",
        "creplica rbl_replica vss {cline}",
        "creplica_line rblr_replica vss {cline}",
        "ctiming timing vss {cline}",
        "xtiming_line timing vdd vss reference_column",
        "xtiming_precharge timing pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15",
        *[f"xtiming{k} timing re vdd vss full_stack" for k in range(2)],
        "xdetect_p sae timing vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15",
        "xdetect_n sae timing vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        "",
        *states("fixed", "fixed_line"),
        *states("replica", "replica_line"),
        ".ic v(timing)={vdd}",
        "",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        "tran 5p 60n",
        "wrdata read1.txt v(rwl) v(rbl_fixed) v(rblr_fixed) v(rbl_replica) v(rblr_replica) v(sae)",
        "let half = v(vdd)[0] / 2",
        "meas tran rwl_half when v(rwl)=$&half rise=1",
        "let one_difference = v(rblr_fixed) - v(rbl_fixed)",
        "meas tran one_at when one_difference=0.05 rise=1",
        "let check_one_ns = (one_at - rwl_half) * 1e9",
        "print check_one_ns",
        "alterparam state=0",
        "reset",
        "tran 5p 60n",
        "wrdata read0.txt v(rwl) v(rbl_fixed) v(rblr_fixed) v(rbl_replica) v(rblr_replica) v(sae)",
        "let half = v(vdd)[0] / 2",
        "meas tran rwl_half when v(rwl)=$&half rise=1",
        "let zero_difference = v(rbl_fixed) - v(rblr_fixed)",
        "meas tran zero_at when zero_difference=0.05 rise=1",
        "let check_zero_ns = (zero_at - rwl_half) * 1e9",
        "print check_zero_ns",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(deck())
