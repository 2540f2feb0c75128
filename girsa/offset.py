import math
import shutil
import sys
from pathlib import Path

from girsa import measure, spice
from girsa.measure import MeasureError

CELL = "sram10t_sense_amp"
COMMON_MODES = {"high": 0.95, "low": 0.85}
LOW = -0.1
HIGH = 0.1
STEPS = 5
RESOLUTION = 0.2e-3
ROUNDS = math.ceil(math.log2((HIGH - LOW) / RESOLUTION) / STEPS)
ENABLE = 100e-12
EDGE = 50e-12
# read Q 40 ns after SAE, as a 0.1 mV input takes about 9 ns to resolve at ss and -40 C and every further decade about
# 6 ns more
READ = ENABLE + 40e-9
PRINT_STEP = 1e-9
# simulate at a reltol of 1e-6, as the default of 1e-3 moves an offset by up to 0.4 mV and 1e-5 still by a step of the
# last round, while 1e-6 decides as 1e-7 does
RELTOL = 1e-6
DECIDED = 0.2
APPLIED = 1e-6
COLUMNS = ("difference", "applied", "middle", "supply", "level")


def mv(value):
    return f"{value * 1e3:+.6g} mV"


def interior(low, high):
    count = 2 ** STEPS
    return [low + (high - low) * i / count for i in range(1, count)]


def deck(header, netlist, asked, cell=CELL):
    """One ngspice run that decides every difference asked for, by common mode, and writes one table for each."""
    lines = [
        f"sense amplifier offset, {sum(map(len, asked.values()))} decisions",
        f".include {header}",
        f".include {netlist}",
        f".option reltol={RELTOL:g}",
        f"xdut rbl rblr sae q vdd vss {cell}",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vrbl rbl 0 {common * vdd + difference / 2}",
        "vrblr rblr 0 {common * vdd - difference / 2}",
        f"vsae sae 0 pulse(0 {{vdd}} {ENABLE:.6g} {EDGE:.6g} {EDGE:.6g} 1 2)",
        ".control",
    ]
    for name, differences in asked.items():
        lines += [
            f"echo \"{' '.join(COLUMNS)}\" > {name}.txt",
            f"alterparam common = {COMMON_MODES[name]}",
            f"foreach difference {' '.join(f'{difference:.12g}' for difference in differences)}",
            "  alterparam difference = $difference",
            "  reset",
            f"  tran {PRINT_STEP:.6g} {READ:.6g}",
            "  let last = length(time) - 1",
            "  let applied = v(rbl)[last] - v(rblr)[last]",
            "  let middle = (v(rbl)[last] + v(rblr)[last]) / 2",
            "  let supply = v(vdd)[last]",
            "  let level = v(q)[last]",
            f"  echo \"$difference $&applied $&middle $&supply $&level\" >> {name}.txt",
            "  destroy all",
            "end",
        ]
    lines += [".endc", f".param common={COMMON_MODES[next(iter(asked))]} difference=0", ".end", ""]
    return "\n".join(lines)


def decisions(path, differences, share, supply):
    """True where the latch read 0, for each difference in order, from the table of one common mode."""
    table = measure.read_table(path)
    rows = list(zip(*(measure.column(table, name) for name in COLUMNS)))
    if len(rows) != len(differences):
        raise MeasureError(f"{path}: {len(rows)} decisions for {len(differences)} differences")

    reads = []
    for meant, (written, applied, middle, level_supply, level) in zip(differences, rows):
        if abs(written - meant) > 1e-9:
            raise MeasureError(f"{path}: a decision at {mv(written)} where {mv(meant)} was asked for")
        if abs(applied - meant) > APPLIED:
            raise MeasureError(f"{path}: RBL - RBLR is {mv(applied)} where {mv(meant)} was asked for")
        if abs(level_supply - supply) > 1e-3 * supply:
            raise MeasureError(f"{path}: ran at {level_supply:g} V, not at the bench's {supply:g} V")
        if abs(middle - share * supply) > 1e-3 * supply:
            raise MeasureError(f"{path}: the inputs sit at {middle:g} V, not at {share:g} of {supply:g} V")
        if level <= DECIDED * supply:
            reads.append(True)
        elif level >= (1 - DECIDED) * supply:
            reads.append(False)
        else:
            raise MeasureError(f"{path}: Q is {level:g} V at {mv(meant)}, between {DECIDED:.0%} and {1 - DECIDED:.0%} "
                               "of VDD, so the latch has not decided")
    return reads


