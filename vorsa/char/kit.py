# ----------------------------------------------------------------------
# kit.py                The kit's own Liberty, read for reference
# ----------------------------------------------------------------------
from dataclasses import dataclass

from liberty.parser import parse_liberty

from .. import tech
from ..errors import VorsaError
from ..files import read_text
from . import seq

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
    state: object = None          # seq.State of a flip-flop
    constraint_slews: tuple = ()  # ns, the index of its first setup or hold table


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
        state, constraint_slews = flip_flop(group, inputs, outputs, path)
        found[name] = KitCell(name, area, tuple(inputs), outputs,
                              numbers(tables[0], "index_1", path), numbers(tables[0], "index_2", path), group,
                              state, constraint_slews)
    return found


def flip_flop(group, inputs, outputs, path):
    """(seq.State, constraint index) of a cell with an ff group, or (None, ()) of a cell with no state.
    Only the ff group is read, never the kit's constraint values."""
    name = group.args[0]
    for kind in ("latch", "statetable", "ff_bank", "latch_bank"):
        if group.get_groups(kind):
            raise VorsaError(f"{name}: has a {kind} group, which the characteriser does not handle yet")
    groups = group.get_groups("ff")
    if not groups:
        return None, ()
    if len(groups) > 1:
        raise VorsaError(f"{name}: has {len(groups)} ff groups, which the characteriser does not handle yet")
    ff = groups[0]
    for key in ("clear_preset_var1", "clear_preset_var2", "clocked_on_also"):
        if ff.get(key) is not None:
            raise VorsaError(f"{name}: its ff has {key}, which the characteriser does not handle yet")
    text = {key: str(value(ff.get(key))) if ff.get(key) is not None else ""
            for key in ("clocked_on", "next_state", "clear", "preset")}
    for key in ("clocked_on", "next_state"):
        if not text[key]:
            raise VorsaError(f"{path}: the ff of {name} has no {key}")
    state = seq.state(name, [str(arg) for arg in ff.args], text["clocked_on"], text["next_state"],
                      text["clear"], text["preset"], tuple(inputs), outputs)
    tables = [table for pin in group.get_groups("pin") for timing in pin.get_groups("timing")
              if str(value(timing.get("timing_type", ""))).startswith(("setup_", "hold_"))
              for table in timing.get_groups("rise_constraint") + timing.get_groups("fall_constraint")]
    if not tables:
        raise VorsaError(f"{path}: {name} has no setup or hold table to take a constraint index from")
    return state, numbers(tables[0], "index_1", path)
