# ----------------------------------------------------------------------
# logic.py              Datasheets of logic cells beside the kit's own
# ----------------------------------------------------------------------
import re
from bisect import bisect_right
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import cells, tech
from ..char import flow as kit_reference
from ..char import kit as kit_library
from ..errors import VorsaError
from .common import (attribute, characterised, fixed, joined, lef_size, number_words, read_liberty, render,
                     significant, table, write_text)

# Operating point of every timing and energy figure
SLEW = 0.1                     # ns
LOAD = 0.025                   # pF

# The kit cell that each datasheet sets beside its own
KIT_CELLS = {
    "HVINV_X1": "sg13g2_inv_1",
}
KIT_OXIDE = "thin oxide"

THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")
TABLES = {
    "timing":         ("cell_rise", "cell_fall", "rise_transition", "fall_transition"),
    "internal_power": ("rise_power", "fall_power"),
}


# ----------------------------------------------------------------------
# Table lookup
# ----------------------------------------------------------------------
def bracket(index, point, name, unit, where):
    """(at, share) such that point lies a share of the way from index[at] to index[at + 1]."""
    if len(index) < 2:
        raise VorsaError(f"{where}: {name} index has {len(index)} entry, too few to interpolate")
    if not index[0] <= point <= index[-1]:
        raise VorsaError(f"{where}: {name} {point:g} {unit} lies outside the table "
                         f"({index[0]:g} to {index[-1]:g} {unit})")
    at = min(bisect_right(index, point) - 1, len(index) - 2)
    return at, (point - index[at]) / (index[at + 1] - index[at])


def bilinear(slews, loads, values, slew, load, where="table"):
    """A slew-by-load table at (slew, load), bilinear between its entries."""
    values = np.asarray(values, float)
    if values.shape != (len(slews), len(loads)):
        raise VorsaError(f"{where}: values are {values.shape[0]} by {values.shape[-1]} "
                         f"for an index of {len(slews)} by {len(loads)}")
    row, down = bracket(slews, slew, "slew", "ns", where)
    column, across = bracket(loads, load, "load", "pF", where)
    return float((1 - down) * (1 - across) * values[row, column]
                 + down * (1 - across) * values[row + 1, column]
                 + (1 - down) * across * values[row, column + 1]
                 + down * across * values[row + 1, column + 1])


def neighbours(index, point):
    """The entries on either side of point, or None if point is an entry."""
    if point in index:
        return None
    at = bisect_right(index, point) - 1
    return index[at], index[at + 1]


# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class Source:
    """A column of the datasheet: a Liberty file and the run that made it."""
    heading: str
    shown_path: str
    conditions: str
    made_by: str


@dataclass(frozen=True)
class Figures:
    """One cell in one Liberty, with timing and energy at the operating point."""
    area: float                    # um2
    vdd: float                     # V
    thresholds: tuple              # percent, in the order of THRESHOLDS
    derate: float                  # slew_derate_from_library
    capacitance: dict              # input pin: pF
    arcs: dict                     # (related, pin): {table kind: ns or pJ}
    leakage: dict                  # ((pin, level), ...): pW
    mean_leakage: float            # pW
    between: frozenset             # ((slew, slew), (load, load)) around the point, per table off the grid


def input_state(condition, inputs, path, owner):
    """((pin, level), ...) over the inputs from a when condition such as A&!Y."""
    levels = {}
    for term in str(condition).split("&"):
        term = term.strip().strip("()").strip()
        pin = term.lstrip("!").strip()
        if not re.fullmatch(r"\w+", pin):
            raise VorsaError(f"{path}: {owner} has a leakage state \"{condition}\" that is no plain product")
        if pin in inputs:
            levels[pin] = 0 if term.startswith("!") else 1
    missing = [pin for pin in inputs if pin not in levels]
    if missing:
        raise VorsaError(f"{path}: {owner} has a leakage state \"{condition}\" without {missing[0]}")
    return tuple((pin, levels[pin]) for pin in inputs)


