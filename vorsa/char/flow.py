# ----------------------------------------------------------------------
# flow.py               vorsa char: the library and the kit cells
# ----------------------------------------------------------------------
import datetime
import json
import time
from pathlib import Path

import click

from .. import cells, corners, tech, wells
from ..build import lef_area
from ..errors import VorsaError
from ..files import Outputs, read_text, read_toml
from ..template import ROOT
from ..views import liberty, verilog
from . import kit as kit_library
from . import grid, plan, run, seq, stack
from .measure import Thresholds

THRESHOLDS = Thresholds(input=0.5, output=0.5, lower=0.2, upper=0.8, derate=1.0)
SPECIFY_CORNER = "tt_27"
LIBRARY_CONFIG = ROOT / "signoff" / "vorsa.toml"
KIT_CONFIG = ROOT / "signoff" / "kitref.toml"


def stamp(command, count, corner_names, cell_names):
    return {"command": command, "date": datetime.date.today().isoformat(), "runs": count,
            "workers": run.workers(), "corners": list(corner_names), "cells": list(cell_names)}


def build_variable(config, data, build, paths):
    """The -D entry that moves a configuration's paths into the build folder.

    A path the configuration names outside $build would be read or written in
    the checkout whatever --build says, so such a configuration is refused."""
    variables = data.get("vars")
    if not isinstance(variables, dict) or "build" not in variables:
        raise VorsaError(f"{config}: has no [vars] build, so --build cannot reach its paths")
    for path in paths:
        if not isinstance(path, str) or not path.startswith("$build/"):
            raise VorsaError(f"{config}: {path!r} does not lie under $build, so --build cannot reach it")
    return f"build={Path(build).resolve()}"


def index_grid(cell):
    """(slews, loads) of a circuit table, refused where a step is past the rule of grid.py."""
    if not cell.slews or not cell.loads:
        raise VorsaError(f"{cell.name} has no index grid in its circuit table")
    return (grid.check(cell.slews, f"{cell.name} slew index"),
            grid.check(cell.loads, f"{cell.name} load index", loads=True))


def target(cell, netlist, area, slews=None, loads=None):
    """The characteriser's target of a library cell, on its own index unless told."""
    inputs = tuple(pin.name for pin in cell.pins if pin.direction == "input")
    outputs = {pin.name: pin.function for pin in cell.pins if pin.direction == "output"}
    state, constraint_slews = None, ()
    if cell.clocked_on:
        state = seq.state(cell.name, ("IQ", "IQN"), cell.clocked_on, cell.next_state, cell.clear, cell.preset,
                          inputs, outputs)
        constraint_slews = grid.check(cell.constraint_slews, f"{cell.name} constraint index")
    return plan.Target(cell.name, netlist, plan.subcircuit_ports(netlist, cell.name), inputs, outputs,
                       area, tuple(cell.slews if slews is None else slews),
                       tuple(cell.loads if loads is None else loads),
                       bias=tuple(cell.bias), capacitance_bias=tuple(cell.capacitance_bias),
                       passive=tuple(pin.name for pin in cell.pins if pin.passive),
                       settle=cell.settle_ns, cell=cell, stacked=stack.stacked(netlist, cell.name, inputs),
                       state=state, constraint_slews=constraint_slews)


# ----------------------------------------------------------------------
# The library
# ----------------------------------------------------------------------
def library(corner_names, build, command, kit=tech.KIT):
    """Characterise every built cell with logic at the named corners, or at every one if none
    is named; write Liberty, Verilog and the run's record.

    Returns the Liberty paths, the Verilog paths and the count of ngspice runs."""
    build = Path(build)
    chosen = corners.chosen(corner_names)
    logic_cells = [cell for cell in cells.built() if cell.has_logic]

    # The retention flip-flop has no timing tables yet. Its netlist is still
    # extracted, because a project test simulates it, while Liberty carries
    # it as a stub and its Verilog model has no delays.
    timed = [cell for cell in logic_cells if cell.retention is None]
    others = [cell for cell in cells.built() if not cell.has_logic or cell.retention]
    areas = {}
    for cell in cells.built():
        path = build / "lef" / f"{cell.name}.lef"
        areas[cell.name] = lef_area(path, read_text(path, f"; run vorsa cell {cell.name} first"))
    for cell in timed:
        index_grid(cell)

    names = [cell.name for cell in timed]
    data = read_toml(LIBRARY_CONFIG)
    settings = data.get("library")
    layout = settings.get("layout") if isinstance(settings, dict) else None
    variable = build_variable(LIBRARY_CONFIG, data, build, [layout])
    netlists = run.extract(LIBRARY_CONFIG, [cell.name for cell in logic_cells], build / "extracted",
                           build / "char" / "extract", [variable])

    # NW.b1 between wells of different nets, which the kit's deck does not judge
    for cell in logic_cells:
        if len(wells.body_nets(cell)) > 1:
            wells.check(cell.name, build / "gds" / f"{cell.name}.gds", netlists[cell.name], tech.layers())
    targets = [target(cell, netlists[cell.name], areas[cell.name]) for cell in timed]
    results, count = run.characterise(targets, chosen, build / "char", THRESHOLDS, kit)

    with Outputs() as outputs:
        libraries = {}
        for corner in chosen:
            name = liberty.library_name(corner)
            libraries[corner.name] = build / "lib" / f"{name}.lib"
            text = liberty.characterised(name, corner, results[corner.name],
                                         [(cell, areas[cell.name]) for cell in others], THRESHOLDS,
                                         f"{name}.lib  written by vorsa char")
            outputs.write_text(libraries[corner.name], text)

        # Verilog takes its delays from this run's typical Liberty; a run without
        # that corner leaves the Verilog of the last full run in place
        verilogs = []
        if SPECIFY_CORNER in libraries:
            typical = libraries[SPECIFY_CORNER]
            delays = specify_delays(outputs.read_text(typical), typical)
            for cell in logic_cells:
                if cell.retention is None and cell.name not in delays:
                    raise VorsaError(f"{typical}: no delay table of {cell.name} for its Verilog")
                path = build / "verilog" / f"{cell.name}.v"
                outputs.write_text(path, verilog.write(cell, delays.get(cell.name), SPECIFY_CORNER))
                verilogs.append(path)
        record = stamp(command, count, list(libraries), names)
        outputs.write_text(build / "char" / "run.json", json.dumps(record, indent=2) + "\n")
    return list(libraries.values()), verilogs, count


