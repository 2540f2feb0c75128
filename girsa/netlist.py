import errno
import os
from pathlib import Path

from girsa import cell, sizing


def subcircuit_text(name, ports, devices, sizes, source):
    """A subcircuit of devices, each as the layout draws its size."""
    lines = [f"* written by girsa netlist from {source}", f".subckt {name} {' '.join(ports)}"]
    for one in devices:
        size = sizes[one.name]
        w, l = sizing.microns(sizing.nm(size.w)), sizing.microns(sizing.nm(size.l))
        lines.append(f"X{one.name} {one.drain} {one.gate} {one.source} {one.bulk} {one.model} w={w} l={l}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def cell_text(sizes, source, name=cell.NAME):
    return subcircuit_text(name, cell.PORTS_OF[name], cell.DEVICES_OF[name], sizes, source)


def array_text(source):
    lines = [f"* written by girsa netlist from {source}", f".subckt {cell.ARRAY} {' '.join(cell.array_ports())}"]
    for row in range(cell.ROWS):
        for column in range(cell.COLUMNS):
            lines.append(f"Xcell_{row}_{column} {' '.join(cell.array_nets(row, column))} {cell.NAME}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def replace_files(files):
    """Write each (path, data) to a temporary file beside its path, and rename them onto their paths once all are
    written.

    A failed write leaves every path as it was and no temporary behind. An OSError is raised again with the path that
    failed as its file name, so that the caller can report the file it meant to write.
    """
    staged = []
    try:
        for path, data in files:
            path = Path(path)
            try:
                try:
                    path.parent.mkdir(parents=True, exist_ok=True)
                except FileExistsError:
                    raise NotADirectoryError(errno.ENOTDIR, os.strerror(errno.ENOTDIR)) from None
                if path.is_dir():
                    raise IsADirectoryError(errno.EISDIR, os.strerror(errno.EISDIR))
                temporary = path.with_name(f".{path.name}.{os.getpid()}")
                staged.append((temporary, path))
                temporary.write_bytes(data)
            except OSError as error:
                raise OSError(error.errno, error.strerror or str(error), str(path)) from error
        for temporary, path in staged:
            try:
                os.replace(temporary, path)
            except OSError as error:
                raise OSError(error.errno, error.strerror or str(error), str(path)) from error
    except BaseException:
        for temporary, _ in staged:
            temporary.unlink(missing_ok=True)
        raise
    return [path for _, path in staged]


def replace_file(path, data):
    return replace_files([(path, data)])[0]