def cell_figures(library, name, path, slew=SLEW, load=LOAD):
    """Figures of a cell in a parsed Liberty, timing and energy at (slew, load)."""
    groups = library.get_groups("cell", name)
    if not groups:
        raise VorsaError(f"{path}: no cell {name}")
    cell = groups[0]
    pins = {"input": [], "output": []}
    for pin in cell.get_groups("pin"):
        direction = str(kit_library.value(pin.get("direction", "")))
        pins.setdefault(direction, []).append(pin)
    inputs = [pin.args[0] for pin in pins["input"]]

    # timing and energy
    arcs, between = {}, set()
    for pin in pins["output"]:
        for group in [group for kind in TABLES for group in pin.get_groups(kind)]:
            related = str(kit_library.value(group.get("related_pin", "")))
            owner = f"{name} {related} to {pin.args[0]}"
            figures = arcs.setdefault((related, pin.args[0]), {})
            for kind in TABLES[group.group_name]:
                tables = group.get_groups(kind)
                if not tables:
                    raise VorsaError(f"{path}: {owner} has no {kind}")
                table = tables[0]
                slews = kit_library.numbers(table, "index_1", path)
                loads = kit_library.numbers(table, "index_2", path)
                try:
                    values = table.get_array("values")
                except (TypeError, ValueError):
                    raise VorsaError(f"{path}: {owner} has no readable {kind} values") from None
                figures[kind] = bilinear(slews, loads, values, slew, load, f"{path}: {owner} {kind}")
                around = (neighbours(slews, slew), neighbours(loads, load))
                if around != (None, None):
                    between.add(around)
    if not arcs:
        raise VorsaError(f"{path}: {name} has no timing; run vorsa char")
    for (related, pin), figures in arcs.items():
        for kind in (kind for kinds in TABLES.values() for kind in kinds):
            if kind not in figures:
                raise VorsaError(f"{path}: {name} {related} to {pin} has no {kind}")

    # capacitance
    capacitance = {pin.args[0]: attribute(pin, "capacitance", path, f"input {pin.args[0]} of {name}")
                   for pin in pins["input"]}

    # leakage
    leakage = {}
    for group in cell.get_groups("leakage_power"):
        state = input_state(kit_library.value(group.get("when", "")), inputs, path, name)
        leakage[state] = attribute(group, "value", path, f"a leakage state of {name}")
    if not leakage:
        raise VorsaError(f"{path}: {name} has no leakage states")

    thresholds = tuple(library.get(key) for key in THRESHOLDS)
    return Figures(attribute(cell, "area", path, name), attribute(library, "nom_voltage", path, "the library"),
                   tuple(None if value is None else float(kit_library.value(value)) for value in thresholds),
                   attribute(library, "slew_derate_from_library", path, "the library"),
                   capacitance, arcs, leakage, attribute(cell, "cell_leakage_power", path, name), frozenset(between))


# ----------------------------------------------------------------------
# Gathering
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class Sheet:
    """Everything a datasheet shows."""
    cell: object                   # circuit table
    table_path: str
    lef_path: str
    lef_writer: str                # command on the LEF's first line, if any
    width: float                   # um
    height: float                  # um
    kit_cell: str
    columns: list                  # [(Source, Figures)], the library's corners first, the kit cell last
    slew: float                    # ns
    load: float                    # pF


def shown(path, kit):
    """The path as the datasheet prints it, with the kit under $PDK_ROOT."""
    try:
        return f"$PDK_ROOT/{kit}/{Path(path).relative_to(tech.kit_root(kit))}"
    except ValueError:
        return str(path)


def kit_title(library):
    """The kit Liberty's name, revision and date as the file gives them."""
    parts = [f"library `{library.args[0]}`"]
    for key, label in (("revision", "revision"), ("date", "dated")):
        found = library.get(key)
        if found is not None:
            text = re.sub(r"^\$\w+:\s*|\s*\$$", "", str(kit_library.value(found)).strip())
            parts.append(f"{label} {' '.join(text.split())}")
    return f"kit {', '.join(parts)}"


def corner_column(library, corner, path, name, area, lef_path, made_by, slew, load):
    """(Source, Figures) of a cell in the Liberty of one corner, which must agree with its LEF and corner."""
    figures = cell_figures(library, name, path, slew, load)
    if abs(figures.area - area) > 1e-6:
        raise VorsaError(f"{path}: area {figures.area:.10g} of {name} differs from the {area:.10g} um2 of "
                         f"{lef_path}; run vorsa char again")
    if abs(figures.vdd - corner.vdd) > 1e-9:
        raise VorsaError(f"{path}: nom_voltage {figures.vdd:.10g} is not the {corner.vdd:.10g} V of {corner.name}")
    return Source(corner.name, str(path), f"{corner.process}, {corner.vdd:.1f} V, {corner.temp:g} C",
                  made_by), figures


