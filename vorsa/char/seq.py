# ----------------------------------------------------------------------
# seq.py                Decks, searches and tables of flip-flops
# ----------------------------------------------------------------------
import itertools
from dataclasses import dataclass, field

import numpy as np

from ..errors import VorsaError
from ..function import Function
from . import measure, spice, stack
from .plan import LEAD, NS, OPTIONS, PF, SETTLE_OHMS, STEP_OHMS, Job, circuit, node, supply_volts

PUSH_OUT       = 0.10           # growth of the clock-to-output delay that a constraint may cause
STEPS          = 2              # regula falsi steps of every search, after its bracket
WIDEN          = 7              # doublings of a bracket before its search gives up
FIRST_STEP     = 0.025          # ns, bracket step of a search with no neighbour
NEAR_STEP      = 0.010          # ns, bracket step beside a neighbour's result
NEAR_SHARE     = 0.1            # of the ramp's change from the neighbour, added to NEAR_STEP
AMPLE_NS       = 1.0            # margin of the run that gives the unhindered delay
QUIET_NS       = 10             # hold time of a leakage state before its node voltages are read
FLOOR_PS       = 5.0            # floor of a delay deck's largest time step
SEARCH_PS      = 10.0           # floor of a search run's largest time step
SET_UP_NS      = 0.25           # full swing of the edges that only set a state up
SET_UP_WAIT_NS = 0.5            # quiet time after such an edge, less its load's share
PJ             = 1e-12

KINDS = ("sequence", "search", "state")


# ----------------------------------------------------------------------
# The state element
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class State:
    """A flip-flop: its state variables, clock, next state and asynchronous pins."""
    variables: tuple              # (state, inverted state)
    clock: str
    rising: bool                  # stores on the clock's rising edge
    data: str                     # the next_state pin
    asynchronous: tuple = ()      # ((pin, active level, forced state), ...)

    @property
    def active(self):
        """Clock level after its storing edge."""
        return int(self.rising)

    def inverted(self, function):
        """Whether an output with this Liberty function is the inverted state."""
        names = Function(function).names
        if len(names) != 1 or names[0] not in self.variables:
            raise VorsaError(f"output function {function!r} is not a state variable")
        level = Function(function).value({names[0]: 1})
        return (names[0] == self.variables[1]) == bool(level)


def single(cell, text, what):
    """(pin, level at which the expression holds) of a pin or its inverse."""
    function = Function(text)
    if len(function.names) != 1 or function.value({function.names[0]: 0}) == function.value({function.names[0]: 1}):
        raise VorsaError(f"{cell}: {what} {text!r} is not one pin, which the characteriser does not handle yet")
    pin, = function.names
    return pin, function.value({pin: 1})


def state(cell, variables, clocked_on, next_state, clear="", preset="", inputs=(), outputs=None):
    """The State of a cell's ff description, refused where the characteriser cannot take it."""
    if len(variables) != 2:
        raise VorsaError(f"{cell}: an ff needs two state variables, not {len(variables)}")
    if clear and preset:
        raise VorsaError(f"{cell}: has both clear and preset, which the characteriser does not handle yet")
    clock, level = single(cell, clocked_on, "clocked_on")
    data, sense = single(cell, next_state, "next_state")
    if not sense:
        raise VorsaError(f"{cell}: next_state {next_state!r} stores the inverted data, "
                         f"which the characteriser does not handle yet")
    asynchronous = []
    for text, forced in ((clear, 0), (preset, 1)):
        if text:
            pin, active = single(cell, text, "clear" if forced == 0 else "preset")
            asynchronous.append((pin, active, forced))
    found = State(tuple(variables), clock, bool(level), data, tuple(asynchronous))
    known = [clock, data, *(pin for pin, _, _ in asynchronous)]
    if len(set(known)) != len(known):
        raise VorsaError(f"{cell}: one pin has two roles in its ff, which the characteriser does not handle yet")
    missing = [pin for pin in known if pin not in inputs]
    if missing:
        raise VorsaError(f"{cell}: its ff names {missing[0]}, which is no input")
    others = [pin for pin in inputs if pin not in known]
    if others:
        raise VorsaError(f"{cell}: input {others[0]} is not its clock, data or asynchronous pin alone, "
                         f"which the characteriser does not handle yet")
    for pin, function in (outputs or {}).items():
        try:
            found.inverted(function)
        except VorsaError as error:
            raise VorsaError(f"{cell}: {pin}: {error}, which the characteriser does not handle yet") from None
    return found


# ----------------------------------------------------------------------
# Input waveforms
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class Edge:
    pin: str
    level: int                    # the level it moves to
    middle: float                 # s, at the input threshold
    ramp: float                   # s, full swing