def narrow(low, high, inner, reads):
    """The neighbouring pair among low, the inner points and high where the decision changes, given that low reads 1
    and high reads 0."""
    ordered = [low, *inner, high]
    verdicts = [False, *reads, True]
    changes = [i for i in range(len(ordered) - 1) if verdicts[i] != verdicts[i + 1]]
    if len(changes) != 1:
        pattern = "".join("0" if verdict else "1" for verdict in verdicts)
        raise MeasureError(f"the decision changes {len(changes)} times from {mv(low)} to {mv(high)} (reads {pattern}), "
                           "so it is not monotonic in the input")
    return ordered[changes[0]], ordered[changes[0] + 1]


def bracketed(reads):
    """Checks the decisions at LOW and HIGH, which must be a read of 1 and a read of 0."""
    if reads[0] == reads[-1]:
        raise MeasureError(f"the bracket from {mv(LOW)} to {mv(HIGH)} does not bracket the offset, as both ends read "
                           f"{0 if reads[0] else 1}")
    if reads[0]:
        raise MeasureError(f"the latch reads 0 at {mv(LOW)} and 1 at {mv(HIGH)}, so its inputs act the wrong way round")


def search(decide):
    """The offset of each common mode in volts, the middle of the last interval of a bisection in ROUNDS rounds.

    decide takes the round's number and the differences asked for by common mode, and gives the decisions in the same
    shape, True where the latch read 0. The first round asks for both ends of the bracket too.
    """
    intervals = {name: (LOW, HIGH) for name in COMMON_MODES}
    for number in range(1, ROUNDS + 1):
        inner = {name: interior(*interval) for name, interval in intervals.items()}
        asked = {name: [LOW, *points, HIGH] if number == 1 else points for name, points in inner.items()}
        answers = decide(number, asked)
        for name, (low, high) in intervals.items():
            reads = list(answers[name])
            try:
                if number == 1:
                    bracketed(reads)
                    reads = reads[1:-1]
                intervals[name] = narrow(low, high, inner[name], reads)
            except MeasureError as error:
                where = f"at the {name} common mode, {COMMON_MODES[name]:g} VDD, round {number}"
                raise MeasureError(f"{where}: {error}") from None
    return {name: (low + high) / 2 for name, (low, high) in intervals.items()}


def worst(offsets):
    return max(offsets.values(), key=abs)


def simulator(folder, header, netlist, supply, cell=CELL):
    """A decide function for search that runs each round as one ngspice run in a folder of its own."""
    def decide(number, asked):
        place = Path(folder) / f"round{number}"
        shutil.rmtree(place, ignore_errors=True)
        spice.run(place, deck(header, netlist, asked, cell), "offset.sp")
        return {name: decisions(place / f"{name}.txt", differences, COMMON_MODES[name], supply)
                for name, differences in asked.items()}
    return decide


def figures(offsets):
    signed = worst(offsets)
    found = {"offset_mv": abs(signed) * 1e3, "signed_mv": signed * 1e3}
    return found | {f"offset_{name}_mv": value * 1e3 for name, value in offsets.items()}


def main():
    try:
        folder, header, netlist, supply = spice.command_inputs()
    except ValueError as error:
        print(f"girsa.offset: {error}", file=sys.stderr)
        return 2
    try:
        offsets = search(simulator(folder, header, netlist, supply))
    except (MeasureError, OSError) as error:
        print(f"girsa.offset: {error}", file=sys.stderr)
        return 1
    for name, value in figures(offsets).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