def kit_setup(kit=tech.KIT):
    """(corner, path, parsed Liberty) of the kit's cells at the corner of the kit-cell configuration."""
    corner = kit_reference.reference_setup()[0]
    path = kit_library.library_path(corner, kit)
    return corner, path, read_liberty(path)


def kit_column(library, corner, path, name, kit, slew, load):
    figures = cell_figures(library, name, path, slew, load)
    process = kit_library.PROCESS[corner.process]
    return Source(name, shown(path, kit), f"{process}, {corner.vdd:.1f} V, {corner.temp:g} C, {KIT_OXIDE}",
                  kit_title(library)), figures


def same_terms(reference, column):
    """Refuse a column whose Liberty measures delay and slew otherwise than the reference's."""
    (first_source, first), (source, figures) = reference, column
    if figures.thresholds != first.thresholds:
        raise VorsaError(f"{source.shown_path}: thresholds differ from those of {first_source.shown_path}")
    if figures.derate != first.derate:
        raise VorsaError(f"{source.shown_path}: slew_derate_from_library {figures.derate:g} differs from the "
                         f"{first.derate:g} of {first_source.shown_path}")


def gather(name, build, kit=tech.KIT, slew=SLEW, load=LOAD):
    """Read the circuit table, LEF, run record and Liberty files of a datasheet."""
    cell = cells.get(name)
    if not cell.has_logic:
        raise VorsaError(f"{name} has no signal pins, so there is nothing to characterise")
    if name not in KIT_CELLS:
        raise VorsaError(f"no kit cell is set beside {name}; add it to KIT_CELLS in vorsa/sheets/logic.py")
    build = Path(build)
    record, libraries = characterised(name, build)
    lef_path = build / "lef" / f"{name}.lef"
    width, height, lef_writer = lef_size(lef_path, name)
    area = round(width * height, 6)

    # the library's corners
    made_by = f"`{record['command']}` on {record['date']}, {record['runs']} ngspice runs"
    columns = [corner_column(library, corner, path, name, area, lef_path, made_by, slew, load)
               for corner, path, library in libraries]

    # the kit cell, at the corner of the kit-cell configuration
    kit_corner, kit_path, kit_liberty = kit_setup(kit)
    columns.append(kit_column(kit_liberty, kit_corner, kit_path, KIT_CELLS[name], kit, slew, load))

    # the comparison holds only on like terms
    first_source, first = columns[0]
    for source, figures in columns[1:]:
        same_terms(columns[0], (source, figures))
        for arc in first.arcs:
            if arc not in figures.arcs:
                raise VorsaError(f"{source.shown_path}: {source.heading} has no arc {arc[0]} to {arc[1]}")
        for pin in first.capacitance:
            if pin not in figures.capacitance:
                raise VorsaError(f"{source.shown_path}: {source.heading} has no input {pin}")
        for state in first.leakage:
            if state not in figures.leakage:
                raise VorsaError(f"{source.shown_path}: {source.heading} has no leakage state {condition(state)}")

    return Sheet(cell, f"vorsa/cells/{cells.BUILT[name]}.py", str(lef_path), lef_writer,
                 width, height, KIT_CELLS[name], columns, slew, load)


# ----------------------------------------------------------------------
# Rendering
# ----------------------------------------------------------------------
def condition(state):
    return ", ".join(f"{pin} = {level}" for pin, level in state)


def thresholds_sentence(values):
    shares = dict(zip(THRESHOLDS, values))
    delay = {shares[key] for key in THRESHOLDS[:4]}
    lower = {shares[key] for key in THRESHOLDS[4:6]}
    upper = {shares[key] for key in THRESHOLDS[6:]}
    if None in delay | lower | upper or len(delay) > 1 or len(lower) > 1 or len(upper) > 1:
        raise VorsaError("the Liberty thresholds are not one delay share and one slew pair")
    return (f"The Liberty of every column states a delay threshold of {delay.pop():g} % of the swing at input and "
            f"output, and slew thresholds of {lower.pop():g} % and {upper.pop():g} %.")


