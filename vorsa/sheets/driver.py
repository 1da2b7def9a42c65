# ----------------------------------------------------------------------
# driver.py             Enable driver datasheet with its column stage
# ----------------------------------------------------------------------
import datetime
import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import cells, corners, method, stage, tech
from .. import template as template_module
from ..cells import hvswdrv as circuit
from ..char import kit as kit_library
from ..errors import VorsaError
from ..files import read_text
from . import header, logic
from .common import (Run, attribute, characterised, file_date, fixed, joined, lef_size, number_words, render,
                     run_record, runs_table, significant, table, today, write_text)

NAME = stage.DRIVER
HEADER = stage.HEADER
DRAIN_NET = "G"
SLEW = 0.1                     # ns, input slew of every timing figure

# Kit inverters, of which the nearest in drive is set beside EN to G
KIT_INVERTERS = ("sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_inv_8", "sg13g2_inv_16")
DRIVE_LOADS = (0.02, 0.06)     # pF, delay per load between these

# What each pin meets in a column
USE = {
    "EN":  "enable, high to turn the finger on, from the previous stage's ACK",
    "FB":  "the finger's GI",
    "G":   "the finger's G, low while the finger is on",
    "ACK": "the next stage's EN, or the column's acknowledge",
    "VDD": "always-on supply",
    "VSS": "ground and substrate",
}
KINDS = {"sg13_hv_nmos": "an NMOS", "sg13_hv_pmos": "a PMOS"}


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class Column:
    """One corner of the library, or the kit inverter, with each arc at its load."""
    source: object                 # logic.Source
    figures: object                # logic.Figures, at the load of G
    loads: dict                    # output pin: pF
    arcs: dict                     # (related, pin): {table kind: ns}


def pin_capacitance(library, name, pin, path):
    groups = library.get_groups("cell", name)
    pins = groups[0].get_groups("pin", pin) if groups else []
    if not pins:
        raise VorsaError(f"{path}: no pin {pin} of {name}")
    return attribute(pins[0], "capacitance", path, f"pin {pin} of {name}")


def arc(figures, related, pin, path, name):
    if (related, pin) not in figures.arcs:
        raise VorsaError(f"{path}: {name} has no arc {related} to {pin}")
    return figures.arcs[(related, pin)]


def drive(library, name, related, pin, path):
    """Rise of delay with load in ns/pF, the mean of the rising and falling delay between DRIVE_LOADS."""
    light, heavy = (arc(logic.cell_figures(library, name, path, SLEW, load), related, pin, path, name)
                    for load in DRIVE_LOADS)
    step = DRIVE_LOADS[1] - DRIVE_LOADS[0]
    return sum(heavy[kind] - light[kind] for kind in ("cell_rise", "cell_fall")) / 2 / step


def nearest(own, drives):
    """The name in {name: ns/pF} whose drive is nearest own, by ratio."""
    if own <= 0 or not drives or min(drives.values()) <= 0:
        raise VorsaError(f"drives must be positive to compare, not {own:g} against {drives}")
    return min(drives, key=lambda name: abs(math.log(drives[name] / own)))


def least(stages):
    """(corner, ns) of the shortest stage, EN rising to ACK rising."""
    if not stages:
        raise VorsaError("no stage delay was measured")
    corner = min(stages, key=lambda name: stages[name]["ack"])
    return corner, stages[corner]["ack"]


def kit_field(library, key):
    """A kit Liberty attribute without its version-control markers, or ''."""
    found = library.get(key)
    if found is None:
        return ""
    return " ".join(re.sub(r"^\$\w+:\s*|\s*\$$", "", str(kit_library.value(found)).strip()).split())


def kit_release(library):
    """(name and revision, date as YYYY-MM-DD or as the file writes it) of a kit Liberty."""
    revision, date = kit_field(library, "revision"), kit_field(library, "date")
    name = f"`{library.args[0]}`" + (f", revision {revision}" if revision else "")
    try:
        date = datetime.datetime.strptime(date, "%a %b %d %H:%M:%S %Y").strftime("%Y-%m-%d")
    except ValueError:
        pass
    return name, date or "undated"


# ----------------------------------------------------------------------
# Gathering
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class Sheet:
    cell: object                   # circuit table
    gds: str
    lef: str
    lef_writer: str
    width: float                   # um
    height: float
    sites: int
    layout: object                 # method.Layout of the G stage
    netlist: object                # method.Netlist of G
    netlists: dict                 # cell: extracted netlist
    columns: list                  # [Column], the library's corners
    kit: object                    # Column of the kit inverter
    drives: dict                   # name: ns/pF, EN to G first
    kit_library: str               # the kit Liberty's name and revision
    kit_date: str
    stages: dict                   # corner: {event: ns}
    stage_folder: str
    corner_names: dict             # corner: conditions
    measured: Run
    characterised: Run