def specify_delays(text, path):
    """{cell: {(related, pin): (rise, fall)}} from the middle entry of each delay table,
    at n // 2 of n entries on each axis, counted from zero."""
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
def reference_setup(config=KIT_CONFIG, build=Path("build")):
    """(corner, cell names, Liberty path, -D entry) of the kit-cell configuration."""
    data = read_toml(config)
    rows = data.get("corner")
    if not isinstance(rows, list) or len(rows) != 1:
        raise VorsaError(f"{config}: needs one [[corner]] with one lib")
    corner, = corners.from_rows(config, rows)
    libs = rows[0].get("lib")
    if not isinstance(libs, list) or len(libs) != 1:
        raise VorsaError(f"{config}: needs one [[corner]] with one lib, not lib = {libs!r}")
    path, = libs
    settings = data.get("library")
    names = settings.get("cells") if isinstance(settings, dict) else None
    if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
        raise VorsaError(f"{config}: [library] cells must be a list of cell names")
    variable = build_variable(config, data, build, [path])
    return corner, names, Path(build).resolve() / path.removeprefix("$build/"), variable


def reference(build, command, kit=tech.KIT, config=KIT_CONFIG):
    """Liberty of the kit cells of the kit-cell configuration, on the kit's index refined by grid.refined()."""
    build = Path(build)
    corner, names, path, variable = reference_setup(config, build)
    found = kit_library.cells(names, corner, kit)
    netlists = run.extract(config, names, build / "kitref" / "extracted", build / "kitref" / "extract", [variable])
    targets = [plan.Target(name, netlists[name], plan.subcircuit_ports(netlists[name], name), cell.inputs,
                           cell.outputs, cell.area, grid.refined(cell.slews), grid.refined(cell.loads, loads=True),
                           stacked=stack.stacked(netlists[name], name, cell.inputs), state=cell.state,
                           constraint_slews=cell.constraint_slews)
               for name, cell in found.items()]
    # flip-flops run in a pool of their own, so each part prints its own time
    results, count = {corner.name: []}, 0
    for group in ([target for target in targets if target.state is None],
                  [target for target in targets if target.state is not None]):
        if not group:
            continue
        started = time.monotonic()
        found, runs = run.characterise(group, [corner], build / "kitref" / "char", THRESHOLDS, kit)
        click.echo(f"{', '.join(target.name for target in group)}: {runs} ngspice runs in "
                   f"{time.monotonic() - started:.0f} s on {run.workers()} workers")
        results[corner.name] += found[corner.name]
        count += runs
    order = {name: at for at, name in enumerate(names)}
    results[corner.name].sort(key=lambda result: order[result.target.name])
    for result in results[corner.name]:
        if result.sequential is not None:
            counts = ", ".join(f"{kind} {runs}" for kind, runs in result.sequential.runs.items())
            click.echo(f"{result.target.name}: ngspice runs by table kind: {counts}")
    name = f"vorsa_kitref_{corner.name}"
    with Outputs() as outputs:
        outputs.write_text(path, liberty.characterised(name, corner, results[corner.name], [], THRESHOLDS,
                                                       f"{path.name}  written by vorsa char --kit-cells",
                                                       seq.PUSH_OUT))
        outputs.write_text(build / "kitref" / "run.json",
                           json.dumps(stamp(command, count, [corner.name], names), indent=2) + "\n")
    return path, count

