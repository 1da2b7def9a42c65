# ----------------------------------------------------------------------
# liberty.py            Liberty libraries, through liberty-parser
# ----------------------------------------------------------------------
from liberty.types import Attribute, EscapedString, Group

from ..cells import Cell, Supply
from ..errors import VorsaError
from ..function import Function

EDGES = ("rise", "fall")
STATE = ("IQ", "IQN")              # the flip-flop's variables
BALLOON = ("BQ", "BQN")            # the balloon latch's variables
BALLOON_PIN = "BALLOON"            # internal pin that carries BQ to the flip-flop
RETENTION_STYLE = "balloon"


def number(value, digits=6):
    text = f"{value:.{digits}g}"
    return "0" if text == "-0" else text


def quoted(text):
    return EscapedString(text)


def row(values):
    return quoted(", ".join(number(value) for value in values))


def library_name(corner):
    return f"vorsa_hv_{corner.name}"


# ----------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------
def header(name, corner, thresholds=None, grids=(), cells=()):
    """The library group with units, conditions, thresholds and table templates;
    the supplies of the cells beyond VDD and VSS get a voltage_map of their own."""
    attributes = [
        Attribute("delay_model", "table_lookup"),
        Attribute("time_unit", quoted("1ns")),
        Attribute("voltage_unit", quoted("1V")),
        Attribute("current_unit", quoted("1mA")),
        Attribute("pulling_resistance_unit", quoted("1kohm")),
        Attribute("leakage_power_unit", quoted("1pW")),
        Attribute("capacitive_load_unit", [1, "pf"]),
        Attribute("nom_process", 1),
        Attribute("nom_voltage", number(corner.vdd)),
        Attribute("nom_temperature", number(corner.temp)),
        Attribute("default_operating_conditions", corner.name),
    ]
    if thresholds:
        for edge in EDGES:
            attributes += [
                Attribute(f"input_threshold_pct_{edge}", number(100 * thresholds.input)),
                Attribute(f"output_threshold_pct_{edge}", number(100 * thresholds.output)),
                Attribute(f"slew_lower_threshold_pct_{edge}", number(100 * thresholds.lower)),
                Attribute(f"slew_upper_threshold_pct_{edge}", number(100 * thresholds.upper)),
            ]
        attributes.append(Attribute("slew_derate_from_library", number(thresholds.derate)))
    groups = [Group("operating_conditions", [corner.name],
                    [Attribute("process", 1), Attribute("voltage", number(corner.vdd)),
                     Attribute("temperature", number(corner.temp))])]
    library = Group("library", [name], attributes, groups)
    library.attributes += [Attribute("voltage_map", ["VDD", number(corner.vdd)]),
                           Attribute("voltage_map", ["VSS", 0])]
    kinds = [(supply.name, supply.kind) for cell in cells for supply in cell_supplies(cell)]
    for supply, kind in dict.fromkeys(kinds):
        if supply not in ("VDD", "VSS"):
            volts = 0 if kind == "primary_ground" else number(corner.vdd)
            library.attributes.append(Attribute("voltage_map", [supply, volts]))
    for at, (slews, loads) in enumerate(grids):
        for kind in ("lu_table_template", "power_lut_template"):
            library.groups.append(Group(kind, [template_name(kind, slews, loads, at)], [
                Attribute("variable_1", "input_net_transition"),
                Attribute("variable_2", "total_output_net_capacitance"),
                Attribute("index_1", [row(slews)]),
                Attribute("index_2", [row(loads)]),
            ]))
    if thresholds and grids:
        library.groups += driver_waveform(grids, thresholds)
    return library


def template_name(kind, slews, loads, at):
    stem = "delay" if kind == "lu_table_template" else "energy"
    return f"{stem}_{len(slews)}x{len(loads)}_{at + 1}"