def pwl(first, edges, vdd):
    """PWL text of one input from its first level and its edges in time order.
    Two edges closer than their ramps meet where their lines cross, as a short pulse does."""
    points = [(0.0, first * vdd)]
    level = first
    for edge in edges:
        if edge.level == level:
            raise VorsaError(f"input {edge.pin} moves to {level}, the level it holds")
        begin, end = edge.middle - edge.ramp / 2, edge.middle + edge.ramp / 2
        if begin <= 0:
            raise VorsaError(f"input {edge.pin} moves before the deck starts")
        high = edge.level * vdd
        if len(points) > 1 and begin < points[-1][0]:
            (t0, v0), (t1, v1) = points[-2], points[-1]
            if begin <= t0:
                raise VorsaError(f"input {edge.pin} moves again before its last edge began")
            last, slope = (v1 - v0) / (t1 - t0), (high - v1) / edge.ramp
            crossing = (v1 - v0 - slope * begin + last * t0) / (last - slope)
            points[-1] = (crossing, v0 + last * (crossing - t0))
        else:
            points.append((begin, level * vdd))
        points.append((end, high))
        level = edge.level
    return " ".join(f"{spice.number(time)} {spice.number(volts)}" for time, volts in points)


class Script:
    """Input edges laid one after another, each followed by its settling time, with the
    state the cell should then hold.

    Every corner of the PWL sources lies on a fifth of the deck's time step.
    ngspice stopped with a time step too small where a corner fell halfway
    between two steps, so corners are kept off those points."""

    def __init__(self, target, levels, step, known=True):
        self.target, self.state = target, target.state
        self.grid = step / 5
        self.first = dict(levels)
        self.levels = dict(levels)
        self.edges = {pin: [] for pin in levels}
        self.stored = self.forced() if known else None
        self.time = LEAD
        self.events = []

    def snap(self, time):
        return round(time / self.grid) * self.grid

    def forced(self):
        for pin, active, forced in self.state.asynchronous:
            if self.levels[pin] == active:
                return forced
        return None

    def place(self, pin, level, middle, ramp):
        """An edge whose middle lies near middle; it returns the middle as placed."""
        ramp = max(self.snap(ramp), self.grid)
        begin = self.snap(middle - ramp / 2)
        self.edges[pin].append(Edge(pin, level, begin + ramp / 2, ramp))
        self.levels[pin] = level
        return begin + ramp / 2

    def move(self, pin, level, ramp, settle, label=""):
        """One edge from the current time; it returns the event, which records the state before and after."""
        if self.levels[pin] == level:
            return None
        before = self.stored
        start = self.snap(self.time)
        middle = self.place(pin, level, start + max(self.snap(ramp), self.grid) / 2, ramp)
        forced = self.forced()
        if forced is not None:
            self.stored = forced
        elif pin == self.state.clock and level == self.state.active:
            self.stored = self.levels[self.state.data]
        event = {"pin": pin, "rises": bool(level), "start": start, "middle": middle,
                 "end": self.snap(2 * middle - start + settle), "before": before, "after": self.stored,
                 "label": label}
        self.events.append(event)
        self.time = event["end"]
        return event

    def waves(self, vdd):
        return {pin: pwl(self.first[pin], edges, vdd) if edges else self.first[pin]
                for pin, edges in self.edges.items()}


def idle(state):
    """Every input at rest: asynchronous pins released, the clock before its storing edge, data low."""
    levels = {pin: 1 - active for pin, active, _ in state.asynchronous}
    levels[state.clock] = 1 - state.active
    levels[state.data] = 0
    return levels


def settling(target, ramp, load):
    """Quiet time after an edge's ramp. A flip-flop's output follows the clock's threshold
    crossing, not its whole ramp, so half the ramp is enough where the combinational decks
    wait two ramps."""
    return ramp / 2 + target.settle * NS + SETTLE_OHMS * load


def set_up_wait(load):
    return SET_UP_WAIT_NS * NS + SETTLE_OHMS * load


def search_step(load):
    """A search asks only whether the output has passed its threshold by a deadline, and
    signoff disturbs each constraint by 30 %, so its runs take a coarser step than the delay decks."""
    return max(SEARCH_PS * 1e-12, STEP_OHMS * load)


def time_step(ramps, load):
    return max(min(max(min(ramps) / 50, FLOOR_PS * 1e-12), 5e-12), STEP_OHMS * load)


