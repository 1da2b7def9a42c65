# ----------------------------------------------------------------------
# plan.py               ngspice runs of one cell at one corner
# ----------------------------------------------------------------------
import itertools
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from ..errors import VorsaError
from ..files import read_text
from . import logic, measure, spice

NS, PF = 1e-9, 1e-12
OPTIONS = ".option method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-13 vntol=1e-7"
LEAD = 0.1e-9                   # quiet time before the first input edge
SETTLE_OHMS = 50e3              # settling allowance per farad of load, well above any driver here
STEP_OHMS = 100                 # largest step per farad of load, well below any driver here

# (edges, first input edge rises): the deck's title and its folder's suffix
ORDERS = {(2, True):  ("rise then fall", ""),
          (2, False): ("fall then rise", "_fall_first"),
          (1, True):  ("rise from DC", "_dc_rise"),
          (1, False): ("fall from DC", "_dc_fall")}


@dataclass(frozen=True)
class Target:
    """A cell to characterise: its netlist, pins, functions and index grid."""
    name: str
    netlist: Path
    ports: tuple                  # the subcircuit's port order
    inputs: tuple
    outputs: dict                 # output pin: Liberty function
    area: float
    slews: tuple                  # ns
    loads: tuple                  # pF
    power: str = "VDD"
    ground: str = "VSS"
    bias: tuple = ()              # ((port, share of VDD), ...) of supplies held by a source
    capacitance_bias: tuple = ()  # the bias of the runs that give input capacitance, where it differs
    passive: tuple = ()           # outputs whose load the input charges, not the supplies
    settle: float = 1.0           # ns after an edge for the output and the input charge to settle
    cell: object = None           # the circuit table, for library cells
    stacked: frozenset = frozenset()  # output edges ("rise", "fall") through a series stack
    state: object = None          # the seq.State of a flip-flop
    constraint_slews: tuple = ()  # ns, index of a flip-flop's constraint tables

    def arcs(self):
        try:
            found = logic.arcs(self.inputs, self.outputs)
        except VorsaError as error:
            raise VorsaError(f"{self.name}: {error}") from None
        for arc in found:
            if any(other.sense != arc.sense for other in found if (other.pin, other.related) == (arc.pin, arc.related)):
                raise VorsaError(f"{self.name}: {arc.related} to {arc.pin} is not unate, which the characteriser does not handle yet")
        return found


@dataclass(frozen=True)
class Job:
    """One ngspice run: a table point of one arc in one side state, its second start,
    the input charge of one side state under the capacitance bias, or one leakage state."""
    kind: str                     # timing, start, charge, leakage
    cell: str
    corner: str
    folder: Path
    text: str
    vdd: float
    key: tuple
    measure: dict = field(default_factory=dict)


def node(port):
    return re.sub(r"\W", "_", port.lower())


def subcircuit_ports(path, name):
    """Port order of .subckt name in a SPICE file."""
    text = re.sub(r"\n\+", " ", read_text(path))
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.I | re.M)
    if not match:
        raise VorsaError(f"{path}: no .subckt {name}")
    words = match.group(1).split()
    if "params:" in (word.lower() for word in words):
        words = words[:[word.lower() for word in words].index("params:")]
    return tuple(word for word in words if "=" not in word)


def circuit(target, vdd, levels):
    """The cell, its supplies and its DC inputs; levels maps an input to 0, 1 or a PWL text."""
    known = set(target.inputs) | set(target.outputs) | {target.power, target.ground} | dict(target.bias).keys()
    stray = [port for port in target.ports if port not in known]
    if stray:
        raise VorsaError(f"{target.name}: ports {', '.join(stray)} are no pins or supplies")
    lines = [f"xdut {' '.join(node(port) for port in target.ports)} {target.name}",
             f"v{node(target.power)} {node(target.power)} 0 {spice.number(vdd)}",
             f"v{node(target.ground)} {node(target.ground)} 0 0"]
    lines += [f"v{node(port)} {node(port)} 0 {spice.number(share * vdd)}" for port, share in target.bias]
    for pin in target.inputs:
        level = levels[pin]
        source = f"pwl({level})" if isinstance(level, str) else spice.number(level * vdd)
        lines.append(f"v{node(pin)} {node(pin)} 0 {source}")
    return lines