def extracted(build, name):
    """The capacitance-only netlist of vorsa char, read through once to refuse a garbled one."""
    path = Path(build) / "extracted" / f"{name}.spice"
    read_text(path, "; run vorsa char first")
    method.elements(path, name)
    return path


def library_column(corner, path, library, area, lef_path, made_by):
    loads = {"G": pin_capacitance(library, HEADER, "G", path), "ACK": pin_capacitance(library, NAME, "EN", path)}
    source, at_g = logic.corner_column(library, corner, path, NAME, area, lef_path, made_by, SLEW, loads["G"])
    at_ack = logic.cell_figures(library, NAME, path, SLEW, loads["ACK"])
    arcs = {("EN", "G"): arc(at_g, "EN", "G", path, NAME), ("FB", "ACK"): arc(at_ack, "FB", "ACK", path, NAME)}
    return Column(source, at_g, loads, arcs)


def gather(build, command, kit=tech.KIT, measure=stage.measure):
    cell = cells.get(NAME)
    if cell.method is None:
        raise VorsaError(f"{NAME} has no layout method in its circuit table")
    if cell.method.gate_res_kohm is not None:
        raise VorsaError(f"{NAME} sets gate_res_kohm = {cell.method.gate_res_kohm:g}, but the gate resistor "
                         f"of a column is {HEADER}'s and the driver has none to measure")
    build = Path(build)
    record, libraries = characterised(NAME, build)
    run_record(build, [corner.name for corner, _, _ in libraries], HEADER)
    lef_path = build / "lef" / f"{NAME}.lef"
    gds = build / "gds" / f"{NAME}.gds"
    width, height, writer = lef_size(lef_path, NAME)
    area = round(width * height, 6)
    sites = width / template_module.load().site_width_um
    if abs(sites - round(sites)) > 1e-6:
        raise VorsaError(f"{lef_path}: width {width:g} um is no whole number of sites")
    netlists = {name: extracted(build, name) for name in (NAME, HEADER)}

    # G stage by the layout method
    layout, netlist = method.measure(cell, gds, netlists[NAME], tech.layers(kit=kit), kit, drain_net=DRAIN_NET)

    # the library's corners, each output loaded as in a column
    made_by = f"`{record['command']}` on {record['date']}, {record['runs']} ngspice runs"
    columns = [library_column(corner, path, library, area, lef_path, made_by) for corner, path, library in libraries]

    # the kit inverter of the nearest drive, at the typical load of G
    typical_path, typical = libraries[0][1], libraries[0][2]
    kit_corner, kit_path, kit_liberty = logic.kit_setup(kit)
    drives = {f"{NAME} EN to G": drive(typical, NAME, "EN", "G", typical_path)}
    kits = {name: drive(kit_liberty, name, "A", "Y", kit_path) for name in KIT_INVERTERS}
    chosen = nearest(next(iter(drives.values())), kits)
    drives.update(kits)
    source, figures = logic.kit_column(kit_liberty, kit_corner, kit_path, chosen, kit, SLEW, columns[0].loads["G"])
    logic.same_terms((columns[0].source, columns[0].figures), (source, figures))
    kit_arcs = {("EN", "G"): arc(figures, "A", "Y", kit_path, chosen)}
    kit_inverter = Column(source, figures, {"G": columns[0].loads["G"]}, kit_arcs)

    # one stage of a column at the analog corners
    folder = build / "datasheet" / NAME / "stage"
    stages = measure({name: str(path) for name, path in netlists.items()}, folder, kit=kit)
    conditions = {corner.name: f"{corner.process}, {corner.vdd:.1f} V, {corner.temp:g} C"
                  for corner in corners.load("analog")}
    unknown = [name for name in stages if name not in conditions]
    if unknown:
        raise VorsaError(f"the stage was measured at {unknown[0]}, which is no analog corner")

    measured = Run(command, today(), f"{len(stages)} ngspice runs")
    made = Run(record["command"], record["date"], f"{record['runs']} ngspice runs")
    return Sheet(cell, str(gds), str(lef_path), writer, width, height, round(sites), layout, netlist,
                 {name: str(path) for name, path in netlists.items()}, columns, kit_inverter, drives,
                 *kit_release(kit_liberty), stages, str(folder), conditions, measured, made)