def deck(target, corner, script, load, end, step, title, kit):
    """Deck text and its probe order: inputs, outputs, input currents, supply currents."""
    vdd = corner.vdd
    body = circuit(target, vdd, script.waves(vdd))
    body += [f"cload_{node(pin)} {node(pin)} 0 {spice.number(load)}" for pin in target.outputs] + [OPTIONS]
    supplies = supply_volts(target, vdd)
    probes = ([f"v({node(pin)})" for pin in target.inputs] + [f"v({node(pin)})" for pin in target.outputs]
              + [f"i(v{node(pin)})" for pin in target.inputs] + [f"i(v{source})" for source in supplies])
    control = ["set wr_singlescale", f"tran {spice.number(step)} {spice.number(end)} 0 {spice.number(step)}",
               f"wrdata out.txt {' '.join(probes)}"]
    return spice.deck(title, corner, target.netlist, body, control, kit), list(supplies.values())


def read(target, folder, deck_path, count_supplies):
    """{time, v(pin), i(pin), supplies} of a deck's wrdata file."""
    inputs, outputs = list(target.inputs), list(target.outputs)
    count = 2 * len(inputs) + len(outputs) + count_supplies
    columns = [np.array(column) for column in spice.read_columns(folder / "out.txt", count, deck_path)]
    found = {"time": columns[0]}
    for at, pin in enumerate(inputs + outputs):
        found[f"v({pin})"] = columns[1 + at]
    for at, pin in enumerate(inputs):
        found[f"i({pin})"] = columns[1 + len(inputs) + len(outputs) + at]
    found["supplies"] = columns[1 + 2 * len(inputs) + len(outputs):]
    return found


def output_level(target, pin, stored):
    return stored ^ int(target.state.inverted(target.outputs[pin]))


# ----------------------------------------------------------------------
# Delay decks
# ----------------------------------------------------------------------
def sequence(target, ramp, load, fast, quiet=True):
    """The delay deck's script: every output edge from the clock, and from each asynchronous
    pin at every level of clock and data. With quiet, every edge is at the table's ramp and
    the inputs also move where they leave the outputs alone."""
    state = target.state
    script = Script(target, idle(state), time_step([ramp, fast], load), known=False)
    settle = settling(target, ramp, load)
    # without quiet, edges that are not measured are fast, which keeps the deck short
    other = ramp if quiet else fast
    rest = settle if quiet else set_up_wait(0.0)
    loaded = settle if quiet else set_up_wait(load)

    def clock(label=""):
        script.move(state.clock, state.active, ramp, settle, label)
        script.move(state.clock, 1 - state.active, other, rest)

    clock("set up")
    script.move(state.data, 1, other, rest)
    clock()
    script.move(state.data, 0, other, rest)
    clock()
    if quiet:
        clock()
    for pin, active, forced in state.asynchronous:
        for clock_level, data_level in itertools.product((1 - state.active, state.active), (0, 1)):
            script.move(state.data, 1 - forced, other, rest)
            script.move(state.clock, 1 - state.active, other, rest)
            script.move(state.clock, state.active, other, loaded, "set up")
            script.move(state.clock, clock_level, other, rest)
            script.move(state.data, data_level, other, rest)
            script.move(pin, active, ramp, settle)
            script.move(pin, 1 - active, other, rest)
        if quiet:
            script.move(pin, active, ramp, settle)
            script.move(pin, 1 - active, ramp, settle)
    return script


def sequence_job(target, corner, slew_at, load_at, folder, thresholds, kit):
    slew, load = target.slews[slew_at] * NS, target.loads[load_at] * PF
    ramp = thresholds.ramp(slew)
    # edges that leave the outputs alone give energy and capacitance, at the first load only
    fast = SET_UP_NS * NS
    script = sequence(target, ramp, load, fast, quiet=load_at == 0)
    end = script.time
    title = (f"{target.name} clock and asynchronous edges at {corner.name}, slew {target.slews[slew_at]:g} ns, "
             f"load {load / PF:g} pF")
    text, supplies = deck(target, corner, script, load, end, time_step([ramp, fast], load), title, kit)
    return Job("sequence", target.name, corner.name, folder / f"sequence_s{slew_at}_l{load_at}", text, corner.vdd,
               (slew_at, load_at), {"events": script.events, "supplies": supplies, "load": load,
                                    "thresholds": thresholds, "target": target})