def timing_job(target, corner, arc, side, slew_at, load_at, folder, thresholds, kit, load=None,
               first_rises=True, edges=2):
    """Input edges at one table point, in one side state, each from the level the
    last one left: two edges, or one from a DC operating point. load in pF
    replaces the point's."""
    if (edges, first_rises) not in ORDERS:
        raise VorsaError(f"{target.name}: a deck of {edges} input edges is no order the characteriser runs")
    order, suffix = ORDERS[edges, first_rises]
    slew, vdd = target.slews[slew_at] * NS, corner.vdd
    load = (target.loads[load_at] if load is None else load) * PF
    ramp = thresholds.ramp(slew)
    settle = 2 * ramp + target.settle * NS + SETTLE_OHMS * load
    starts = [LEAD + at * (ramp + settle) for at in range(edges)]
    end = starts[-1] + ramp + settle
    inputs = [first_rises == (at % 2 == 0) for at in range(edges)]
    level = 0.0 if first_rises else vdd
    points = [(0, level)]
    for start, rises in zip(starts, inputs):
        points += [(start, level), (start + ramp, vdd if rises else 0.0)]
        level = vdd if rises else 0.0
    pwl = " ".join(f"{spice.number(time)} {spice.number(volts)}" for time, volts in points)
    step = max(min(max(ramp / 50, 0.5e-12), 5e-12), STEP_OHMS * load)
    levels = dict(side) | {arc.related: pwl}
    body = circuit(target, vdd, levels) + [f"cload {node(arc.pin)} 0 {spice.number(load)}", OPTIONS]
    supplies = supply_volts(target, vdd)
    probes = " ".join([f"v({node(arc.related)})", f"v({node(arc.pin)})", f"i(v{node(arc.related)})",
                       *(f"i(v{source})" for source in supplies)])
    control = ["set wr_singlescale", f"tran {spice.number(step)} {spice.number(end)} 0 {spice.number(step)}",
               f"wrdata out.txt {probes}"]
    state = " ".join(f"{pin}={level}" for pin, level in side)
    title = (f"{target.name} {arc.related} to {arc.pin} {state} at {corner.name}, {order}, slew "
             f"{target.slews[slew_at]:g} ns, load {load / PF:g} pF").replace("  ", " ")
    text = spice.deck(title, corner, target.netlist, body, control, kit)
    tag = "_".join(f"{pin}{level}" for pin, level in side)
    name = f"{arc.related}_{arc.pin}{'_' + tag if tag else ''}_s{slew_at}_l{load_at}{suffix}"
    middles = [start + ramp / 2 for start in starts]
    return Job("timing", target.name, corner.name, folder / name, text, vdd, (arc, side, slew_at, load_at),
               {"starts": starts, "middles": middles, "end": end, "supplies": list(supplies.values()),
                "supplied_load": 0.0 if arc.pin in target.passive else load,
                "inputs": inputs, "rises": [arc.output_rises(rises) for rises in inputs],
                "thresholds": thresholds})


def second_start(target, arc):
    """(first_rises of the two-edge deck, (first_rises, edges) of its second start or None).

    An output edge through a stack comes second in the deck, after the opposite
    edge, and the second start gives it again from a DC operating point. Where
    both output edges pass through a stack, the second start is the deck in the
    other order."""
    stacked = {rises for rises in (True, False) if ("rise" if arc.output_rises(rises) else "fall") in target.stacked}
    if not stacked:
        return True, None
    if len(stacked) == 2:
        return True, (False, 2)
    rises, = stacked
    return not rises, (rises, 1)


def supply_volts(target, vdd):
    """{source: volts} of the sources that can deliver energy: the power pin and any biased supply."""
    found = {node(target.power): vdd}
    found.update({node(port): share * vdd for port, share in target.bias if share})
    return found


