import contextlib
import dataclasses
import math
import multiprocessing
import shutil
import sys
import tomllib
from pathlib import Path

import numpy

from girsa import cell, netlist, open_tail, post, retention, sizing, spice
from girsa.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

GROUPS = {
    cell.NAME: {"pull_up": ("MPL", "MPR"), "pull_down": ("MNL", "MNR"), "tail": ("MTL", "MTR"), "access": ("MAL", "MAR")},
    cell.SIX_T: {"pull_up": ("MPL", "MPR"), "pull_down": ("MNL", "MNR"), "access": ("MAL", "MAR")},
}

# kept between the nominal figure and the limit, to cover the spread of the 40 mismatch samples: about three sigma
# of the all-minimum cell's extracted samples, and a factor of two for the leakage
MARGINS = {
    "hold.snm_mv": 100.0,
    "write.trip_pct": 10.0,
    "retention.drv_mv": 160.0,
    "leakage.cell_pa": 100.0,
    "assist.rise_pp": 15.0,
    "read.snm_mv": 60.0,
}

READ_CORNERS = ("tt", "ss", "ff", "sf", "fs")
READ_TEMPS = (-40, 125)

# a trial's retention search starts its descent here, as a cell that is not open at 0.9 V misses by far
RETENTION_TOP = 0.9

FIGURE_OF = {"hold": "snm_mv", "write": "trip_pct", "leakage": "cell_pa", "assist": "rise_pp", "read": "snm_mv"}

# a stored 0 must outlast twice the 10 us for which column_disturb holds WE, at the corner where it is lost fastest,
# so that a column keeps its data with a tail held open even without the tail pulse of the write driver
OPEN_TAIL = ("ff", 125.0, 10000.0, 10000.0)

BUDGET = {"seed": 1, "population": 3, "generations": 6, "rounds": 10}

# first step of the closing pattern search, in grid steps of 5 nm
POLISH_STEP = 8

FAILED = 1e6
INFEASIBLE = 1e3
CANDIDATES = 6

# spread of the first population around the sizing the search starts from, as a share of each size's range
SPREAD = 0.1


@dataclasses.dataclass(frozen=True)
class Point:
    corner: str
    temp: float
    vdd: float

    def __str__(self):
        return f"{self.corner} {self.temp:g} C {self.vdd:g} V"


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    figure: str
    limit: float
    high: bool
    margin: float
    points: tuple = ()
    unit: str = ""

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def target(self):
        return self.limit + self.margin if self.high else self.limit - self.margin

    def left(self, value):
        """What a figure leaves beyond the limit and the kept margin, positive when it meets both."""
        return value - self.target if self.high else self.target - value

    def worst(self, values):
        return min(values) if self.high else max(values)

    @property
    def scale(self):
        return self.margin if self.margin > 0 else abs(self.limit) * 0.1 or 1.0


@dataclasses.dataclass
class Trial:
    sizes: dict
    area: float = math.nan
    figures: dict = dataclasses.field(default_factory=dict)
    error: str = ""
    runs: int = 0


def spec_rows(name=cell.NAME, config=spice.CONFIG):
    """The rows that the cell's benches measure, from the limits and the project's own rows, with the points at which
    the specification holds them and the margins that the refinement keeps."""
    entries = []
    for path in (spice.LIMITS, config):
        entries += tomllib.loads(Path(path).read_text()).get("spec", [])
    rows = []
    for entry in entries:
        figure = entry.get("figure", "")
        if entry.get("cell") != cell.NAME or figure not in MARGINS or entry.get("stretch"):
            continue
        if figure == "assist.rise_pp" and name != cell.NAME:
            continue
        at = entry.get("at", {})
        temps = at.get("temp", [])
        temps = temps if isinstance(temps, list) else [temps]
        points = []
        for corner in entry.get("corners", []):
            settings = spice.corner(corner)
            for temp in temps or [settings["temp"]]:
                points.append(Point(corner, float(temp), float(at.get("vdd", settings["vdd"]))))
        if not points:
            raise MeasureError(f"row {entry['name']} holds {figure} at no corner")
        high = "min" in entry
        rows.append(Row(entry["name"], figure, float(entry["min"] if high else entry["max"]), high, MARGINS[figure],
                        tuple(points), entry.get("unit", "")))
    if name == cell.NAME:
        corner, temp, limit, margin = OPEN_TAIL
        point = Point(corner, temp, float(spice.corner(corner)["vdd"]))
        rows.append(Row("open_tail", "open_tail.flip_ns", limit, True, margin, (point,), "ns"))
    if name == cell.SIX_T:
        points = tuple(Point(corner, float(temp), float(spice.corner(corner)["vdd"]))
                       for corner in READ_CORNERS for temp in READ_TEMPS)
        rows.append(Row("read_stability", "read.snm_mv", 0.0, True, MARGINS["read.snm_mv"], points, "mV"))
    return rows