def sequence_figures(job, deck_path):
    """Per event of the deck: each output's delay and slew where it moves, energy and input charge."""
    settings, vdd = job.measure, job.vdd
    target, thresholds = settings["target"], settings["thresholds"]
    waves = read(target, job.folder, deck_path, len(settings["supplies"]))
    times = waves["time"]
    found = []
    for at, event in enumerate(settings["events"]):
        where = f"{deck_path}, input edge {at + 1} ({event['pin']})"
        pin, start, end = event["pin"], event["start"], event["end"]
        crossed = measure.crossing(times, waves[f"v({pin})"], thresholds.input * vdd, event["rises"], start)
        if crossed is None or abs(crossed - event["middle"]) > 1e-13 + 1e-3 * (event["middle"] - start):
            raise VorsaError(f"{where}: input does not cross its threshold at {event['middle'] * 1e9:.4g} ns")
        figures = {"pin": pin, "rises": event["rises"], "label": event["label"], "outputs": {}}
        rising_outputs = 0
        for output in target.outputs:
            volts = waves[f"v({output})"]
            after = output_level(target, output, event["after"])
            if event["before"] != event["after"] and not event["label"]:
                at_, slew = measure.output_edge(times, volts, (0.0, vdd), bool(after), start, thresholds, where)
                figures["outputs"][output] = {"rises": bool(after), "delay": at_ - event["middle"], "slew": slew}
                rising_outputs += after
            measure.settled(times, volts, after * vdd, vdd, end, where)
        drawn = 0.0
        for supply, volts in zip(waves["supplies"], settings["supplies"]):
            standing = -float(supply[np.searchsorted(times, end) - 1])
            drawn += volts * (-measure.charge(times, supply, start, end)) - volts * standing * (end - start)
        figures["energy"] = drawn - rising_outputs * settings["load"] * vdd ** 2
        figures["charge"] = abs(measure.charge(times, waves[f"i({pin})"], start, end))
        found.append(figures)
    return {"events": found}


# ----------------------------------------------------------------------
# Constraint searches
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class Constraint:
    """One constraint table: its Liberty timing_type, pins and edge."""
    kind: str                     # setup, hold, recovery, removal, pulse
    pin: str                      # the constrained pin
    related: str
    level: int                    # the constrained pin's level after its edge, or a pulse's level
    timing_type: str
    table: str                    # rise_constraint, fall_constraint

    @property
    def name(self):
        return f"{self.kind}_{self.pin}_{'rise' if self.level else 'fall'}"


def constraints(state):
    edge = "rising" if state.rising else "falling"
    found = []
    for level in (1, 0):
        table = "rise_constraint" if level else "fall_constraint"
        found += [Constraint("setup", state.data, state.clock, level, f"setup_{edge}", table),
                  Constraint("hold", state.data, state.clock, level, f"hold_{edge}", table)]
    for pin, active, _ in state.asynchronous:
        table = "rise_constraint" if 1 - active else "fall_constraint"
        found += [Constraint("recovery", pin, state.clock, 1 - active, f"recovery_{edge}", table),
                  Constraint("removal", pin, state.clock, 1 - active, f"removal_{edge}", table)]
    for level in (1, 0):
        found.append(Constraint("pulse", state.clock, state.clock, level, "min_pulse_width",
                                "rise_constraint" if level else "fall_constraint"))
    for pin, active, _ in state.asynchronous:
        found.append(Constraint("pulse", pin, pin, active, "min_pulse_width",
                                "rise_constraint" if active else "fall_constraint"))
    return found


def trial(target, constraint, value, constrained_ramp, related_ramp, fast, load):
    """(script, reference edge time, output level expected, whether it must move) of one run
    of a search at value seconds."""
    state = target.state
    quick = set_up_wait(load)
    script = Script(target, idle(state), search_step(load))
    clock, active, data = state.clock, state.active, state.data

    # edges that only set the state up are fast, which keeps the deck short
    def capture(level):
        script.move(data, level, fast, quick)
        script.move(clock, active, fast, quick)
        script.move(clock, 1 - active, fast, quick)

    if constraint.kind in ("setup", "hold"):
        stored = constraint.level if constraint.kind == "setup" else 1 - constraint.level
        capture(1 - stored)
        if constraint.kind == "hold":
            script.move(data, stored, fast, quick)
        lead = value if constraint.kind == "setup" else -value
        reference = script.place(clock, active, script.time + max(related_ramp / 2, constrained_ramp / 2 + lead),
                                 related_ramp)
        script.place(data, constraint.level, reference - lead, constrained_ramp)
        return script, reference, stored, True
    if constraint.kind in ("recovery", "removal"):
        active_level, forced = next((level, forced) for pin, level, forced in state.asynchronous
                                    if pin == constraint.pin)
        script.move(constraint.pin, active_level, fast, quick)
        script.move(data, 1 - forced, fast, quick)
        lead = value if constraint.kind == "recovery" else -value
        reference = script.place(clock, active, script.time + max(related_ramp / 2, constrained_ramp / 2 + lead),
                                 related_ramp)
        script.place(constraint.pin, 1 - active_level, reference - lead, constrained_ramp)
        if constraint.kind == "recovery":
            return script, reference, 1 - forced, True
        return script, reference, forced, False
    if constraint.pin == clock:
        capture(0)
        if constraint.level != active:
            script.move(clock, active, fast, quick)
        script.move(data, 1, fast, quick)
        first = script.place(clock, constraint.level, script.time + related_ramp / 2, related_ramp)
        second = script.place(clock, 1 - constraint.level, first + value, related_ramp)
        reference = first if constraint.level == active else second
        return script, reference, 1, True
    active_level, forced = next((level, forced) for pin, level, forced in state.asynchronous if pin == constraint.pin)
    capture(1 - forced)
    first = script.place(constraint.pin, active_level, script.time + related_ramp / 2, related_ramp)
    script.place(constraint.pin, 1 - active_level, first + value, related_ramp)
    return script, first, forced, True