def driver_waveform(grids, thresholds):
    """The straight ramp that every table was made with, over every slew of the library."""
    slews = sorted({slew for slews, _ in grids for slew in slews})
    shares = [0.0, thresholds.lower, thresholds.input, thresholds.upper, 1.0]
    indices = [Attribute("index_1", [row(slews)]), Attribute("index_2", [row(shares)])]
    template = Group("lu_table_template", ["driver_ramp"], [
        Attribute("variable_1", "input_net_transition"),
        Attribute("variable_2", "normalized_voltage"),
        *indices,
    ])
    ramp = [row([share * thresholds.ramp(slew) for share in shares]) for slew in slews]
    return [template, Group("normalized_driver_waveform", ["driver_ramp"], [*indices, Attribute("values", ramp)])]


def text(library, first_line):
    return f"/* {first_line} */\n{library}\n"


# ----------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------
def cell_supplies(cell):
    """The supplies of a circuit table or of a characterised target's table, or
    the power and ground of a kit cell, which has no table."""
    circuit = cell if isinstance(cell, Cell) else cell.cell
    if circuit is None:
        return [Supply(cell.power, "primary_power"), Supply(cell.ground, "primary_ground")]
    return circuit.supplies


def supplies(cell):
    """pg_pin groups, in the coarse-grain switch form where a supply is switched inside."""
    groups = []
    for supply in cell_supplies(cell):
        attributes = [Attribute("pg_type", supply.kind), Attribute("voltage_name", supply.name)]
        if supply.kind == "internal_power":
            attributes += [Attribute("direction", "output"),
                           Attribute("switch_function", quoted(supply.switch_function)),
                           Attribute("pg_function", quoted(supply.pg_function))]
        groups.append(Group("pg_pin", [supply.name], attributes))
    return groups


def switch_attributes(cell):
    switched = any(supply.kind == "internal_power" for supply in cell_supplies(cell))
    return [Attribute("switch_cell_type", "coarse_grain")] if switched else []


def related(pin_group, power="VDD", ground="VSS"):
    pin_group.attributes += [Attribute("related_power_pin", power), Attribute("related_ground_pin", ground)]
    return pin_group


def stub_cell(cell, area):
    """A cell from its circuit table, with no timing."""
    group = Group("cell", [cell.name], [Attribute("area", number(area)), *switch_attributes(cell)])
    if not cell.has_logic:
        group.attributes += [Attribute("dont_touch", "true"), Attribute("dont_use", "true")]
    retention = retention_attributes(cell) if cell.retention else {}
    if retention:
        group.attributes.append(Attribute("retention_cell", quoted(RETENTION_STYLE)))
    group.groups += supplies(cell)
    for pin in cell.pins:
        power, extra = retention.get(pin.name, ("VDD", []))
        pin_group = related(Group("pin", [pin.name], [Attribute("direction", pin.direction)]), power)
        if pin.switch:
            pin_group.attributes.append(Attribute("switch_pin", "true"))
        if pin.function:
            pin_group.attributes.append(Attribute("function", quoted(pin.function)))
        pin_group.attributes += extra
        group.groups.append(pin_group)
    if retention:
        group.groups += retention_groups(cell)
    return group


