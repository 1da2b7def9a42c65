# ----------------------------------------------------------------------
# kit.py                The kit's own Liberty, read for reference
# ----------------------------------------------------------------------
from dataclasses import dataclass

from liberty.parser import parse_liberty

from .. import tech
from ..errors import VorsaError
from ..files import read_text

LIBRARY = "libs.ref/sg13g2_stdcell/lib"
PROCESS = {"tt": "typ", "ss": "slow", "ff": "fast"}


@dataclass(frozen=True)
class KitCell:
    name: str
    area: float
    inputs: tuple
    outputs: dict                 # pin: function
    slews: tuple                  # ns, the index of its first delay table
    loads: tuple                  # pF
    group: object                 # the parsed cell group


def library_path(corner, kit=tech.KIT):
    """The kit's stdcell Liberty of a corner's process, supply and temperature."""
    if corner.process not in PROCESS:
        raise VorsaError(f"the kit ships no stdcell Liberty for process {corner.process}")
    volts = f"{corner.vdd:.2f}".replace(".", "p")
    temp = f"{corner.temp:g}".replace("-", "m")
    return tech.kit_file(f"{LIBRARY}/sg13g2_stdcell_{PROCESS[corner.process]}_{volts}V_{temp}C.lib", kit)


def parse(text, path):
    try:
        return parse_liberty(text)
    except Exception as error:  # liberty-parser raises lark's own errors
        raise VorsaError(f"{path}: not Liberty ({str(error).splitlines()[0][:120]})") from None


def read(path, hint=""):
    return parse(read_text(path, hint), path)


def value(attribute):
    return getattr(attribute, "value", attribute)


def numbers(group, key, path):
    try:
        return tuple(float(word) for word in str(value(group.get_attributes(key)[0][0])).split(","))
    except (IndexError, TypeError, ValueError):
        raise VorsaError(f"{path}: {group.group_name} has no readable {key}") from None


def cells(names, corner, kit=tech.KIT, path=None):
    """{name: KitCell} for the named cells of the kit's Liberty."""
    path = path or library_path(corner, kit)
    library = read(path)
    found = {}
    for name in names:
        groups = library.get_groups("cell", name)
        if not groups:
            raise VorsaError(f"{path}: no cell {name}")
        group = groups[0]
        inputs, outputs = [], {}
        for pin in group.get_groups("pin"):
            direction = str(value(pin.get("direction", "")))
            if direction == "input":
                inputs.append(pin.args[0])
            elif direction == "output":
                function = pin.get("function")
                if function is None:
                    raise VorsaError(f"{path}: output {pin.args[0]} of {name} has no function")
                if pin.get("three_state") is not None:
                    raise VorsaError(f"{name}: output {pin.args[0]} is three-state, "
                                     f"which the characteriser does not handle yet")
                outputs[pin.args[0]] = str(value(function))
            else:
                raise VorsaError(f"{path}: pin {pin.args[0]} of {name} is {direction or 'of no direction'}")
        tables = [table for pin in group.get_groups("pin") for timing in pin.get_groups("timing")
                  for table in timing.get_groups("cell_rise")]
        if not tables:
            raise VorsaError(f"{path}: {name} has no cell_rise table")
        try:
            area = float(value(group.get("area")))
        except (TypeError, ValueError):
            raise VorsaError(f"{path}: {name} has no readable area") from None
        found[name] = KitCell(name, area, tuple(inputs), outputs,
                              numbers(tables[0], "index_1", path), numbers(tables[0], "index_2", path), group)
    return found