# ----------------------------------------------------------------------
# Rendering
# ----------------------------------------------------------------------
def ack_path(cell):
    """Devices of the inverters from FB to ACK, in order."""
    found, net = [], "FB"
    while net != "ACK":
        stage_devices = [device for device in cell.devices if device.gate == net]
        drains = {device.drain for device in stage_devices}
        if len(drains) != 1 or len(found) >= len(cell.devices):
            raise VorsaError(f"{cell.name}: no single inverter path from FB to ACK at {net}")
        found.append(stage_devices)
        net = drains.pop()
    return found


def design_section(sheet):
    cell = sheet.cell
    declared = [pin.name for pin in cell.pins] + [supply.name for supply in cell.supplies]
    if sorted(declared) != sorted(USE):
        raise VorsaError(f"{cell.name} has pins {', '.join(declared)}, which the datasheet does not describe")
    outputs = [pin for pin in cell.pins if pin.direction == "output" and pin.function]
    pins = [[pin.name, pin.direction, f"`{pin.function}`" if pin.function else "", USE[pin.name]]
            for pin in cell.pins]
    pins += [[supply.name, supply.kind.replace("_", " "), "", USE[supply.name]] for supply in cell.supplies]
    devices = [[device.name, device.model, device.drain, device.gate, device.source, device.bulk,
                f"{device.w_um:.2f}", f"{device.l_um:.2f}", str(device.fingers)] for device in cell.devices]
    stage_devices = [device for device in cell.devices if device.drain == DRAIN_NET]
    least = joined(f"{KINDS[model]} of at least {width:g} um" for model, width in circuit.G_STAGE_LEAST.items())
    path = ack_path(cell)
    longest = max(path, key=lambda inverter: max(device.l_um for device in inverter))
    place = path.index(longest)
    named = "middle" if len(path) % 2 and place == len(path) // 2 else "slowest"
    return [
        "## 1. Design",
        "",
        f"{cell.name} is the {cell.description} of the vorsa thick-oxide cell library for 3.3 V supplies on "
        f"IHP SG13G2. Each driver switches one {HEADER} finger of a header column. EN is inverted to G, which "
        "falls to turn the finger on. FB takes the finger's GI, and ACK rises once GI has fallen below half of "
        "VDD. ACK feeds EN of the next driver, so each finger turns on only after the gate of the one before has "
        "fallen behind its resistor, and the last ACK is the column's acknowledge. In Liberty notation, "
        f"{joined(f'{pin.name} is `{pin.function}`' for pin in outputs)}. The pins and supplies below are those "
        f"of its circuit table in `vorsa/cells/{cells.BUILT[cell.name]}.py`.",
        "",
        table(["Pin", "Direction", "Function", "In a column"], pins, 4),
        "",
        f"The cell contains the {number_words(len(devices))} devices below, from the same table. The G stage "
        f"({joined(device.name for device in stage_devices)}) has {least}, because a weaker stage would set "
        "the finger's gate fall time by itself, and a bridged gate resistor could then no longer be told from an "
        f"intact one. FB reaches ACK through {number_words(len(path))} inverters. The first is small, because FB "
        f"sits on the finger's gate line, and the {named} one ({joined(device.name for device in longest)}) "
        f"has gates {max(device.l_um for device in longest):g} um long, which hold each stage of a column to the least "
        "delay of section 4.",
        "",
        table(["Device", "Model", "Drain", "Gate", "Source", "Bulk", "W (um)", "L (um)", "Fingers"], devices, 6),
    ]


