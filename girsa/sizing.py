import dataclasses
import tomllib
from pathlib import Path

from girsa import cell

GRID = 0.005
MIN_WIDTH = 0.42
MIN_LENGTH = 0.15


class SizingError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Size:
    w: float
    l: float


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def load(path):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"{path}: no such sizing file") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None
    if table.get("cell") != cell.NAME:
        raise SizingError(f"{path}: cell must be {cell.NAME}")
    given = table.get("device", {})
    wanted = [one.name for one in cell.DEVICES]
    if unknown := sorted(set(given) - set(wanted)):
        raise SizingError(f"{path}: no device {', '.join(unknown)} in {cell.NAME}")
    if missing := [name for name in wanted if name not in given]:
        raise SizingError(f"{path}: no size for {', '.join(missing)}")
    sizes = {}
    for name in wanted:
        entry = given[name]
        if set(entry) != {"w", "l"} or not all(isinstance(entry[key], (int, float)) for key in ("w", "l")):
            raise SizingError(f"{path}: {name} needs w and l in um, and nothing else")
        size = Size(float(entry["w"]), float(entry["l"]))
        if size.w < MIN_WIDTH - 1e-9 or size.l < MIN_LENGTH - 1e-9:
            raise SizingError(f"{path}: {name} is below {MIN_WIDTH} um by {MIN_LENGTH} um, which the models do not cover")
        if not (on_grid(size.w) and on_grid(size.l)):
            raise SizingError(f"{path}: {name} is off the {GRID} um grid")
        sizes[name] = size
    return sizes
