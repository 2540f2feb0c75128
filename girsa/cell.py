import dataclasses


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str

    @property
    def model(self):
        return f"sky130_fd_pr__{self.kind}_01v8"


NAME = "sram10t_cell"

PORTS = ("BL", "BLB", "RBL", "LW", "RW", "WL", "RWL", "VDD", "VSS")

DEVICES = (
    Device("MPL", "pfet", "Q", "QB", "VDD", "VDD"),
    Device("MNL", "nfet", "Q", "QB", "TL", "VSS"),
    Device("MTL", "nfet", "TL", "LW", "VSS", "VSS"),
    Device("MPR", "pfet", "QB", "Q", "VDD", "VDD"),
    Device("MNR", "nfet", "QB", "Q", "TR", "VSS"),
    Device("MTR", "nfet", "TR", "RW", "VSS", "VSS"),
    Device("MAL", "nfet", "BL", "WL", "Q", "VSS"),
    Device("MAR", "nfet", "BLB", "WL", "QB", "VSS"),
    Device("MRS", "nfet", "RX", "Q", "TL", "VSS"),
    Device("MRA", "nfet", "RBL", "RWL", "RX", "VSS"),
)


def device(name):
    for one in DEVICES:
        if one.name == name:
            return one
    raise KeyError(f"{NAME} has no device {name}")


SIX_T = "sram6t_cell"

SIX_T_PORTS = ("BL", "BLB", "WL", "VDD", "VSS")

SIX_T_DEVICES = (
    Device("MPL", "pfet", "Q", "QB", "VDD", "VDD"),
    Device("MNL", "nfet", "Q", "QB", "VSS", "VSS"),
    Device("MPR", "pfet", "QB", "Q", "VDD", "VDD"),
    Device("MNR", "nfet", "QB", "Q", "VSS", "VSS"),
    Device("MAL", "nfet", "BL", "WL", "Q", "VSS"),
    Device("MAR", "nfet", "BLB", "WL", "QB", "VSS"),
)

PORTS_OF = {NAME: PORTS, SIX_T: SIX_T_PORTS}
DEVICES_OF = {NAME: DEVICES, SIX_T: SIX_T_DEVICES}


ARRAY = "sram10t_array8x8"
ROWS = 8
COLUMNS = 8
ROW_PORTS = ("WL", "RWL")
COLUMN_PORTS = ("BL", "BLB", "RBL", "LW", "RW")
SUPPLIES = ("VDD", "VSS")


def array_ports():
    ports = [f"{port}{column}" for port in COLUMN_PORTS for column in range(COLUMNS)]
    ports += [f"{port}{row}" for port in ROW_PORTS for row in range(ROWS)]
    return ports + list(SUPPLIES)


def array_nets(row, column):
    """The array nets on the ports of the cell at row and column, in the order of PORTS."""
    nets = {port: f"{port}{column}" for port in COLUMN_PORTS} | {port: f"{port}{row}" for port in ROW_PORTS}
    return [nets.get(port, port) for port in PORTS]
