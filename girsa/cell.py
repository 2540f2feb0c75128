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
