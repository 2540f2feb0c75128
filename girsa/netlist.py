from pathlib import Path

from girsa import cell


def cell_text(sizes, source):
    lines = [f"* written by girsa netlist from {source}", f".subckt {cell.NAME} {' '.join(cell.PORTS)}"]
    for one in cell.DEVICES:
        size = sizes[one.name]
        lines.append(f"X{one.name} {one.drain} {one.gate} {one.source} {one.bulk} {one.model} w={size.w:g} l={size.l:g}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write(sizes, source, folder):
    path = Path(folder) / f"{cell.NAME}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(cell_text(sizes, source))
    return path