def method_section(sheet):
    cell, layout, netlist = sheet.cell, sheet.layout, sheet.netlist
    measured = header.layout_rows(cell.method, layout)
    rows = [[f"`{parameter}`", rule, source, *measured[parameter]]
            for parameter, (rule, source) in header.RULES.items() if parameter in measured]
    rows.append(["`gate_res_kohm`", header.RULES["gate_res_kohm"][0], f"G to GI in the {HEADER} datasheet",
                 "none", f"belongs to {HEADER}"])
    stage_devices = [device for device in cell.devices if device.drain == DRAIN_NET]
    sources = joined(sorted({device.source for device in stage_devices}))
    contacts = sorted({drain.contacts for drain in layout.drains})
    held = f"{contacts[0]}" if len(contacts) == 1 else f"{contacts[0]} to {contacts[-1]}"
    return [
        "## 2. Layout method",
        "",
        f"The G stage is drawn by the layout method of {HEADER}, which follows the output-protection rules of the "
        "ESD layout notes (CMOS Layout Design Method 4, section 3). Its NMOS and PMOS both drain onto G, so the "
        f"measurement reads two rows of diffusions, one for each device, with G as the drain net and {sources} "
        "as the source nets. The inverters of the ACK path lie on other nets and are not measured. The table "
        f"below gives each parameter as the circuit table sets it and as `{sheet.measured.command}` of "
        f"{sheet.measured.date} measured it on `{sheet.gds}`, in um and um2.",
        "",
        table(["Parameter", "Rule", "Measured on", "Set", "Measured"], rows, 3),
        "",
        f"The figures are measured as follows. {header.gds_measurement()} The {number_words(len(layout.drains))} drains "
        f"hold {held} contacts each. The gate edge beside G adds up to {layout.gate_edge_um:g} um, the width of "
        f"{joined(device.name for device in stage_devices)} in the circuit table, so no device of the stage is "
        f"left out. The gate resistor of a column lies in each {HEADER}, between G and GI, so the driver sets "
        f"none, and the {HEADER} datasheet measures it.",
        "",
        f"From the extracted netlist `{sheet.netlists[NAME]}`, G carries {fixed(netlist.junction_fF, 2)} fF of "
        "drain junction at zero bias, with the kit's typical junction parameters of each model, and "
        f"{fixed(netlist.wiring_fF, 2)} fF of wiring.",
    ]


def kit_heading(sheet):
    return f"`{sheet.kit.source.heading}`"


def timing_rows(columns, related, pin):
    names = {"cell_rise": "delay, {pin} rising", "cell_fall": "delay, {pin} falling",
             "rise_transition": "slew, {pin} rising", "fall_transition": "slew, {pin} falling"}
    rows = [["load (fF)", *(fixed(1000 * column.loads[pin], 2) for column in columns)]]
    for kind, label in names.items():
        rows.append([label.format(pin=pin), *(fixed(1000 * column.arcs[(related, pin)][kind], 1)
                                              for column in columns)])
    return rows


def figures_section(sheet):
    corners_shown = [column.source.heading for column in sheet.columns]
    sources = [[column.source.heading, f"`{column.source.shown_path}`", column.source.conditions,
                column.source.made_by] for column in sheet.columns]
    sources.append([kit_heading(sheet), f"`{sheet.kit.source.shown_path}`", sheet.kit.source.conditions,
                    sheet.kit.source.made_by])
    own_name = next(iter(sheet.drives))
    own = sheet.drives[own_name]
    drives = [[name if name == own_name else f"`{name}`", fixed(value, 3), fixed(value / own, 2)]
              for name, value in sheet.drives.items()]
    first = sheet.columns[0].figures
    kit = sheet.kit.figures
    capacitance = [[pin, *(fixed(1000 * column.figures.capacitance[pin], 2) for column in sheet.columns),
                    fixed(1000 * next(iter(kit.capacitance.values())), 2) if pin == "EN" else ""]
                   for pin in first.capacitance]
    leakage = [[logic.condition(state), *(significant(column.figures.leakage[state]) for column in sheet.columns)]
               for state in sorted(first.leakage)]
    leakage.append(["mean", *(significant(column.figures.mean_leakage) for column in sheet.columns)])
    area = round(sheet.width * sheet.height, 6)
    written = f" (written by `{sheet.lef_writer}`)" if sheet.lef_writer else ""
    return [
        "## 3. Characterisation",
        "",
        "The figures of this section are read from the Liberty files below. No simulation is run for them. The "
        f"{kit_heading(sheet)} column holds the tables that the kit ships, at "
        f"{kit.vdd:.1f} V on {logic.KIT_OXIDE.replace(' ', '-')} devices, so it shows scale rather than a "
        "like-for-like comparison.",
        "",
        table(["Column", "Liberty", "Conditions", "Made by"], sources, 4),
        "",
        logic.thresholds_sentence(first.thresholds),
        "",
        "### 3.1 Timing",
        "",
        f"Timing is read at an input slew of {SLEW:g} ns, with each output loaded as in a column: G by the G pin "
        f"of one {HEADER} and ACK by the EN pin of the next {NAME}, each at the capacitance that the same Liberty "
        f"gives. The kit inverter takes the {corners_shown[0]} load of G. Between table entries the figures are "
        "interpolated bilinearly.",
        "",
        f"EN to G is set beside the kit inverter nearest to it in drive, taken as the rise of delay with load, the "
        f"mean of the rising and falling delay from {1000 * DRIVE_LOADS[0]:g} to {1000 * DRIVE_LOADS[1]:g} fF at "
        f"{SLEW:g} ns. The table gives it in ps/fF for EN to G at {corners_shown[0]} and for each kit inverter. "
        f"{kit_heading(sheet)} is the nearest by ratio.",
        "",
        table(["Cell", "Delay per load (ps/fF)", "Ratio"], drives, 1),
        "",
        "Delay and output slew of EN to G are listed below, in ps.",
        "",
        table(["Figure", *corners_shown, kit_heading(sheet)],
              timing_rows(sheet.columns + [sheet.kit], "EN", "G"), 1),
        "",
        "No kit cell is set beside FB to ACK. Its delay is made long on purpose by the middle inverter of the ACK "
        "path, so a kit inverter would show nothing about it, and the kit's delay cells (`sg13g2_dlygate4sd*`) "
        "do not invert. Its figures are listed below, in ps.",
        "",
        table(["Figure", *corners_shown], timing_rows(sheet.columns, "FB", "ACK"), 1),
        "",
        "### 3.2 Input capacitance",
        "",
        "The capacitance of each input is listed below, in fF. It is the Liberty `capacitance`, the mean of the "
        f"charge over swing for a rising and a falling input. EN is set beside the input of {kit_heading(sheet)}, "
        "and FB beside no kit pin.",
        "",
        table(["Pin", *corners_shown, kit_heading(sheet)], capacitance, 1),
        "",
        "### 3.3 Leakage",
        "",
        "Leakage in each input state and the mean over the states (the Liberty `cell_leakage_power`) are listed "
        "below, in pW. No kit cell is set beside them, because a kit inverter has one input and none of these "
        "states.",
        "",
        table(["Input state", *corners_shown], leakage, 1),
        "",
        "### 3.4 Area",
        "",
        f"{NAME} is {sheet.width:g} um wide ({sheet.sites} sites) and {sheet.height:g} um tall, so its area is "
        f"{area:g} um2, from the SIZE of `{sheet.lef}`{written}. No kit cell is set beside it, because the kit "
        "has no driver with an acknowledge.",
    ]