def leakage_job(target, corner, levels, folder, kit):
    """DC operating point in one input state, at ngspice's default gmin."""
    body = circuit(target, corner.vdd, levels) + [OPTIONS]
    volts = {node(target.power): corner.vdd, node(target.ground): 0.0}
    volts.update({node(port): share * corner.vdd for port, share in target.bias})
    volts.update({node(pin): corner.vdd * levels[pin] for pin in target.inputs})
    control = ["op", *(f"print i(v{source})" for source in volts)]
    state = " ".join(f"{pin}={levels[pin]}" for pin in target.inputs)
    text = spice.deck(f"{target.name} leakage {state} at {corner.name}", corner, target.netlist, body, control, kit)
    name = "leak_" + "_".join(f"{pin}{levels[pin]}" for pin in target.inputs)
    return Job("leakage", target.name, corner.name, folder / name, text, corner.vdd, tuple(levels.items()), {"volts": volts})


def jobs(target, corner, folder, thresholds, kit):
    found = []
    for arc in target.arcs():
        for side in arc.sides:
            first_rises, start = second_start(target, arc)
            for slew_at in range(len(target.slews)):
                for load_at in range(len(target.loads)):
                    found.append(timing_job(target, corner, arc, side, slew_at, load_at, folder, thresholds, kit,
                                            first_rises=first_rises))
                    if start is not None:
                        job = timing_job(target, corner, arc, side, slew_at, load_at, folder, thresholds, kit,
                                         first_rises=start[0], edges=start[1])
                        found.append(replace(job, kind="start"))
            if target.capacitance_bias:
                biased = replace(target, bias=target.capacitance_bias)
                # the input would charge a passive output's load as well
                load = 0.0 if arc.pin in target.passive else None
                job = timing_job(biased, corner, arc, side, 0, 0, folder / "capacitance", thresholds, kit, load,
                                 first_rises=first_rises)
                found.append(replace(job, kind="charge"))
    for levels in states(target.inputs):
        found.append(leakage_job(target, corner, levels, folder, kit))
    return found


def states(inputs):
    return [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]


# ----------------------------------------------------------------------
# Runs and their figures
# ----------------------------------------------------------------------
def execute(job, kit):
    """Run one job; return its figures in SI units."""
    deck = spice.prepare(job.folder, job.text, kit)
    log = spice.run(deck, kit)
    if job.kind == "leakage":
        return leakage_figures(job, log, deck)
    return timing_figures(job, deck)


def leakage_figures(job, log, deck):
    names = [f"i(v{source})" for source in job.measure["volts"]]
    printed = spice.read_printed(log, names, deck)
    return {"power": sum(-printed[f"i(v{source})"] * volts for source, volts in job.measure["volts"].items())}


def timing_figures(job, deck):
    settings, vdd = job.measure, job.vdd
    columns = [np.array(column) for column in
               spice.read_columns(job.folder / "out.txt", 3 + len(settings["supplies"]), deck)]
    times, volts_in, volts_out, drive = columns[:4]
    currents = list(zip(columns[4:], settings["supplies"]))
    thresholds = settings["thresholds"]
    ends = settings["starts"][1:] + [settings["end"]]
    edges = []
    for at, (start, middle, end, input_rises, rises) in enumerate(
            zip(settings["starts"], settings["middles"], ends, settings["inputs"], settings["rises"])):
        where = f"{deck}, input edge {at + 1}"
        crossed = measure.crossing(times, volts_in, thresholds.input * vdd, input_rises, start)
        if crossed is None or abs(crossed - middle) > 1e-13 + 1e-3 * (middle - start):
            raise VorsaError(f"{where}: input does not cross its threshold at {middle * 1e9:.4g} ns")
        output_at, slew = measure.output_edge(times, volts_out, (0.0, vdd), rises, start, thresholds, where)
        measure.settled(times, volts_out, vdd if rises else 0.0, vdd, end, where)
        drawn = 0.0
        for supply, volts in currents:
            standing = -float(supply[np.searchsorted(times, end) - 1])
            drawn += volts * (-measure.charge(times, supply, start, end)) - volts * standing * (end - start)
        gate = -measure.charge(times, drive, start, end)
        edges.append({"input_rises": input_rises, "rises": rises, "delay": output_at - middle, "slew": slew,
                      "energy": drawn - (settings["supplied_load"] * vdd ** 2 if rises else 0.0),
                      "input_charge": abs(gate)})
    return {"edges": edges}