def margin(target, waves, vdd, reference, expected, moves, deadline, end, threshold, where):
    """Share of VDD by which the outputs meet the pass criterion; negative where they miss it."""
    times = waves["time"]
    found = []
    for output in target.outputs:
        volts = waves[f"v({output})"]
        level = output_level(target, output, expected)
        sign = 1 if level else -1
        before = float(np.interp(reference - 1e-12, times, volts))
        old = level if not moves else 1 - level
        if abs(before - old * vdd) > 0.01 * vdd:
            raise VorsaError(f"{where}: {output} is {before:.4g} V before the tested edge, not {old * vdd:.4g} V")
        if moves:
            points = [float(np.interp(at, times, volts)) for at in (deadline, end)]
            found.append(min(sign * (point - threshold * vdd) / vdd for point in points))
        else:
            after = volts[times >= reference]
            found.append(float(np.min(sign * (after - threshold * vdd) / vdd)))
    return min(found)


def run_trial(job, value, delay, folder, kit):
    """(margin, delay from the reference edge where the output moves) of one search run."""
    settings = job.measure
    target, constraint, thresholds = settings["target"], settings["constraint"], settings["thresholds"]
    vdd, load = job.vdd, settings["load"]
    fast = SET_UP_NS * NS
    script, reference, expected, moves = trial(target, constraint, value, settings["constrained_ramp"],
                                               settings["related_ramp"], fast, load)
    last = max(edge.middle + edge.ramp / 2 for edges in script.edges.values() for edge in edges)
    end = max(last, reference + (1 + PUSH_OUT) * (delay or 0.0)) + settling(target, 0.0, load)
    title = (f"{target.name} {constraint.name} against {constraint.related} at {value / NS:.6g} ns, "
             f"at {settings['corner'].name}")
    text, supplies = deck(target, settings["corner"], script, load, end, search_step(load), title, kit)
    path = spice.prepare(folder, text, kit)
    spice.run(path, kit)
    waves = read(target, folder, path, len(supplies))
    deadline = reference + (1 + PUSH_OUT) * delay if delay is not None else end
    found = margin(target, waves, vdd, reference, expected, moves, deadline, end, thresholds.output, path)
    if not moves:
        return found, None
    crossings = [measure.crossing(waves["time"], waves[f"v({output})"], thresholds.output * vdd,
                                  bool(output_level(target, output, expected)), reference)
                 for output in target.outputs]
    if any(crossed is None for crossed in crossings):
        return found, None
    return found, max(crossings) - reference


def search(trial_at, guess, step, where, steps=STEPS, widen=WIDEN):
    """(least passing value, runs) after bracketing from guess and steps of regula falsi.

    trial_at(value) gives a margin, at least zero where the cell passes; every
    constraint here passes at larger values. Each step is the Illinois form,
    which halves the margin of the end that stays put twice running."""
    runs = 0

    def at(value):
        nonlocal runs
        runs += 1
        found = trial_at(value)
        if not np.isfinite(found):
            raise VorsaError(f"{where}: the run at {value / NS:.4g} ns gives no margin")
        return found

    first = at(guess)
    passed, failed = ((guess, first), None) if first >= 0 else (None, (guess, first))
    for _ in range(widen):
        if passed and failed:
            break
        value = passed[0] - step if passed else failed[0] + step
        found = at(value)
        if found >= 0:
            passed = (value, found) if passed is None or value < passed[0] else passed
        else:
            failed = (value, found) if failed is None or value > failed[0] else failed
        step *= 2
    if not (passed and failed):
        outcome = "passes" if passed else "fails"
        raise VorsaError(f"{where}: the cell {outcome} across the whole bracket, so the search finds no value")

    kept = None
    for _ in range(steps):
        (low, low_margin), (high, high_margin) = failed, passed
        value = high - high_margin * (high - low) / (high_margin - low_margin)
        if not low < value < high:
            value = (low + high) / 2
        found = at(value)
        if found >= 0:
            passed = (value, found)
            if kept == "failed":
                failed = (failed[0], failed[1] / 2)
            kept = "failed"
        else:
            failed = (value, found)
            if kept == "passed":
                passed = (passed[0], passed[1] / 2)
            kept = "passed"
    return passed[0], runs