def design_section(sheet):
    cell = sheet.cell
    outputs = [pin for pin in cell.pins if pin.direction == "output" and pin.function]
    function = joined(f"{pin.name} is `{pin.function}`" for pin in outputs)
    pins = [[pin.name, pin.direction, f"`{pin.function}`" if pin.function else ""] for pin in cell.pins]
    pins += [[supply.name, supply.kind.replace("_", " "), ""] for supply in cell.supplies]
    devices = [[device.name, device.model, device.drain, device.gate, device.source, device.bulk,
                f"{device.w_um:.2f}", f"{device.l_um:.2f}", str(device.fingers)] for device in cell.devices]
    return [
        "## 1. Design",
        "",
        f"{cell.name} is the {cell.description} of the vorsa thick-oxide cell library for 3.3 V supplies on "
        f"IHP SG13G2. In Liberty notation, {function}. The pins and supplies below are those of its circuit "
        f"table in `{sheet.table_path}`.",
        "",
        table(["Pin", "Direction", "Function"], pins, 3),
        "",
        f"The cell contains the {number_words(len(devices))} devices below, from the same table.",
        "",
        table(["Device", "Model", "Drain", "Gate", "Source", "Bulk", "W (um)", "L (um)", "Fingers"], devices, 6),
    ]


def area_section(sheet):
    area = round(sheet.width * sheet.height, 6)
    kit = sheet.columns[-1][1]
    written = f" (written by `{sheet.lef_writer}`)" if sheet.lef_writer else ""
    return [
        "## 2. Area",
        "",
        f"{sheet.cell.name} is {sheet.width:g} um wide and {sheet.height:g} um tall, so its area is {area:g} um2, "
        f"from the SIZE of `{sheet.lef_path}`{written}. `{sheet.kit_cell}` takes {kit.area:g} um2, "
        f"the `area` in the kit Liberty (section 3), so {sheet.cell.name} is {area / kit.area:.2f} times as large.",
    ]


def heading(sheet, source):
    return f"`{source.heading}`" if source.heading == sheet.kit_cell else source.heading


def definitions(sheet):
    """What the characteriser measures, from the shares that the Liberty headers state."""
    cell, first = sheet.cell, sheet.columns[0][1]
    lower, upper = first.thresholds[4], first.thresholds[6]
    return " ".join([
        thresholds_sentence(first.thresholds),
        f"The characteriser drives the input with a straight ramp whose {lower:g} % to {upper:g} % time is the "
        "table's slew.",
        "Input capacitance is the charge drawn through the input during an edge divided by the swing, at the "
        f"first point of the tables ({cell.slews[0]:g} ns, {cell.loads[0]:g} pF). The figure given is the Liberty "
        "`capacitance`, the mean of those for a rising and a falling input.",
        "Internal energy is the energy drawn from VDD during an edge, less the standing leakage and, when the "
        "output rises, less C_load*VDD^2. The rising figure therefore carries the charging of the nodes inside "
        "the cell, and the falling figure can be slightly negative at fast edges.",
        "Leakage is the power drawn from every source at a DC operating point at ngspice's default gmin, one for "
        "each input state.",
        "The kit Liberty does not state how its tables were made.",
    ])


def operating_point(sheet):
    """The point of the timing and energy figures, and where it falls in each column's tables."""
    cell = sheet.cell
    first_source, first = sheet.columns[0]
    kit = sheet.columns[-1][1]
    largest = max(first.capacitance, key=first.capacitance.get)
    fanout = round(sheet.load / first.capacitance[largest])
    kit_fanout = round(sheet.load / max(kit.capacitance.values()))
    sentences = [
        f"Timing and energy are read at one operating point for every column, an input slew of {sheet.slew:g} ns "
        f"and a load of {sheet.load:g} pF.",
        f"The load is about {number_words(fanout)} inputs of {cell.name}, whose {largest} input takes "
        f"{1000 * first.capacitance[largest]:.2f} fF at {first_source.heading}, and about "
        f"{number_words(kit_fanout)} of `{sheet.kit_cell}`.",
    ]

    on_grid = [heading(sheet, source) for source, figures in sheet.columns if not figures.between]
    if on_grid:
        sentences.append(f"The point is an entry of the {joined(on_grid)} tables, whose figures are therefore "
                         "table values.")
    # columns with the same entries around the point share a sentence
    grouped = {}
    for source, figures in sheet.columns:
        if figures.between:
            grouped.setdefault(tuple(sorted(figures.between, key=str)), []).append(heading(sheet, source))
    for around, headings in grouped.items():
        spans = "; ".join(", ".join([
            f"slew {slews[0]:g} to {slews[1]:g} ns" if slews else f"slew {sheet.slew:g} ns",
            f"load {loads[0]:g} to {loads[1]:g} pF" if loads else f"load {sheet.load:g} pF",
        ]) for slews, loads in around)
        subject = "It" if on_grid or len(sentences) > 2 else "The point"
        sentences.append(f"{subject} falls between the entries of the {joined(headings)} tables ({spans}), "
                         "so those figures are interpolated bilinearly from the four entries around it.")
    return " ".join(sentences)


