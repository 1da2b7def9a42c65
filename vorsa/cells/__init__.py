# ----------------------------------------------------------------------
# __init__.py           Circuit tables of the row cells
# ----------------------------------------------------------------------
import importlib
from dataclasses import dataclass, field, replace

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
class Resistor:
    name: str
    model: str
    plus: str
    minus: str
    bulk: str
    w_um: float
    l_um: float

    @property
    def finger_w_um(self):
        return self.w_um


@dataclass(frozen=True)
class Method:
    """Layout method parameters of a switch device and its gate line."""
    drain_area_um2: float          # least drawn drain Activ
    contact_pitch_um: float        # contact centres along each diffusion
    interleave: bool               # source and drain diffusions alternate
    drain_contact_gate_um: float   # drain contact edge to gate edge
    gate_res_kohm: float           # series rppd in the gate line
    description: str = ""          # a variant's, in its cell description


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str                 # input, output, inout
    function: str = ""             # Liberty function of an output
    switch: bool = False           # the switch_pin of a power switch
    passive: bool = False          # an output whose load its input charges through the cell


@dataclass(frozen=True)
class Supply:
    name: str
    kind: str                      # primary_power, primary_ground, backup_power, internal_power
    switch_function: str = ""      # an internal supply: when its switch is off
    pg_function: str = ""          # an internal supply: the supply it switches


@dataclass(frozen=True)
class Retention:
    """The balloon latch of a retention flip-flop and its controls."""
    save: str                      # while high, the balloon latch copies the slave
    restore: str                   # while high with the clock low, the slave takes the balloon's value
    supply: str                    # the backup supply that keeps the balloon latch alive
    island: tuple = ()             # PMOS whose body is the backup supply's NWell island


@dataclass(frozen=True)
class Cell:
    name: str
    description: str
    pins: list
    supplies: list
    devices: list = field(default_factory=list)
    slews: tuple = ()              # ns, index of the delay tables
    loads: tuple = ()              # pF
    method: Method = None
    bias: tuple = ()               # ((supply, share of VDD), ...) held by a source in characterisation
    capacitance_bias: tuple = ()   # the same for input capacitance, where it differs
    settle_ns: float = 1.0         # after an edge, for the output and the input charge to settle
    clocked_on: str = ""           # a flip-flop's clock, as in a Liberty ff group
    next_state: str = ""           # the data it stores
    clear: str = ""                # its asynchronous pin and active level that force the state to 0
    preset: str = ""               # the same, forcing it to 1
    constraint_slews: tuple = ()   # ns, index of its constraint and pulse width tables
    retention: Retention = None    # a retention flip-flop's balloon latch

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
    "HVHDR_X8": "hvhdr_x8",
    "HVSWDRV":  "hvswdrv",
    "HVRETDFF_X1": "hvretdff_x1",
}

# Variants with another layout method, built on request and judged in a
# configuration of their own: name: (library cell, method attribute)
VARIANTS = {
    "HVHDR_X8_MIN": ("HVHDR_X8", "METHOD_MIN"),
}

PLANNED = [
    "HVINV_X1", "HVTAP", "HVHDR_X8", "HVSWDRV", "HVRETDFF_X1",
    "HVBUF_X2", "HVTIEHI", "HVTIELO", "HVFILL_1", "HVFILL_4", "HVHDR_X32",
]


def module_name(name):
    """The module of a library cell or of a variant's library cell."""
    return BUILT[VARIANTS[name][0]] if name in VARIANTS else BUILT[name]


def get(name):
    if name not in BUILT and name not in VARIANTS:
        if name in PLANNED:
            raise VorsaError(f"cell {name} is planned but not built yet")
        raise VorsaError(f"unknown cell {name!r}; built cells are {', '.join(BUILT)}, "
                         f"variants {', '.join(VARIANTS)}")
    module = importlib.import_module(f"{__name__}.{module_name(name)}")
    if name not in VARIANTS:
        return module.CELL
    method = getattr(module, VARIANTS[name][1])
    return replace(module.CELL, name=name, method=method,
                   description=f"{module.CELL.description}, {method.description}")


def built():
    return [get(name) for name in BUILT]
