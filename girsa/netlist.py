import errno
import os
from pathlib import Path

from girsa import cell, sizing


def microns(nanometres):
    whole, part = divmod(nanometres, 1000)
    return f"{whole}.{part:03d}".rstrip("0").rstrip(".")


def cell_text(sizes, source):
    lines = [f"* written by girsa netlist from {source}", f".subckt {cell.NAME} {' '.join(cell.PORTS)}"]
    for one in cell.DEVICES:
        size = sizes[one.name]
        w, l = microns(sizing.nm(size.w)), microns(sizing.nm(size.l))
        lines.append(f"X{one.name} {one.drain} {one.gate} {one.source} {one.bulk} {one.model} w={w} l={l}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def replace_file(path, data):
    """Write data to a temporary file beside path and rename it onto path.

    A failed write leaves path as it was and no temporary behind. An OSError is raised again with path as its file
    name, so that the caller can report the file it meant to write.
    """
    path = Path(path)
    temporary = path.with_name(f".{path.name}.{os.getpid()}")
    try:
        try:
            path.parent.mkdir(parents=True, exist_ok=True)
        except FileExistsError:
            raise NotADirectoryError(errno.ENOTDIR, os.strerror(errno.ENOTDIR)) from None
        try:
            temporary.write_bytes(data)
            os.replace(temporary, path)
        except BaseException:
            temporary.unlink(missing_ok=True)
            raise
    except OSError as error:
        raise OSError(error.errno, error.strerror or str(error), str(path)) from error
    return path


def write(sizes, source, folder):
    return replace_file(Path(folder) / f"{cell.NAME}.spice", cell_text(sizes, source).encode())
