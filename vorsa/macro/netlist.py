# ----------------------------------------------------------------------
# netlist.py            Structural netlist and floorplan of a block
# ----------------------------------------------------------------------
import math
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
        directions = sorted(signals.values())
        if directions != ["input", "output"]:
            raise VorsaError(f"{macro.path}: {macro.name} has pins {', '.join(sorted(signals))}; "
                             "the block chains cells of one input and one output only")
        logic.append(macro)
    if len(taps) != 1:
        raise VorsaError(f"the library needs exactly one CORE WELLTAP cell for taps and end caps, found {len(taps) or 'none'}")
    if not logic:
        raise VorsaError("the library has no logic cell to chain")
    return logic, taps[0]


def plan(macros, stages, site_width_um, row_height_um):
    """Every logic cell at least once in a chain, on rows about as tall as wide."""
    logic, tap = split(macros)
    if stages < len(logic):
        raise VorsaError(f"{stages} stages cannot hold the {len(logic)} logic cells of the library")
    by_name = {macro.name: macro for macro in macros}
    chain = [logic[index % len(logic)].name for index in range(stages)]
    used = sum(by_name[name].sites(site_width_um) for name in chain)
    cap = by_name[tap].sites(site_width_um)
    widest = max(macro.sites(site_width_um) for macro in logic)

    sites_per_height = row_height_um / site_width_um
    rows = max(2, round(math.sqrt(used / (UTILISATION * sites_per_height))))
    sites = max(math.ceil(used / (rows * UTILISATION)), widest) + 2 * cap
    return Plan(TOP, chain, tap, rows, sites)


def verilog(plan, macros):
    """Structural Verilog of the chain between pins A and Y."""
    by_name = {macro.name: macro for macro in macros}
    lines = [f"// netlist.v  written by vorsa block for {plan.top}",
             f"module {plan.top} (A, Y);",
             "  input A;",
             "  output Y;"]
    nets = ["A"] + [f"n{index}" for index in range(1, len(plan.chain))] + ["Y"]
    if len(plan.chain) > 1:
        lines.append("  wire " + ", ".join(nets[1:-1]) + ";")
    for index, name in enumerate(plan.chain):
        signals = by_name[name].signals
        pin_in = next(pin for pin, direction in signals.items() if direction == "input")
        pin_out = next(pin for pin, direction in signals.items() if direction == "output")
        lines.append(f"  {name} u{index} (.{pin_in}({nets[index]}), .{pin_out}({nets[index + 1]}));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"
