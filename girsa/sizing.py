import dataclasses
import math
import tomllib
from pathlib import Path

from girsa import cell

GRID = 0.005
MIN_WIDTH = 0.42
MAX_WIDTH = 1.68
MIN_LENGTH = 0.15
MAX_LENGTH = 1.0


class SizingError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Size:
    w: float
    l: float


def nm(microns):
    return int(round(microns * 1000))


def microns(nanometres):
    whole, part = divmod(nanometres, 1000)
    return f"{whole}.{part:03d}".rstrip("0").rstrip(".")


def read(path):
    try:
        return tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise SizingError(f"{path}: no such sizing file") from None
    except IsADirectoryError:
        raise SizingError(f"{path}: a folder, not a sizing file") from None
    except UnicodeDecodeError:
        raise SizingError(f"{path}: not a text file") from None
    except OSError as error:
        raise SizingError(f"{path}: cannot read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None


def dimension(path, name, key, value, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"{path}: {name} {key} must be a number in um")
    if isinstance(value, float) and not math.isfinite(value):
        raise SizingError(f"{path}: {name} {key} is {value}, not a finite number")

    # compare before any conversion, as TOML integers have no size limit
    if value < low:
        raise SizingError(f"{path}: {name} {key} = {value} um is below {low} um, which the models do not cover")
    if value > high:
        raise SizingError(f"{path}: {name} {key} = {value} um is above {high} um, the largest size GIRSA accepts")

    nanometres = nm(value)
    if abs(value * 1000 - nanometres) > 1e-6 or nanometres % nm(GRID):
        raise SizingError(f"{path}: {name} {key} = {value} um is off the {GRID} um grid")
    return nanometres / 1000


def load(path, name=cell.NAME):
    return load_cell(path, name)[1]


def load_cell(path, name=None):
    """The cell named by a sizing file and the sizes of its devices. A name, where given, is the only cell accepted."""
    path = Path(path)
    table = read(path)
    found = table.get("cell")
    if name is not None and found != name:
        raise SizingError(f"{path}: cell must be {name}")
    if not isinstance(found, str) or found not in cell.DEVICES_OF:
        raise SizingError(f"{path}: cell must be one of {', '.join(cell.DEVICES_OF)}")
    given = table.get("device", {})
    if not isinstance(given, dict):
        raise SizingError(f"{path}: device must be a table of the cell's devices")
    return found, device_sizes(path, given, [one.name for one in cell.DEVICES_OF[found]], found)


def device_sizes(path, given, wanted, owner):
    """The size of each wanted device of owner, a cell or a block, from the entries of a sizing file."""
    if unknown := sorted(set(given) - set(wanted)):
        raise SizingError(f"{path}: no device {', '.join(unknown)} in {owner}")
    if missing := [name for name in wanted if name not in given]:
        raise SizingError(f"{path}: no size for {', '.join(missing)} in {owner}")

    sizes = {}
    for device in wanted:
        entry = given[device]
        if not isinstance(entry, dict):
            raise SizingError(f"{path}: {owner} {device} needs a table of w and l in um")
        if set(entry) != {"w", "l"}:
            raise SizingError(f"{path}: {owner} {device} needs w and l in um, and nothing else")
        sizes[device] = Size(dimension(path, device, "w", entry["w"], MIN_WIDTH, MAX_WIDTH),
                             dimension(path, device, "l", entry["l"], MIN_LENGTH, MAX_LENGTH))
    return sizes


def text(name, sizes, comments=()):
    """A sizing file of a cell, each size exactly as the layout draws it, after comment lines."""
    lines = [f"# {comment}" for comment in comments] + [f'cell = "{name}"', "", "[device]"]
    lines += [f"{device} = {{ w = {microns(nm(size.w))}, l = {microns(nm(size.l))} }}" for device, size in sizes.items()]
    return "\n".join(lines) + "\n"