def search_job(target, corner, constraint, folder, thresholds, kit):
    """Every entry of one constraint table, row by row of the related slew, each search starting
    beside its neighbours' results. A pulse width table has one entry for each slew."""
    count = len(target.constraint_slews)
    return Job("search", target.name, corner.name, folder / "search" / constraint.name, "", corner.vdd,
               constraint, {"target": target, "corner": corner, "constraint": constraint,
                            "thresholds": thresholds, "load": target.loads[0] * PF,
                            "rows": [[at] if constraint.kind == "pulse" else list(range(count))
                                     for at in range(count)]})


def start(done, ramp, first_step):
    """(guess, bracket step) of a search from [(ramp, result)] of its neighbours so far, the
    last nearest; the last two give the slope."""
    if not done:
        return None, first_step
    guess = done[-1][1]
    if len(done) > 1:
        (ramp_a, value_a), (ramp_b, value_b) = done[-2:]
        guess += (value_b - value_a) * (ramp - ramp_b) / (ramp_b - ramp_a)
    return guess, NEAR_STEP * NS + NEAR_SHARE * abs(ramp - done[-1][0])


def search_figures(job, kit):
    settings = job.measure
    target, constraint, thresholds = settings["target"], settings["constraint"], settings["thresholds"]
    slews = target.constraint_slews
    values, runs, firsts = {}, 0, []
    for related_at, row in enumerate(settings["rows"]):
        related_ramp = thresholds.ramp(slews[related_at] * NS)
        done, delay = [], None
        for constrained_at in row:
            constrained_ramp = related_ramp if constraint.kind == "pulse" else thresholds.ramp(slews[constrained_at] * NS)
            point = dict(settings, constrained_ramp=constrained_ramp, related_ramp=related_ramp)
            point_job = Job(job.kind, job.cell, job.corner, job.folder, "", job.vdd, job.key, point)
            folder = job.folder / f"r{related_at}_c{constrained_at}"
            where = (f"{target.name} {constraint.name} against {constraint.related} at {job.corner}, "
                     f"{constraint.pin} slew {slews[constrained_at]:g} ns, {constraint.related} slew "
                     f"{slews[related_at]:g} ns")
            if constraint.kind != "removal" and delay is None:
                ample = AMPLE_NS * NS + (2 * related_ramp if constraint.kind == "pulse"
                                         else max(constrained_ramp, related_ramp))
                _, delay = run_trial(point_job, ample, None, folder / "ample", kit)
                runs += 1
                if delay is None:
                    raise VorsaError(f"{where}: the output does not move even {ample / NS:.4g} ns apart")
            count = itertools.count()

            def trial_at(value):
                if constraint.kind == "pulse" and value <= 0:
                    return -0.5
                return run_trial(point_job, value, delay, folder / f"run{next(count)}", kit)[0]

            if done:
                guess, step = start(done, constrained_ramp, FIRST_STEP * NS)
            else:
                guess, step = start(firsts, related_ramp, FIRST_STEP * NS)
            if guess is None:
                guess = related_ramp if constraint.kind == "pulse" else 0.0
            value, used = search(trial_at, guess, step, where)
            runs += used
            if not done:
                firsts.append((related_ramp, value))
            done.append((constrained_ramp, value))
            values.setdefault(related_at, []).append(value / NS)
    return {"values": values, "runs": runs}


# ----------------------------------------------------------------------
# Leakage states
# ----------------------------------------------------------------------
def stored_states(target):
    """[(input levels, stored state)] of every input state, each stored state where the
    asynchronous pins leave a choice."""
    state = target.state
    found = []
    for levels in itertools.product((0, 1), repeat=len(target.inputs)):
        levels = dict(zip(target.inputs, levels))
        forced = next((forced for pin, active, forced in state.asynchronous if levels[pin] == active), None)
        for stored in ((forced,) if forced is not None else (0, 1)):
            found.append((levels, stored))
    return found