# ----------------------------------------------------------------------
# Retention flip-flops
# ----------------------------------------------------------------------
def retention_pins(cell):
    """(clock, data, save, restore, backup supply) of a retention flip-flop, refused
    where its circuit table does not name them as its own pins and supplies.

    The clock and data are CK and D unless the table's clocked_on and next_state say otherwise."""
    retention = cell.retention
    clock, data = cell.clocked_on or "CK", cell.next_state or "D"
    inputs = {pin.name for pin in cell.pins if pin.direction == "input"}
    roles = {"clock": clock, "data": data, "save": retention.save, "restore": retention.restore}
    for role, name in roles.items():
        if name not in inputs:
            raise VorsaError(f"{cell.name}: the retention {role} pin {name!r} is not an input of the cell")
    if len(set(roles.values())) != len(roles):
        raise VorsaError(f"{cell.name}: clock, data, save and restore must be four pins, not "
                         f"{', '.join(roles.values())}")
    kinds = {supply.name: supply.kind for supply in cell.supplies}
    if kinds.get(retention.supply) != "backup_power":
        raise VorsaError(f"{cell.name}: the retention supply {retention.supply!r} is not a backup_power supply "
                         f"of the cell")
    rails = list(kinds.values())
    if rails.count("primary_power") != 1 or rails.count("primary_ground") != 1:
        raise VorsaError(f"{cell.name}: a retention flip-flop needs one primary_power and one primary_ground "
                         f"supply")
    if BALLOON_PIN in cell.ports:
        raise VorsaError(f"{cell.name}: a port is named {BALLOON_PIN}, the balloon latch's internal pin")
    for pin in cell.pins:
        if pin.direction == "output":
            try:
                names = Function(pin.function).names
            except VorsaError as error:
                raise VorsaError(f"{cell.name}: output {pin.name}: {error}") from None
            if not names or not set(names) <= set(STATE):
                raise VorsaError(f"{cell.name}: output {pin.name} has function {pin.function!r}, which must "
                                 f"name only {' and '.join(STATE)}")
    return clock, data, retention.save, retention.restore, retention.supply


def retention_attributes(cell):
    """{pin: (related power, [attributes])} of a retention flip-flop's clock, controls and outputs.

    SAVE and RESTORE drive gates on the backup supply, which stays up while VDD is down."""
    clock, _, save, restore, backup = retention_pins(cell)
    power, ground = (next(supply.name for supply in cell.supplies if supply.kind == kind)
                     for kind in ("primary_power", "primary_ground"))
    found = {clock: ("VDD", [Attribute("clock", "true")]),
             save: (backup, [Attribute("retention_pin", ["save", 0])]),
             restore: (backup, [Attribute("retention_pin", ["restore", 0])])}
    for pin in cell.pins:
        if pin.direction == "output":
            found[pin.name] = ("VDD", [Attribute("power_down_function", quoted(f"!{power} + {ground}"))])
    return found


def retention_groups(cell):
    """The internal pin, flip-flop and balloon latch of a retention flip-flop.

    The flip-flop's clear and preset reach the latch's variable through the internal
    pin, because OpenSTA reads a variable of another group as an unknown port."""
    clock, data, save, restore, _ = retention_pins(cell)
    return [
        Group("pin", [BALLOON_PIN], [Attribute("direction", "internal"), Attribute("function", quoted(BALLOON[0]))]),
        Group("ff", list(STATE), [
            Attribute("clocked_on", quoted(clock)),
            Attribute("next_state", quoted(data)),
            Attribute("clear", quoted(f"{restore} & !{BALLOON_PIN}")),
            Attribute("preset", quoted(f"{restore} & {BALLOON_PIN}")),
        ]),
        Group("latch", list(BALLOON), [
            Attribute("enable", quoted(save)),
            Attribute("data_in", quoted(STATE[0])),
        ]),
    ]


def stub(entries, corner):
    """Liberty without timing for [(cell, area_um2), ...] at one corner."""
    name = library_name(corner)
    library = header(name, corner, cells=[cell for cell, _ in entries])
    library.groups += [stub_cell(cell, area) for cell, area in entries]
    return text(library, f"{name}.lib  written by vorsa cell (stub without timing)")


def table(kind, template, slews, loads, values):
    return Group(kind, [template], [Attribute("index_1", [row(slews)]), Attribute("index_2", [row(loads)]),
                                    Attribute("values", [row(line) for line in values])])