def stage_section(sheet):
    corner, shortest = least(sheet.stages)
    rows = [[name, sheet.corner_names[name], *(fixed(events[event], 3) for event in ("g", "gi", "ack"))]
            for name, events in sheet.stages.items()]
    verdict = "met" if shortest >= stage.LEAST_NS else "not met"
    netlists = joined(f"`{path}`" for path in sheet.netlists.values())
    return [
        "## 4. Column stage",
        "",
        f"One stage of a header column, from EN rising to ACK rising, is simulated at the analog corners on the "
        f"netlists that `{sheet.characterised.command}` extracted ({netlists}). The stage under test drives its "
        f"{HEADER}, and its ACK drives EN of the next {NAME}, whose G drives a finger of its own. VDDV is held at "
        f"0 V, as at turn-on. EN rises over {stage.EN_RAMP_NS:g} ns, and each time runs from EN crossing half of "
        f"VDD to the node crossing half of VDD, in ns. `{sheet.measured.command}` runs the "
        f"{number_words(len(sheet.stages))} decks itself, one ngspice run for each corner, in `{sheet.stage_folder}`.",
        "",
        table(["Corner", "Conditions", "G falls", "GI falls", "ACK rises"], rows, 2),
        "",
        f"The least stage delay is {fixed(shortest, 3)} ns, at {corner}. The design review (finding 11) asks for "
        f"at least {stage.LEAST_NS:g} ns at the fastest corner, because shorter stages raise the staged inrush "
        f"peak towards the unstaged one. That least is {verdict}.",
    ]


def runs_section(sheet):
    rows = [[f"`{sheet.measured.command}`", sheet.measured.date,
             f"section 2, and section 4 ({sheet.measured.detail} in `{sheet.stage_folder}`)"],
            [f"`{sheet.characterised.command}`", sheet.characterised.date,
             f"section 3 ({sheet.characterised.detail}), and the extracted netlists of sections 2 and 4"],
            [f"kit Liberty {sheet.kit_library}", sheet.kit_date, f"the {kit_heading(sheet)} column of section 3"],
            [f"`{sheet.lef_writer or 'vorsa cell ' + sheet.cell.name}`", file_date(sheet.gds),
             f"`{sheet.gds}` and `{sheet.lef}`"]]
    return [
        "## 5. Runs",
        "",
        "Every figure above comes from one of the runs below.",
        "",
        runs_table(rows),
    ]


SECTIONS = (design_section, method_section, figures_section, stage_section, runs_section)


def write(name, build, output, command, kit=tech.KIT):
    if name != NAME:
        raise VorsaError(f"{name} has no driver datasheet; the driver is {NAME}")
    return write_text(output, render(gather(build, command, kit), command, name, SECTIONS))
