# ----------------------------------------------------------------------
# __init__.py           Circuit tables of the row cells
# ----------------------------------------------------------------------
from dataclasses import dataclass, field

from ..errors import VorsaError


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w_um: float
    l_um: float
    fingers: int = 1

    @property
    def finger_w_um(self):
        return round(self.w_um / self.fingers, 6)


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str                 # input, output, inout
    function: str = ""             # Liberty function of an output


@dataclass(frozen=True)
class Supply:
    name: str
    kind: str                      # primary_power, primary_ground, backup_power


@dataclass(frozen=True)
class Cell:
    name: str
    description: str
    pins: list
    supplies: list
    devices: list = field(default_factory=list)
    slews: tuple = ()              # ns, index of the delay tables
    loads: tuple = ()              # pF

    @property
    def ports(self):
        return [pin.name for pin in self.pins] + [supply.name for supply in self.supplies]

    @property
    def has_logic(self):
        return bool(self.pins)


# cell name: module, in the plan's order
BUILT = {
    "HVINV_X1": "hvinv_x1",
    "HVTAP":    "hvtap",
}

PLANNED = [
    "HVINV_X1", "HVTAP", "HVHDR_X8", "HVSWDRV", "HVRETDFF_X1",
    "HVBUF_X2", "HVTIEHI", "HVTIELO", "HVFILL_1", "HVFILL_4", "HVHDR_X32",
]


def get(name):
    if name not in BUILT:
        if name in PLANNED:
            raise VorsaError(f"cell {name} is planned but not built yet")
        raise VorsaError(f"unknown cell {name!r}; built cells are {', '.join(BUILT)}")
    module = __import__(f"{__name__}.{BUILT[name]}", fromlist=["CELL"])
    return module.CELL


def built():
    return [get(name) for name in BUILT]