def characterised_cell(result, at):
    """A cell group from a Result of the characteriser; at is its grid's template number."""
    if result.sequential is not None:
        return sequential_cell(result, at)
    target = result.target
    slews, loads = target.slews, target.loads
    delay = template_name("lu_table_template", slews, loads, at)
    energy = template_name("power_lut_template", slews, loads, at)
    switch_pins = {pin.name for pin in target.cell.pins if pin.switch} if target.cell else set()
    group = cell_head(target, result.leakage, switch_attributes(target))
    for pin, function in target.outputs.items():
        pin_group = related(Group("pin", [pin], [Attribute("direction", "output"),
                                                 Attribute("function", quoted(function)),
                                                 Attribute("max_capacitance", number(loads[-1]))]),
                            target.power, target.ground)
        for arc, tables in result.arcs.items():
            if arc.pin != pin:
                continue
            pin_group.groups.append(Group("timing", [], [
                Attribute("related_pin", quoted(arc.related)),
                Attribute("timing_sense", arc.sense),
                Attribute("timing_type", "combinational"),
            ], [table(f"cell_{edge}", delay, slews, loads, tables[f"cell_{edge}"]) for edge in EDGES]
               + [table(f"{edge}_transition", delay, slews, loads, tables[f"{edge}_transition"]) for edge in EDGES]))
        for arc, tables in result.arcs.items():
            if arc.pin != pin:
                continue
            pin_group.groups.append(Group("internal_power", [], [Attribute("related_pin", quoted(arc.related))],
                                          [table(f"{edge}_power", energy, slews, loads, tables[f"{edge}_power"])
                                           for edge in EDGES]))
        group.groups.append(pin_group)
    for pin in target.inputs:
        rise, fall = result.capacitance[pin]
        group.groups.append(related(Group("pin", [pin], [
            Attribute("direction", "input"),
            *([Attribute("switch_pin", "true")] if pin in switch_pins else []),
            Attribute("max_transition", number(slews[-1])),
            Attribute("capacitance", number((rise + fall) / 2)),
            Attribute("rise_capacitance", number(rise)),
            Attribute("fall_capacitance", number(fall)),
        ]), target.power, target.ground))
    return group


# ----------------------------------------------------------------------
# Flip-flops
# ----------------------------------------------------------------------
def sequential_templates(target, at):
    """Templates of a flip-flop's constraint, pulse width and input energy tables."""
    slews, constraint = target.slews, target.constraint_slews
    n = len(constraint)
    return [
        Group("lu_table_template", [f"constraint_{n}x{n}_{at + 1}"], [
            Attribute("variable_1", "constrained_pin_transition"),
            Attribute("variable_2", "related_pin_transition"),
            Attribute("index_1", [row(constraint)]),
            Attribute("index_2", [row(constraint)]),
        ]),
        Group("lu_table_template", [f"pulse_{n}_{at + 1}"], [
            Attribute("variable_1", "related_pin_transition"),
            Attribute("index_1", [row(constraint)]),
        ]),
        Group("power_lut_template", [f"passive_{len(slews)}_{at + 1}"], [
            Attribute("variable_1", "input_transition_time"),
            Attribute("index_1", [row(slews)]),
        ]),
    ]


def push_out_note(push_out):
    return (f"constraints: the output reaches its new state within {100 * push_out:g} % more than the "
            f"unhindered clock-to-output delay, removal: the output keeps its asynchronous state")


def cell_head(target, states, extra=()):
    """A cell group with its area, leakage of each state and supplies, before its pins."""
    group = Group("cell", [target.name], [
        Attribute("area", number(target.area)),
        *extra,
        Attribute("cell_leakage_power", number(1e12 * sum(watts for _, watts in states) / len(states))),
    ])
    group.groups += supplies(target)
    for levels, watts in states:
        condition = "&".join(pin if level else f"!{pin}" for pin, level in levels)
        group.groups.append(Group("leakage_power", [], [Attribute("value", number(1e12 * watts)),
                                                        Attribute("when", quoted(condition))]))
    return group


