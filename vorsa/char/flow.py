# ----------------------------------------------------------------------
# flow.py               vorsa char: the library and the kit cells
# ----------------------------------------------------------------------
import datetime
import json
from pathlib import Path

from .. import cells, corners, tech
from ..build import lef_area
from ..errors import VorsaError
from ..files import Outputs, read_text, read_toml
from ..template import ROOT
from ..views import liberty, verilog
from . import kit as kit_library
from . import plan, run
from .measure import Thresholds

THRESHOLDS = Thresholds(input=0.5, output=0.5, lower=0.2, upper=0.8, derate=1.0)
SPECIFY_CORNER = "tt_27"
LIBRARY_CONFIG = ROOT / "signoff" / "vorsa.toml"
KIT_CONFIG = ROOT / "signoff" / "kitref.toml"


def stamp(command, count, corner_names, cell_names):
    return {"command": command, "date": datetime.date.today().isoformat(), "runs": count,
            "workers": run.workers(), "corners": list(corner_names), "cells": list(cell_names)}


# ----------------------------------------------------------------------
# The library
# ----------------------------------------------------------------------
def library(corner_names, build, command, kit=tech.KIT):
    """Characterise every built cell with logic; write Liberty, Verilog and the run's record."""
    build = Path(build)
    chosen = [corners.get(name) for name in dict.fromkeys(corner_names)]
    logic_cells = [cell for cell in cells.built() if cell.has_logic]
    others = [cell for cell in cells.built() if not cell.has_logic]
    areas = {}
    for cell in cells.built():
        path = build / "lef" / f"{cell.name}.lef"
        areas[cell.name] = lef_area(path, read_text(path, f"; run vorsa cell {cell.name} first"))
    for cell in logic_cells:
        if not cell.slews or not cell.loads:
            raise VorsaError(f"{cell.name} has no index grid in its circuit table")

    names = [cell.name for cell in logic_cells]
    netlists = run.extract(LIBRARY_CONFIG, names, build / "extracted", build / "char" / "extract")
    targets = [plan.Target(cell.name, netlists[cell.name], plan.subcircuit_ports(netlists[cell.name], cell.name),
                           tuple(pin.name for pin in cell.pins if pin.direction == "input"),
                           {pin.name: pin.function for pin in cell.pins if pin.direction == "output"},
                           areas[cell.name], tuple(cell.slews), tuple(cell.loads),
                           bias=tuple(cell.bias), capacitance_bias=tuple(cell.capacitance_bias),
                           passive=tuple(pin.name for pin in cell.pins if pin.passive),
                           settle=cell.settle_ns, cell=cell)
               for cell in logic_cells]
    results, count = run.characterise(targets, chosen, build / "char", THRESHOLDS, kit)

    with Outputs() as outputs:
        paths = []
        for corner in chosen:
            name = liberty.library_name(corner)
            path = build / "lib" / f"{name}.lib"
            text = liberty.characterised(name, corner, results[corner.name],
                                         [(cell, areas[cell.name]) for cell in others], THRESHOLDS,
                                         f"{name}.lib  written by vorsa char")
            outputs.write_text(path, text)
            paths.append(path)
        typical = build / "lib" / f"{liberty.library_name(corners.get(SPECIFY_CORNER))}.lib"
        delays = specify_delays(outputs.read_text(typical), typical) if typical in outputs.staged or typical.exists() else {}
        for cell in cells.built():
            outputs.write_text(build / "verilog" / f"{cell.name}.v", verilog.write(cell, delays.get(cell.name, {}), SPECIFY_CORNER))
        record = stamp(command, count, [corner.name for corner in chosen], names)
        outputs.write_text(build / "char" / "run.json", json.dumps(record, indent=2) + "\n")
    return paths, count


def specify_delays(text, path):
    """{cell: {(related, pin): (rise, fall)}} from the middle entry of each delay table."""
    library = kit_library.parse(text, path)
    found = {}
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                related = str(kit_library.value(timing.get("related_pin")))
                pair = []
                for kind in ("cell_rise", "cell_fall"):
                    tables = timing.get_groups(kind)
                    if not tables:
                        raise VorsaError(f"{path}: {cell.args[0]} {related} to {pin.args[0]} has no {kind}")
                    values = tables[0].get_array("values")
                    pair.append(float(values[values.shape[0] // 2, values.shape[1] // 2]))
                found.setdefault(cell.args[0], {})[(related, pin.args[0])] = tuple(pair)
    return found


# ----------------------------------------------------------------------
# The kit cells
# ----------------------------------------------------------------------
def reference_setup(config=KIT_CONFIG):
    """(corner, cell names, Liberty path) of the kit-cell configuration."""
    data = read_toml(config)
    try:
        entry, = data["corner"]
        corner = corners.from_row(entry)
        path, = entry["lib"]
        names = data["library"]["cells"]
    except (KeyError, TypeError, ValueError) as error:
        raise VorsaError(f"{config}: needs one [[corner]] with one lib, and [library] cells ({error})") from None
    if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
        raise VorsaError(f"{config}: [library] cells must be a list of cell names")
    return corner, names, ROOT / path


def reference(build, command, kit=tech.KIT, config=KIT_CONFIG):
    """Liberty of the kit cells of the kit-cell configuration, on the kit's own index grid."""
    build = Path(build)
    corner, names, path = reference_setup(config)
    found = kit_library.cells(names, corner, kit)
    netlists = run.extract(config, names, build / "kitref" / "extracted", build / "kitref" / "extract")
    targets = [plan.Target(name, netlists[name], plan.subcircuit_ports(netlists[name], name), cell.inputs,
                           cell.outputs, cell.area, cell.slews, cell.loads)
               for name, cell in found.items()]
    results, count = run.characterise(targets, [corner], build / "kitref" / "char", THRESHOLDS, kit)
    name = f"vorsa_kitref_{corner.name}"
    with Outputs() as outputs:
        outputs.write_text(path, liberty.characterised(name, corner, results[corner.name], [], THRESHOLDS,
                                                       f"{path.name}  written by vorsa char --kit-cells"))
        outputs.write_text(build / "kitref" / "run.json",
                           json.dumps(stamp(command, count, [corner.name], names), indent=2) + "\n")
    return path, count