def area_row(name):
    """The area limit of a cell. The 6T cell has no layout generator yet, so its objective is the sum of its gate
    areas and it has no area limit."""
    if name != cell.NAME:
        return None
    entries = tomllib.loads(spice.LIMITS.read_text())["spec"]
    limit = next(entry["max"] for entry in entries if entry.get("figure") == f"{cell.NAME}.area_um2")
    return Row("cell_area", f"{cell.NAME}.area_um2", float(limit), False, 0.0, (), "um2")


def area_of(name, sizes):
    if name == cell.NAME:
        from girsa.layout import bitcell

        return bitcell.area(sizes)
    return sum(size.w * size.l for size in sizes.values())


def bench_path(name, bench):
    folder = BENCHES if name == cell.NAME else BENCHES / name
    return folder / f"{bench}.sp"


def run_bench(folder, name, bench, header_file, netlist_file, supply):
    spice.run_bench(folder, bench_path(name, bench), f".include {header_file}", netlist_file,
                    f"{bench} bench of a refinement trial")
    return reader(name, bench)(folder, supply)


def reader(name, bench):
    if bench == "read":
        return post.hold
    if bench == "leakage" and name == cell.SIX_T:
        return lambda folder, supply: post.leakage(folder, supply, ("vdd", "vbl", "vblb"))
    return post.BENCHES[bench]


