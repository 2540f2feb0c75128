import dataclasses
from pathlib import Path

from girsa import cell, netlist, sizing
from girsa.cell import Device
from girsa.sizing import SizingError

SIZING = "design/column.toml"

PRECHARGE = "sram10t_precharge"
SENSE_AMP = "sram10t_sense_amp"
REFERENCE = "sram10t_reference"
COLUMN = "sram10t_col16"
ROWS = 16


@dataclasses.dataclass(frozen=True)
class Block:
    name: str
    ports: tuple
    devices: tuple


BLOCKS = {
    PRECHARGE: Block(PRECHARGE, ("BL", "BLB", "RBL", "RBLR", "PRE_N", "VDD", "VSS"), (
        Device("MPBL", "pfet", "BL", "PRE_N", "VDD", "VDD"),
        Device("MPBLB", "pfet", "BLB", "PRE_N", "VDD", "VDD"),
        Device("MPRBL", "pfet", "RBL", "PRE_N", "VDD", "VDD"),
        Device("MPRBLR", "pfet", "RBLR", "PRE_N", "VDD", "VDD"),
    )),

    # the input fingers are drawn on one diffusion in the order dummy, A, B, dummy, dummy, B, A, dummy, which is
    # common-centroid and gives XA and XB two dummy drains each
    SENSE_AMP: Block(SENSE_AMP, ("RBL", "RBLR", "SAE", "Q", "VDD", "VSS"), (
        Device("MDUMA1", "nfet", "XA", "VSS", "VSS", "VSS"),
        Device("MINA1", "nfet", "XA", "RBL", "TAIL", "VSS"),
        Device("MINB1", "nfet", "XB", "RBLR", "TAIL", "VSS"),
        Device("MDUMB1", "nfet", "XB", "VSS", "VSS", "VSS"),
        Device("MDUMB2", "nfet", "XB", "VSS", "VSS", "VSS"),
        Device("MINB2", "nfet", "XB", "RBLR", "TAIL", "VSS"),
        Device("MINA2", "nfet", "XA", "RBL", "TAIL", "VSS"),
        Device("MDUMA2", "nfet", "XA", "VSS", "VSS", "VSS"),
        Device("MTAIL", "nfet", "TAIL", "SAE", "VSS", "VSS"),
        Device("MLNA", "nfet", "OUTA", "OUTB", "XA", "VSS"),
        Device("MLNB", "nfet", "OUTB", "OUTA", "XB", "VSS"),
        Device("MLPA", "pfet", "OUTA", "OUTB", "VDD", "VDD"),
        Device("MLPB", "pfet", "OUTB", "OUTA", "VDD", "VDD"),
        Device("MROA", "pfet", "OUTA", "SAE", "VDD", "VDD"),
        Device("MROB", "pfet", "OUTB", "SAE", "VDD", "VDD"),
        Device("MRXA", "pfet", "XA", "SAE", "VDD", "VDD"),
        Device("MRXB", "pfet", "XB", "SAE", "VDD", "VDD"),
        Device("MQN", "nfet", "Q", "OUTB", "VSS", "VSS"),
        Device("MQP", "pfet", "Q", "OUTB", "VDD", "VDD"),
        Device("MBN", "nfet", "QB", "OUTA", "VSS", "VSS"),
        Device("MBP", "pfet", "QB", "OUTA", "VDD", "VDD"),
    )),

    # RBLR shares its charge with CS, which is emptied while PRE_N is low, so it stops at a fixed fraction of VDD; the
    # share device is a pfet so that it stays on up to the final level
    REFERENCE: Block(REFERENCE, ("RBLR", "RE", "PRE_N", "VDD", "VSS"), (
        Device("MSHARE", "pfet", "RBLR", "RE_N", "CS", "VDD"),
        Device("MEMPTY", "nfet", "CS", "PRE", "VSS", "VSS"),
        Device("MCAP", "nfet", "VSS", "CS", "VSS", "VSS"),
        Device("MREN", "nfet", "RE_N", "RE", "VSS", "VSS"),
        Device("MREP", "pfet", "RE_N", "RE", "VDD", "VDD"),
        Device("MPREN", "nfet", "PRE", "PRE_N", "VSS", "VSS"),
        Device("MPREP", "pfet", "PRE", "PRE_N", "VDD", "VDD"),
    )),
}


def column_ports():
    return (["BL", "BLB", "RBL", "RBLR", "LW", "RW"] + [f"WL{row}" for row in range(ROWS)]
            + [f"RWL{row}" for row in range(ROWS)] + ["PRE_N", "SAE", "Q", "VDD", "VSS"])


def load(path):
    """The sizes of every periphery block, by block and device."""
    path = Path(path)
    table = sizing.read(path)
    if unknown := sorted(set(table) - set(BLOCKS)):
        raise SizingError(f"{path}: no block {', '.join(unknown)}")
    sizes = {}
    for name, block in BLOCKS.items():
        given = table.get(name)
        if not isinstance(given, dict):
            raise SizingError(f"{path}: no table of sizes for {name}")
        sizes[name] = sizing.device_sizes(path, given, [one.name for one in block.devices], name)
    return sizes


def block_text(name, sizes, source):
    block = BLOCKS[name]
    return netlist.subcircuit_text(name, block.ports, block.devices, sizes, source)


def column_text(source):
    lines = [f"* written by girsa netlist from {source}", f".subckt {COLUMN} {' '.join(column_ports())}"]
    for row in range(ROWS):
        nets = {"WL": f"WL{row}", "RWL": f"RWL{row}"}
        lines.append(f"Xrow{row} {' '.join(nets.get(port, port) for port in cell.PORTS)} {cell.NAME}")
    lines.append(f"Xprecharge {' '.join(BLOCKS[PRECHARGE].ports)} {PRECHARGE}")
    lines.append(f"Xsense {' '.join(BLOCKS[SENSE_AMP].ports)} {SENSE_AMP}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def texts(sizes, source):
    """Every periphery netlist of a column sizing, by file name."""
    files = {f"{name}.spice": block_text(name, sizes[name], source) for name in BLOCKS}
    files[f"{COLUMN}.spice"] = column_text(source)
    return files
