# ----------------------------------------------------------------------
# netlist.py            Structural netlist and floorplan of a block
# ----------------------------------------------------------------------
import math
import re
from dataclasses import dataclass

from ..errors import VorsaError

TOP = "BLOCK"
UTILISATION = 0.5


@dataclass(frozen=True)
class Plan:
    top: str
    chain: list          # cell name of each stage, input to output
    tap: str
    rows: int
    sites: int           # per row, end caps included
    nets: list           # pin: net of each stage, in the LEF's pin order
    outputs: list        # block output pins after Y


def split(macros):
    """(logic cells, tap cell) of the library, each checked for the chain."""
    logic = []
    taps = []
    for macro in macros:
        signals = macro.signals
        if not signals:
            if macro.kind != "CORE WELLTAP":
                raise VorsaError(f"{macro.path}: {macro.name} has no signal pin but is CLASS {macro.kind}, not CORE WELLTAP")
            taps.append(macro.name)
            continue
        for pin, direction in signals.items():
            if direction not in ("input", "output"):
                raise VorsaError(f"{macro.path}: the block cannot place {macro.name}, whose pin {pin} is {direction}")
            if not re.fullmatch(r"[A-Za-z_]\w*", pin):
                raise VorsaError(f"{macro.path}: the block cannot place {macro.name}, whose pin {pin} is no plain Verilog name")
        logic.append(macro)
    if len(taps) != 1:
        raise VorsaError(f"the library needs exactly one CORE WELLTAP cell for taps and end caps, found {len(taps) or 'none'}")
    if not logic:
        raise VorsaError("the library has no logic cell to chain")
    if not any(carries(macro.signals) for macro in logic):
        raise VorsaError("the library has no logic cell of an input and an output to carry the chain from A to Y")
    return logic, taps[0]


def carries(signals):
    return "input" in signals.values() and "output" in signals.values()


def wire(chain, by_name):
    """(pin: net of each stage, block output pins after Y) of a chain.

    The chain net drives every input of a stage, and the first output of a
    stage that has an input carries the chain on. Every further output, and
    every output of a cell without an input, is led to a block output pin
    named after its instance and pin. A cell without an output leaves the
    chain net as it was.
    """
    signals = [by_name[name].signals for name in chain]
    carriers = sum(carries(pins) for pins in signals)
    chain_nets = iter([f"n{number}" for number in range(1, carriers)] + ["Y"])

    net = "A"
    nets = []
    block_outputs = []
    for index, pins in enumerate(signals):
        inputs = [pin for pin, direction in pins.items() if direction == "input"]
        outputs = [pin for pin, direction in pins.items() if direction == "output"]
        connections = {pin: net for pin in inputs}
        if inputs and outputs:
            net = next(chain_nets)
            connections[outputs.pop(0)] = net
        for pin in outputs:
            connections[pin] = f"u{index}_{pin}"
            block_outputs.append(connections[pin])
        nets.append({pin: connections[pin] for pin in pins})
    return nets, block_outputs


def plan(macros, stages, site_width_um, row_height_um):
    """Every logic cell at least once in a chain, on rows about as tall as wide."""
    logic, tap = split(macros)
    if stages < len(logic):
        raise VorsaError(f"{stages} stages cannot hold the {len(logic)} logic cells of the library")
    by_name = {macro.name: macro for macro in macros}
    chain = [logic[index % len(logic)].name for index in range(stages)]
    nets, outputs = wire(chain, by_name)
    used = sum(by_name[name].sites(site_width_um) for name in chain)
    cap = by_name[tap].sites(site_width_um)
    widest = max(macro.sites(site_width_um) for macro in logic)

    sites_per_height = row_height_um / site_width_um
    rows = max(2, round(math.sqrt(used / (UTILISATION * sites_per_height))))
    sites = max(math.ceil(used / (rows * UTILISATION)), widest) + 2 * cap
    return Plan(TOP, chain, tap, rows, sites, nets, outputs)


def verilog(plan):
    """Structural Verilog of the chain between pins A and Y."""
    ports = ["A", "Y"] + plan.outputs
    lines = [f"// netlist.v  written by vorsa block for {plan.top}",
             f"module {plan.top} ({', '.join(ports)});",
             "  input A;",
             "  output Y;"]
    if plan.outputs:
        lines.append("  output " + ", ".join(plan.outputs) + ";")
    wires = [net for net in dict.fromkeys(net for nets in plan.nets for net in nets.values()) if net not in ports]
    if wires:
        lines.append("  wire " + ", ".join(wires) + ";")
    for index, (name, nets) in enumerate(zip(plan.chain, plan.nets)):
        connections = ", ".join(f".{pin}({net})" for pin, net in nets.items())
        lines.append(f"  {name} u{index} ({connections});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"