def characterisation_section(sheet):
    sources = [[heading(sheet, source), f"`{source.shown_path}`", source.conditions, source.made_by]
               for source, _ in sheet.columns]
    return [
        "## 3. Characterisation",
        "",
        "The figures of sections 4 to 7 are read from the Liberty files below, one for each column. No simulation "
        f"is run to make the datasheet. The `{sheet.kit_cell}` column holds the tables that the kit ships, not the "
        f"kit-cell run of `vorsa char --kit-cells`. That cell runs at {sheet.columns[-1][1].vdd:.1f} V on "
        f"{KIT_OXIDE.replace(' ', '-')} devices, so its column shows scale rather than a like-for-like comparison.",
        "",
        table(["Column", "Liberty", "Conditions", "Made by"], sources, 4),
        "",
        definitions(sheet),
        "",
        operating_point(sheet),
    ]


def headings(sheet, first):
    return [*first, *(heading(sheet, source) for source, _ in sheet.columns)]


def timing_section(sheet):
    names = {"cell_rise": "delay, {pin} rising", "cell_fall": "delay, {pin} falling",
             "rise_transition": "slew, {pin} rising", "fall_transition": "slew, {pin} falling"}
    rows = []
    for related, pin in sheet.columns[0][1].arcs:
        for kind, label in names.items():
            rows.append([f"{related} to {pin}", label.format(pin=pin),
                         *(fixed(1000 * figures.arcs[(related, pin)][kind], 1) for _, figures in sheet.columns)])
    return [
        "## 4. Timing",
        "",
        "Delay and output slew at the operating point are listed below, in ps.",
        "",
        table(headings(sheet, ["Arc", "Figure"]), rows, 2),
    ]


def capacitance_section(sheet):
    rows = [[pin, *(fixed(1000 * figures.capacitance[pin], 2) for _, figures in sheet.columns)]
            for pin in sheet.columns[0][1].capacitance]
    return [
        "## 5. Input capacitance",
        "",
        "The capacitance of each input is listed below, in fF.",
        "",
        table(headings(sheet, ["Pin"]), rows, 1),
    ]


def energy_section(sheet):
    rows = []
    for related, pin in sheet.columns[0][1].arcs:
        arc = f"{related} to {pin}"
        energies = [figures.arcs[(related, pin)] for _, figures in sheet.columns]
        rows += [[arc, f"{pin} rising", *(fixed(1000 * energy["rise_power"], 2) for energy in energies)],
                 [arc, f"{pin} falling", *(fixed(1000 * energy["fall_power"], 2) for energy in energies)],
                 [arc, "rise plus fall",
                  *(fixed(1000 * (energy["rise_power"] + energy["fall_power"]), 2) for energy in energies)]]
    return [
        "## 6. Internal energy",
        "",
        "Internal energy per edge at the operating point is listed below, in fJ. The sum of rise and fall is the "
        "figure to compare across columns, because the kit Liberty does not state how it splits the energy "
        "between the edges.",
        "",
        table(headings(sheet, ["Arc", "Edge"]), rows, 2),
    ]


def leakage_section(sheet):
    rows = [[condition(state), *(significant(figures.leakage[state]) for _, figures in sheet.columns)]
            for state in sorted(sheet.columns[0][1].leakage)]
    rows.append(["mean", *(significant(figures.mean_leakage) for _, figures in sheet.columns)])
    return [
        "## 7. Leakage",
        "",
        "Leakage in each input state and the mean over the states (the Liberty `cell_leakage_power`) "
        "are listed below, in pW.",
        "",
        table(headings(sheet, ["Input state"]), rows, 1),
    ]


SECTIONS = (design_section, area_section, characterisation_section, timing_section,
            capacitance_section, energy_section, leakage_section)


def write(name, build, output, command, kit=tech.KIT, slew=SLEW, load=LOAD):
    """Write the datasheet of a cell to output; return its path."""
    return write_text(output, render(gather(name, build, kit, slew, load), command, name, SECTIONS))