def state_job(target, corner, levels, stored, folder, thresholds, kit):
    """Load the stored state through the clock, set the inputs, hold them for QUIET_NS, and print
    every inner node. A DC operating point from those voltages then gives the leakage."""
    state = target.state
    ramp = SET_UP_NS * NS
    settle = settling(target, ramp, 0.0)
    script = Script(target, idle(state), FLOOR_PS * 1e-12)
    script.move(state.data, stored, ramp, settle)
    script.move(state.clock, state.active, ramp, settle)
    if levels[state.clock] != state.active:
        script.move(state.clock, 1 - state.active, ramp, settle)
    script.move(state.data, levels[state.data], ramp, settle)
    for pin, _, _ in state.asynchronous:
        script.move(pin, levels[pin], ramp, settle)
    end = script.time + QUIET_NS * NS
    outputs = tuple((pin, output_level(target, pin, stored)) for pin in target.outputs)
    key = tuple((pin, levels[pin]) for pin in target.inputs) + outputs
    label = " ".join(f"{pin}={level}" for pin, level in key)
    nodes = inner_nodes(target)
    body = circuit(target, corner.vdd, script.waves(corner.vdd)) + [OPTIONS]
    control = [f"tran {spice.number(FLOOR_PS * 1e-12)} {spice.number(end)} 0 {spice.number(QUIET_NS * NS / 200)}",
               "let last = length(time) - 1"]
    for name in nodes:
        control += [f"let {held(name)} = v(xdut.{name})[last]", f"print {held(name)}"]
    text = spice.deck(f"{target.name} state {label} at {corner.name}", corner, target.netlist, body, control, kit)
    name = "leak_" + "_".join(f"{pin}{level}" for pin, level in key)
    return Job("state", target.name, corner.name, folder / name, text, corner.vdd, key,
               {"target": target, "corner": corner, "levels": dict(levels), "nodes": nodes, "outputs": outputs,
                "label": label})


def inner_nodes(target):
    """Nets of the cell's devices that are no ports, lower case as ngspice prints them."""
    devices, ports = stack.devices(target.netlist, target.name)
    nets = {net.lower() for _, drain, gate, source in devices for net in (drain, gate, source)}
    return sorted(nets - {port.lower() for port in ports} - {"0", "gnd"})


def held(name):
    return "held_" + node(name)


def state_figures(job, log, deck_path, kit):
    """Power from every source at the DC operating point that the held state's node voltages start."""
    settings, vdd = job.measure, job.vdd
    target = settings["target"]
    printed = spice.read_printed(log, [held(name) for name in settings["nodes"]], deck_path)
    nodeset = " ".join(f"v(xdut.{name})={spice.number(printed[held(name)])}" for name in settings["nodes"])
    levels = settings["levels"]
    volts = {node(target.power): vdd, node(target.ground): 0.0}
    volts.update({node(port): share * vdd for port, share in target.bias})
    volts.update({node(pin): vdd * levels[pin] for pin in target.inputs})
    body = circuit(target, vdd, levels) + ([f".nodeset {nodeset}"] if nodeset else []) + [OPTIONS]
    probes = [f"i(v{source})" for source in volts] + [f"v({node(pin)})" for pin, _ in settings["outputs"]]
    control = ["op", *(f"print {probe}" for probe in probes)]
    text = spice.deck(f"{target.name} leakage {settings['label']} at {job.corner}", settings["corner"],
                      target.netlist, body, control, kit)
    path = spice.prepare(job.folder / "op", text, kit)
    found = spice.read_printed(spice.run(path, kit), probes, path)
    for pin, level in settings["outputs"]:
        if abs(found[f"v({node(pin)})"] - level * vdd) > 0.01 * vdd:
            raise VorsaError(f"{path}: {pin} is {found[f'v({node(pin)})']:.4g} V, not the stored {level * vdd:.4g} V")
    return {"power": sum(-found[f"i(v{source})"] * level for source, level in volts.items()), "runs": 2}


# ----------------------------------------------------------------------
# Jobs, figures and tables
# ----------------------------------------------------------------------
def jobs(target, corner, folder, thresholds, kit):
    if not target.constraint_slews:
        raise VorsaError(f"{target.name}: no constraint index")
    # the searches are the longest jobs, so they start first
    found = [search_job(target, corner, constraint, folder, thresholds, kit) for constraint in constraints(target.state)]
    found += [sequence_job(target, corner, slew_at, load_at, folder, thresholds, kit)
              for slew_at in range(len(target.slews)) for load_at in range(len(target.loads))]
    found += [state_job(target, corner, levels, stored, folder, thresholds, kit)
              for levels, stored in stored_states(target)]
    return found


def execute(job, kit):
    if job.kind == "search":
        return search_figures(job, kit)
    deck_path = spice.prepare(job.folder, job.text, kit)
    log = spice.run(deck_path, kit)
    if job.kind == "state":
        return state_figures(job, log, deck_path, kit)
    return sequence_figures(job, deck_path)


@dataclass
class Tables:
    """Liberty figures of a flip-flop beyond the combinational Result: ns, pF, pJ."""
    delays: list                  # [(output, related pin, timing_type, timing_sense, {table: rows})]
    energies: list                # [(output, related pin, {rise_power, fall_power: rows})]
    constraints: list             # [(Constraint, rows of constrained slew by related slew)]
    pulses: list                  # [(Constraint, values by slew)]
    passive: dict                 # input pin: {rise_power, fall_power: values by slew}
    runs: dict = field(default_factory=dict)  # table kind: ngspice runs