def sequential_cell(result, at):
    """A flip-flop's cell group: its ff group, clock and asynchronous arcs, constraints and energies."""
    target, tables = result.target, result.sequential
    state = target.state
    slews, loads, constraint = target.slews, target.loads, target.constraint_slews
    n = len(constraint)
    delay = template_name("lu_table_template", slews, loads, at)
    energy = template_name("power_lut_template", slews, loads, at)
    group = cell_head(target, result.leakage)
    ff = Group("ff", list(state.variables), [
        Attribute("clocked_on", quoted(state.clock if state.rising else f"!{state.clock}")),
        Attribute("next_state", quoted(state.data)),
    ])
    for pin, active, forced in state.asynchronous:
        ff.attributes.append(Attribute("clear" if forced == 0 else "preset", quoted(pin if active else f"!{pin}")))

    for pin, function in target.outputs.items():
        pin_group = related(Group("pin", [pin], [Attribute("direction", "output"),
                                                 Attribute("function", quoted(function)),
                                                 Attribute("max_capacitance", number(loads[-1]))]),
                            target.power, target.ground)
        for output, related_pin, timing_type, sense, found in tables.delays:
            if output != pin:
                continue
            pin_group.groups.append(Group("timing", [], [
                Attribute("related_pin", quoted(related_pin)),
                Attribute("timing_sense", sense),
                Attribute("timing_type", timing_type),
            ], [table(name, delay, slews, loads, values) for name, values in found.items()]))
        for output, related_pin, found in tables.energies:
            if output != pin:
                continue
            pin_group.groups.append(Group("internal_power", [], [Attribute("related_pin", quoted(related_pin))],
                                          [table(name, energy, slews, loads, values) for name, values in found.items()]))
        group.groups.append(pin_group)

    for pin in target.inputs:
        rise, fall = result.capacitance[pin]
        pin_group = related(Group("pin", [pin], [
            Attribute("direction", "input"),
            *([Attribute("clock", "true")] if pin == state.clock else []),
            Attribute("max_transition", number(slews[-1])),
            Attribute("capacitance", number((rise + fall) / 2)),
            Attribute("rise_capacitance", number(rise)),
            Attribute("fall_capacitance", number(fall)),
        ]), target.power, target.ground)
        kinds = {}
        for item, values in tables.constraints:
            if item.pin == pin:
                kinds.setdefault((item.related, item.timing_type), []).append(
                    Group(item.table, [f"constraint_{n}x{n}_{at + 1}"], [
                        Attribute("index_1", [row(constraint)]), Attribute("index_2", [row(constraint)]),
                        Attribute("values", [row(line) for line in values])]))
        for item, values in tables.pulses:
            if item.pin == pin:
                kinds.setdefault((item.related, item.timing_type), []).append(
                    Group(item.table, [f"pulse_{n}_{at + 1}"], [
                        Attribute("index_1", [row(constraint)]), Attribute("values", [row(values)])]))
        for (related_pin, timing_type), groups in kinds.items():
            pin_group.groups.append(Group("timing", [], [Attribute("related_pin", quoted(related_pin)),
                                                         Attribute("timing_type", timing_type)], groups))
        pin_group.groups.append(Group("internal_power", [], [], [
            Group(name, [f"passive_{len(slews)}_{at + 1}"], [Attribute("index_1", [row(slews)]),
                                                             Attribute("values", [row(values)])])
            for name, values in tables.passive[pin].items()]))
        group.groups.append(pin_group)
    group.groups.append(ff)
    return group


def characterised(name, corner, results, stubs, thresholds, first_line, push_out=None):
    """A whole library: characterised cells, then cells without timing as [(cell, area)]."""
    grids = list(dict.fromkeys((result.target.slews, result.target.loads) for result in results))
    cells = [result.target for result in results] + [cell for cell, _ in stubs]
    library = header(name, corner, thresholds, grids, cells)
    for result in results:
        if result.sequential is not None:
            library.groups += sequential_templates(result.target, grids.index((result.target.slews,
                                                                              result.target.loads)))
    if push_out is not None and any(result.sequential is not None for result in results):
        library.attributes.append(Attribute("comment", quoted(push_out_note(push_out))))
    for result in results:
        library.groups.append(characterised_cell(result, grids.index((result.target.slews, result.target.loads))))
    library.groups += [stub_cell(cell, area) for cell, area in stubs]
    return text(library, first_line)