def measure_point(folder, name, bench, point, netlist_file):
    """One figure of one bench at one point, and the ngspice runs it took."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    header_file = folder / "header.sp"
    header_file.write_text(spice.header(point.corner, temp=point.temp, vdd=point.vdd))
    if bench == "retention":
        top = min(RETENTION_TOP, point.vdd)
        lowest, runs = retention.retention(folder, header_file, netlist_file, top, bench_path(name, "hold"))
        return lowest * 1e3, runs
    if bench == "open_tail":
        figures = open_tail.survival(folder, f".include {header_file}", netlist_file, point.vdd, open_tail.STOP)
        return figures["flip_ns"], 1
    figures = run_bench(folder, name, bench, header_file, netlist_file, point.vdd)
    return figures[FIGURE_OF[bench]], 1


def evaluate(trial, name, rows, folder):
    """Fills a trial's area and its figure of every row at every point of the row. A run that fails or cannot be read
    leaves the trial with an error, which makes it infeasible."""
    folder = Path(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        trial.area = area_of(name, trial.sizes)
        netlist_file = folder / f"{name}.spice"
        netlist_file.write_text(netlist.cell_text(trial.sizes, "a refinement trial", name))
        for row in rows:
            for point in row.points:
                place = folder / f"{row.name}_{point.corner}_{point.temp:g}"
                value, runs = measure_point(place, name, row.bench, point, netlist_file)
                trial.runs += runs
                if not math.isfinite(value):
                    raise MeasureError(f"{row.name} at {point} gave {value}")
                trial.figures[(row.name, point)] = value
    except (MeasureError, ValueError, OSError) as error:
        trial.error = str(error).splitlines()[0] if str(error) else type(error).__name__
    return trial


def judge(trial, rows, area=None):
    """Per row the worst figure over its points and what it leaves beyond limit and margin. None when a figure is
    missing, as after a failed run."""
    verdicts = {}
    for row in rows:
        values = [trial.figures.get((row.name, point)) for point in row.points]
        if not values or None in values:
            return None
        worst = row.worst(values)
        verdicts[row.name] = (worst, row.left(worst))
    if area is not None:
        verdicts[area.name] = (trial.area, area.left(trial.area))
    return verdicts


def standing(trial, rows, area=None):
    """Whether a trial meets every row with its margin, the row with the least left in units of its margin, what that
    row leaves, and the objective of the search. A failed or incomplete trial is infeasible and scores worst."""
    verdicts = None if trial.error or not math.isfinite(trial.area) else judge(trial, rows, area)
    if verdicts is None:
        return False, None, -math.inf, FAILED
    scales = {row.name: row.scale for row in rows} | ({area.name: area.scale} if area else {})
    least = min(verdicts, key=lambda name: verdicts[name][1] / scales[name])
    if all(left >= 0 for _, left in verdicts.values()):
        return True, least, verdicts[least][1], trial.area
    shortfall = sum(-left / scales[name] for name, (_, left) in verdicts.items() if left < 0)
    return False, least, verdicts[least][1], INFEASIBLE + shortfall


def worst_points(trial, rows):
    """For each row, the point where a trial measured at every point has its worst figure."""
    chosen = {}
    for row in rows:
        values = [trial.figures[(row.name, point)] for point in row.points]
        chosen[row.name] = row.points[values.index(row.worst(values))]
    return chosen


class Space:
    """Widths and lengths of the device groups as whole steps of the layout grid. Devices outside the groups, the
    read stack of the 10T cell, keep the sizes of the start."""

    def __init__(self, name, start):
        self.name = name
        self.start = dict(start)
        self.groups = GROUPS[name]
        self.step = sizing.nm(sizing.GRID)

    @property
    def bounds(self):
        width = (sizing.nm(sizing.MIN_WIDTH) // self.step, sizing.nm(sizing.MAX_WIDTH) // self.step)
        length = (sizing.nm(sizing.MIN_LENGTH) // self.step, sizing.nm(sizing.MAX_LENGTH) // self.step)
        return [bound for _ in self.groups for bound in (width, length)]

    def sizes(self, vector):
        sizes = dict(self.start)
        for i, devices in enumerate(self.groups.values()):
            w, l = (int(round(value)) * self.step / 1000 for value in vector[2 * i:2 * i + 2])
            for device in devices:
                sizes[device] = sizing.Size(w, l)
        return sizes

    def vector(self, sizes):
        values = []
        for devices in self.groups.values():
            size = sizes[devices[0]]
            values += [sizing.nm(size.w) // self.step, sizing.nm(size.l) // self.step]
        return numpy.array(values, dtype=float)

    def random(self, seed):
        generator = numpy.random.default_rng(seed)
        return numpy.array([generator.integers(low, high + 1) for low, high in self.bounds], dtype=float)

    def population(self, first, count, seed):
        """count members spread normally around first, on the grid and within the bounds, with first itself as the
        first member."""
        generator = numpy.random.default_rng(seed)
        low, high = (numpy.array(ends, dtype=float) for ends in zip(*self.bounds))
        members = first + generator.normal(size=(count, len(first))) * SPREAD * (high - low)
        members[0] = first
        return numpy.clip(numpy.round(members), low, high)


def key(sizes):
    return tuple(sorted((name, sizing.nm(size.w), sizing.nm(size.l)) for name, size in sizes.items()))


class Search:
    """The bookkeeping of one refinement: every trial with the rows it was judged on, the ngspice runs spent, and the
    runs spent when the first trial met every row and when the best trial was found."""

    def __init__(self, name, rows, area, folder, pool=None):
        self.name = name
        self.rows = rows
        self.area = area
        self.folder = Path(folder)
        self.pool = pool
        self.trials = []
        self.checked = {}
        self.runs = 0
        self.first_feasible_runs = None
        self.best = None
        self.best_runs = None
        self.chosen = {}

    def note(self, trial, rows):
        self.runs += trial.runs
        feasible, _, _, objective = standing(trial, rows, self.area)
        self.trials.append((trial, rows, feasible, objective))
        if feasible and self.first_feasible_runs is None:
            self.first_feasible_runs = self.runs
        if feasible and (self.best is None or objective < self.best[3]):
            self.best = self.trials[-1]
            self.best_runs = self.runs
        return objective

    def _map(self, function, jobs):
        return self.pool.starmap(function, jobs) if self.pool else [function(*job) for job in jobs]

    def batch(self, sizings):
        """Trials of the sizings at the worst points found so far, and their objectives."""
        rows = [dataclasses.replace(row, points=tuple(self.chosen[row.name])) if row.name in self.chosen else row
                for row in self.rows]
        first = len(self.trials)
        jobs = [(Trial(sizes), self.name, rows, self.folder / f"trial{first + k}") for k, sizes in enumerate(sizings)]
        return [self.note(trial, rows) for trial in self._map(evaluate, jobs)]

    def check(self, sizes):
        """A trial measured at every point of every row, one job for each row and point, kept by sizing."""
        if key(sizes) in self.checked:
            return self.checked[key(sizes)]
        place = self.folder / f"check{len(self.checked)}"
        jobs = [(Trial(sizes), self.name, [dataclasses.replace(row, points=(point,))], place / f"{row.name}_{k}")
                for row in self.rows for k, point in enumerate(row.points)]
        trial = Trial(sizes, area=area_of(self.name, sizes))
        for part in self._map(evaluate, jobs):
            trial.runs += part.runs
            trial.figures |= part.figures
            trial.error = trial.error or part.error
        self.runs += trial.runs
        self.checked[key(sizes)] = trial
        return trial

    def widen(self, trial):
        """Adds to the points of the search each row's worst point of a fully checked trial, and returns the rows that
        gained a point."""
        if trial.error:
            return []
        grown = []
        for row in self.rows:
            worst = worst_points(trial, [row])[row.name]
            points = self.chosen.setdefault(row.name, [])
            if worst not in points:
                points.append(worst)
                grown.append(row.name)
        return grown

    def progress(self, generation, generations, stage="generation"):
        line = f"refine: {stage} {generation} of {generations}, {len(self.trials)} trials, {self.runs} ngspice runs"
        if self.best is None:
            trial, rows, _, _ = min(self.trials, key=lambda entry: entry[3])
            _, least, left, _ = standing(trial, rows, self.area)
            return line + f", no trial meets every row yet, the closest misses {least} by {-left:.4g}"
        trial, rows, _, _ = self.best
        _, least, left, _ = standing(trial, rows, self.area)
        unit = next((row.unit for row in rows if row.name == least), "um2")
        measure = "area" if self.area else "gate area"
        return line + f", best {measure} {trial.area:.4g} um2, least margin left {least} {left:+.4g} {unit}"


def search(name, start, rows, folder, seed, population, generations, rounds, from_random=False, jobs=1, out=sys.stdout):
    """Differential evolution over the device groups from a start sizing or from a random one, closed by a pattern
    search around its best trial. Returns the search and the trial of the smallest objective that also meets every row
    at every point, or None."""
    from scipy.optimize import differential_evolution

    space = Space(name, start)
    first = space.random(seed) if from_random else space.vector(start)
    area = area_row(name)
    with multiprocessing.Pool(jobs) if jobs > 1 else contextlib.nullcontext() as pool:
        book = Search(name, rows, area, folder, pool)
        opening = book.check(space.sizes(first))
        book.note(opening, rows)
        if opening.error:
            raise MeasureError(f"the first sizing of the search cannot be measured: {opening.error}")
        print(f"refine: the first sizing, {'area' if area else 'gate area'} {opening.area:.4g} um2", file=out)
        print(report(book, opening), file=out, flush=True)
        book.widen(opening)

        generation = [0]

        def after(intermediate_result):
            generation[0] += 1
            sizes = space.sizes(intermediate_result.x)
            book.widen(book.check(sizes))
            print(book.progress(generation[0], generations), file=out, flush=True)

        members = space.population(first, population * len(space.bounds), seed)
        differential_evolution(_unused, space.bounds, seed=seed, maxiter=generations, init=members,
                               integrality=[True] * len(space.bounds),
                               polish=False, tol=0, atol=0, updating="deferred",
                               workers=lambda _, vectors: book.batch([space.sizes(v) for v in vectors]),
                               callback=after)
        polish(book, space, rounds, out)

        chosen = pick(book, CANDIDATES)
    return book, chosen


def moves(space, vector, step):
    """The neighbours of a vector one step away along each size, in both directions, that lie within the bounds."""
    found = []
    for i, (low, high) in enumerate(space.bounds):
        for sign in (-1, 1):
            neighbour = vector.copy()
            neighbour[i] += sign * step
            if low <= neighbour[i] <= high:
                found.append(neighbour)
    return found


def polish(book, space, rounds, out=sys.stdout):
    """A pattern search on the grid from the best trial that meets every row. Each round tries every neighbour at the
    present step, moves to the best that scores lower, and halves the step when none does."""
    if book.best is None:
        return
    current, score = space.vector(book.best[0].sizes), book.best[3]
    step = POLISH_STEP
    for number in range(1, rounds + 1):
        if step < 1:
            break
        neighbours = moves(space, current, step)
        scores = book.batch([space.sizes(vector) for vector in neighbours])
        best = int(numpy.argmin(scores))
        if scores[best] < score:
            current, score = neighbours[best], scores[best]
            book.widen(book.check(space.sizes(current)))
        else:
            step //= 2
        print(book.progress(number, rounds, "polish round"), file=out, flush=True)


def pick(book, count):
    """The smallest feasible trial that also meets every row at every point, trying at most count of them in order
    of objective."""
    seen, tried = set(), 0
    for trial, _, feasible, _ in sorted(book.trials, key=lambda entry: entry[3]):
        if not feasible or key(trial.sizes) in seen:
            continue
        seen.add(key(trial.sizes))
        if tried == count:
            break
        tried += 1
        full = book.check(trial.sizes)
        if standing(full, book.rows, book.area)[0]:
            return full
    return None


def _unused(vector):
    raise RuntimeError("the search evaluates trials in batches only")


def report(book, trial):
    lines = ["row                    worst figure     at                   kept margin  left"]
    verdicts = judge(trial, book.rows, book.area)
    for row in book.rows + ([book.area] if book.area else []):
        worst, left = verdicts[row.name]
        where = str(worst_points(trial, [row])[row.name]) if row.points else "layout"
        lines.append(f"{row.name:22} {worst:10.4g} {row.unit:5} {where:20} {row.margin:8g}  {left:+.4g}")
    return "\n".join(lines)


def text(book, trial, command, start_source):
    lines = [sizing.text(book.name, trial.sizes, [f"written by {command}", f"started from {start_source}"])]
    lines += ["# the margin kept between each row's limit and its worst nominal figure, and that figure",
              "[margin]"]
    verdicts = judge(trial, book.rows, book.area)
    for row in book.rows:
        worst, _ = verdicts[row.name]
        where = worst_points(trial, [row])[row.name]
        lines.append(f'{row.name} = {{ kept = {row.margin:g}, worst = {worst:.4g}, at = "{where}", unit = "{row.unit}" }}')
    if book.area:
        lines.append(f'{book.area.name} = {{ kept = 0, worst = {trial.area:.4g}, at = "layout", unit = "um2" }}')
    return "\n".join(lines) + "\n"


def command(args):
    name, start = sizing.load_cell(args.start)
    out = args.out or ("design/sram10t.toml" if name == cell.NAME else "design/sram6t.toml")
    rows = spec_rows(name)
    budget = (f"--seed {args.seed} --population {args.population} --generations {args.generations} "
              f"--rounds {args.rounds}")
    starts = ["start", "random"] if args.compare else [args.begin]
    results = {}
    for begin in starts:
        print(f"refine: {name} from the {begin} sizing, {budget}", flush=True)
        folder = Path(args.runs) / name / begin
        shutil.rmtree(folder, ignore_errors=True)
        results[begin] = search(name, start, rows, folder, args.seed, args.population, args.generations,
                                args.rounds, begin == "random", args.jobs)

    if args.compare:
        print(comparison(results))
    book, chosen = results[starts[0]]
    if chosen is None:
        print(f"girsa: no trial met every row at every point among the {CANDIDATES} best", file=sys.stderr)
        return 1
    print(report(book, chosen))
    source = f"{args.start}" if starts[0] == "start" else f"a random sizing of seed {args.seed}"
    line = f"girsa refine --start {args.start} {budget}" + (" --from random" if starts[0] == "random" else "")
    netlist.replace_file(out, text(book, chosen, line, source).encode())
    print(f"wrote {out}")
    return 0


def comparison(results):
    lines = ["start    trials  ngspice runs  runs to the first feasible  runs to the best  best area  checked area"]
    for begin, (book, chosen) in results.items():
        first = "none" if book.first_feasible_runs is None else str(book.first_feasible_runs)
        best = "none" if book.best_runs is None else str(book.best_runs)
        area = "none" if book.best is None else f"{book.best[0].area:.4g}"
        final = "none" if chosen is None else f"{chosen.area:.4g}"
        lines.append(f"{begin:8} {len(book.trials):6d}  {book.runs:12d}  {first:>26}  {best:>16}  {area:>9}  {final:>12}")
    return "\n".join(lines)