def assemble(target, corner, jobs, figures):
    """(Tables, capacitance, leakage) of a flip-flop from its jobs' figures."""
    state = target.state
    slews, loads = target.slews, target.loads
    events, searches, leakage = {}, {}, []
    runs = {"delay": 0, "leakage": 0}
    for job, found in zip(jobs, figures):
        if (job.cell, job.corner) != (target.name, corner.name):
            continue
        if job.kind == "sequence":
            events[job.key] = found["events"]
            runs["delay"] += 1
        elif job.kind == "search":
            searches[job.key] = found["values"]
            runs[job.key.kind] = runs.get(job.key.kind, 0) + found["runs"]
        elif job.kind == "state":
            leakage.append((job.key, found["power"]))
            runs["leakage"] += found["runs"]
        else:
            raise VorsaError(f"{target.name} at {corner.name}: a run of unknown kind {job.kind}")
    if not leakage:
        raise VorsaError(f"{target.name} at {corner.name}: no leakage run")

    def grid():
        return [[None] * len(loads) for _ in slews]

    def edges(point, pin):
        if point not in events:
            raise VorsaError(f"{target.name} at {corner.name}: no delay deck at slew {point[0]}, load {point[1]}")
        return [event for event in events[point] if event["pin"] == pin and not event["label"]]

    delays, energies = [], []
    arcs = [(state.clock, f"{'rising' if state.rising else 'falling'}_edge", "non_unate", (True, False))]
    for pin, active, forced in state.asynchronous:
        arcs.append((pin, "clear" if forced == 0 else "preset", None, (bool(forced),)))
    for output in target.outputs:
        for related, timing_type, sense, rises in arcs:
            inverted = state.inverted(target.outputs[output])
            moves = tuple(rise != inverted for rise in rises)
            tables = {}
            for rising in moves:
                edge = "rise" if rising else "fall"
                for name in (f"cell_{edge}", f"{edge}_transition", f"{edge}_power"):
                    tables[name] = grid()
                for slew_at, load_at in itertools.product(range(len(slews)), range(len(loads))):
                    moved = [event for event in edges((slew_at, load_at), related)
                             if output in event["outputs"] and event["outputs"][output]["rises"] == rising]
                    if not moved:
                        raise VorsaError(f"{target.name} at {corner.name}: {related} never makes {output} {edge} "
                                         f"at slew {slew_at}, load {load_at}")
                    slowest = measure.worst(moved, key=lambda event: event["outputs"][output]["delay"])
                    tables[f"cell_{edge}"][slew_at][load_at] = slowest["outputs"][output]["delay"] / NS
                    tables[f"{edge}_transition"][slew_at][load_at] = slowest["outputs"][output]["slew"] / NS
                    tables[f"{edge}_power"][slew_at][load_at] = slowest["energy"] / PJ
            if sense is None:
                active = next(level for pin, level, _ in state.asynchronous if pin == related)
                sense = "positive_unate" if moves[0] == bool(active) else "negative_unate"
            delays.append((output, related, timing_type, sense,
                           {name: table for name, table in tables.items() if not name.endswith("_power")}))
            energies.append((output, related, {name: table for name, table in tables.items() if name.endswith("_power")}))

    passive, capacitance = {}, {}
    for pin in target.inputs:
        values = {"rise_power": [], "fall_power": []}
        for slew_at in range(len(slews)):
            for edge in ("rise", "fall"):
                quiet = [event for event in edges((slew_at, 0), pin)
                         if event["rises"] == (edge == "rise") and not event["outputs"]]
                if not quiet:
                    raise VorsaError(f"{target.name} at {corner.name}: no {edge} of {pin} leaves the outputs alone")
                values[f"{edge}_power"].append(measure.worst(event["energy"] for event in quiet) / PJ)
        passive[pin] = values
        moved = edges((0, 0), pin)
        charges = [[event["charge"] / corner.vdd / PF for event in moved if event["rises"] == rises]
                   for rises in (True, False)]
        if not all(charges):
            raise VorsaError(f"{target.name} at {corner.name}: no run moves input {pin} both ways")
        capacitance[pin] = (measure.worst(charges[0]), measure.worst(charges[1]))

    tables, pulses = [], []
    count = len(target.constraint_slews)
    for constraint in constraints(state):
        found = searches.get(constraint, {})
        columns = [found.get(at) for at in range(count)]
        if any(column is None or len(column) != (1 if constraint.kind == "pulse" else count) for column in columns):
            raise VorsaError(f"{target.name} at {corner.name}: {constraint.name} lacks a search")
        if constraint.kind == "pulse":
            pulses.append((constraint, [column[0] for column in columns]))
        else:
            tables.append((constraint, [list(row) for row in zip(*columns)]))
    return Tables(delays, energies, tables, pulses, passive, runs), capacitance, sorted(leakage)
