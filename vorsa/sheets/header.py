# ----------------------------------------------------------------------
# header.py             Header finger datasheet with its layout method
# ----------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

from .. import build as builder
from .. import cells, corners, method, tech
from ..errors import VorsaError
from .common import (Run, attribute, characterised, figure, file_date, fixed, joined, lef_size, number_words,
                     render, runs_table, signoff_figures, significant, table, today, write_text)

# Configuration whose header_dc rows judge each parameter set
CONFIGS = {
    "HVHDR_X8":     "pgdom",
    "HVHDR_X8_MIN": "hdr_min",
}
TYPICAL = "tt_27"

# Rule of the ESD layout notes behind each parameter, and what it is
# measured on
RULES = {
    "drain_area_um2":        ("large drain area", "Activ of the drain net, GDS"),
    "contact_pitch_um":      ("contacts spaced evenly", "contact centre spacing on each drain, GDS"),
    "interleave":            ("source and drain contacts interleaved", "nets of the diffusions in order, GDS"),
    "drain_contact_gate_um": ("fixed drain contact to gate distance", "least Cont to gate distance, GDS"),
    "gate_res_kohm":         ("series gate resistor of several kilohms", "G to GI, extracted netlist"),
}


# ----------------------------------------------------------------------
# Signoff figures
# ----------------------------------------------------------------------
def leakage(spec, corner, temp):
    """The header's leakage row at one corner and temperature, whichever row holds it."""
    found = [value for (row, at, held), value in spec.values.items()
             if row.startswith("hdr_leak_") and at == corner and held == float(temp)]
    if len(found) != 1:
        raise VorsaError(f"{spec.path}: {len(found)} hdr_leak rows at {corner}, {temp:g} C")
    return found[0]


def corner_temps():
    """{corner: temp} of the analog specification, where a row without temp is read."""
    return {corner.name: corner.temp for corner in corners.load("analog")}


def greatest(spec, row):
    """The greatest figure of a row over every corner and temperature."""
    found = [value for (name, _, _), value in spec.values.items() if name == row]
    if not found:
        raise VorsaError(f"{spec.path}: no {row} figures")
    return max(found)


def wired(netlist, name, config):
    """Refuse a pex netlist without wire resistance, whose hdr_ron would be the channel alone."""
    found = [element for element in method.elements(netlist, name)
             if element.model == "R" and any(method.PIECE in node for node in element.nodes)]
    if not found:
        raise VorsaError(f"{netlist}: no wire resistance, so the on-resistance leaves out the wiring; "
                         f'signoff/{config}.toml must extract {name} with parasitics = "rc"')
    return len(found)


# ----------------------------------------------------------------------
# One parameter set
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class Set:
    cell: object                   # circuit table
    gds: str
    lef: str
    lef_writer: str
    width: float                   # um
    height: float
    layout: object                 # method.Layout
    netlist: object                # method.Netlist
    spec: object                   # common.Spec


def parameter_set(name, build, layers, kit, corner_temps):
    cell = cells.get(name)
    folder = builder.folder(name, Path(build))
    gds = folder / "gds" / f"{name}.gds"
    lef_path = folder / "lef" / f"{name}.lef"
    width, height, writer = lef_size(lef_path, name)
    spec = signoff_figures(name, CONFIGS[name], gds, build, corner_temps)
    wired(spec.netlist, name, CONFIGS[name])
    layout, netlist = method.measure(cell, gds, spec.netlist, layers, kit)
    return Set(cell, str(gds), str(lef_path), writer, width, height, layout, netlist, spec)


# ----------------------------------------------------------------------
# Gathering
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class Sheet:
    sets: list                     # [Set], the library cell first
    measured: Run
    characterised: Run
    capacitance: dict              # corner: G capacitance in pF
    corner_temps: dict             # corner: temp of the analog specification
    head_contact_ohm_um: float     # one rppd head contact, dropped under postsim


def gather(name, build, command, kit=tech.KIT):
    if name not in CONFIGS or name in cells.VARIANTS:
        raise VorsaError(f"{name} has no header datasheet; the header cells are "
                         f"{', '.join(key for key in CONFIGS if key not in cells.VARIANTS)}")
    build = Path(build)
    layers = tech.layers(kit=kit)
    temps = corner_temps()
    names = [name, *(variant for variant, (base, _) in cells.VARIANTS.items() if base == name)]
    sets = [parameter_set(each, build, layers, kit, temps) for each in names]

    # G capacitance of the characterised library cell
    record, libraries = characterised(name, build)
    capacitance = {}
    for corner, path, library in libraries:
        groups = library.get_groups("cell", name)
        pins = groups[0].get_groups("pin", "G") if groups else []
        if not pins:
            raise VorsaError(f"{path}: no pin G of {name}")
        capacitance[corner.name] = attribute(pins[0], "capacitance", path, f"pin G of {name}")
    made_by = Run(record["command"], record["date"], f"{record['runs']} ngspice runs")
    measured = Run(command, today(), "GDS and extracted netlist")
    return Sheet(sets, measured, made_by, capacitance, temps, method.head_contacts(kit))


# ----------------------------------------------------------------------
# Rendering
# ----------------------------------------------------------------------
def um(value):
    return f"{value:.3f}"


def design_section(sheet):
    cell = sheet.sets[0].cell
    pins = [["G", "input", "switch pin; the finger is on while G is low"],
            ["GI", "output", "G through the gate resistor (`GI = G`)"],
            ["VDD", "primary power", "always-on supply"],
            ["VDDV", "internal power", "switched supply, VDD through the finger while G is low"],
            ["VSS", "primary ground", "substrate and the resistor's body"]]
    declared = [pin.name for pin in cell.pins] + [supply.name for supply in cell.supplies]
    if sorted(declared) != sorted(row[0] for row in pins):
        raise VorsaError(f"{cell.name} has pins {', '.join(declared)}, which the datasheet does not describe")
    devices = []
    for device in cell.devices:
        if isinstance(device, cells.Resistor):
            devices.append([device.name, device.model, f"{device.plus}, {device.minus}", device.bulk,
                            f"{device.w_um:.2f}", f"{device.l_um:.2f}", "1"])
        else:
            devices.append([device.name, device.model, f"{device.drain}, {device.gate}, {device.source}",
                            device.bulk, f"{device.w_um:.2f}", f"{device.l_um:.2f}", str(device.fingers)])
    return [
        "## 1. Design",
        "",
        f"{cell.name} is one finger of the header column of the vorsa power-gated domain on IHP SG13G2. "
        "Its PMOS connects the switched rail VDDV to VDD while the gate line is low, and the series rppd "
        "in the gate line slows the gate's fall, so a column of fingers turns on gradually. The pins are listed "
        f"below, from the circuit table in `vorsa/cells/{cells.module_name(cell.name)}.py`.",
        "",
        table(["Pin", "Kind", "Function"], pins, 3),
        "",
        f"The cell contains the {number_words(len(devices))} devices below. The nets are drain, gate and source "
        "of a MOS and the two heads of a resistor.",
        "",
        table(["Device", "Model", "Nets", "Bulk", "W (um)", "L (um)", "Fingers"], devices, 4),
    ]


def layout_rows(method_of, layout):
    """(set, measured) of each parameter that the GDS holds."""
    alternation = "alternate" if layout.interleaved else "do not alternate"
    diffusions = sum(len(sequence) for sequence in layout.sequences)
    return {
        "drain_area_um2": (f"{method_of.drain_area_um2:g} (least)", f"{layout.area_um2:.2f}"),
        "contact_pitch_um": (f"{method_of.contact_pitch_um:g}",
                             f"{um(layout.pitch_um)}, spread {um(layout.spread_um)}, "
                             f"{'even' if layout.even else 'uneven'}"),
        "interleave": ("yes" if method_of.interleave else "no", f"{diffusions} diffusions {alternation}"),
        "drain_contact_gate_um": (f"{method_of.drain_contact_gate_um:g}", um(layout.contact_gate_um)),
    }


def method_rows(each):
    method_of = each.cell.method
    return {**layout_rows(method_of, each.layout),
            "gate_res_kohm": (f"{method_of.gate_res_kohm:g}", f"{each.netlist.gate_res_kohm:.3f}")}


def gds_measurement():
    """How the parameters that the GDS holds are measured."""
    return ("The drain area is the Activ outside GatPoly on the drain net, whose diffusions are found by following "
            "Cont, Metal1, Via1 and Metal2 to the pin labels. The pitch is the mean spacing of contact centres "
            "along each drain, and the diffusions count as evenly contacted where the spread of the spacings is at "
            f"most {method.EVEN_SPREAD_UM * 1000:g} nm. Interleaving holds where the diffusions along the device "
            "alternate between the source and drain nets. The distance is the least, edge to edge, from a drain "
            "contact to a gate (GatPoly over Activ).")


def method_section(sheet):
    first, *others = sheet.sets
    rows = []
    measured = [method_rows(each) for each in sheet.sets]
    for parameter, (rule, source) in RULES.items():
        row = [f"`{parameter}`", rule, source]
        for figures in measured:
            row += list(figures[parameter])
        rows.append(row)
    headings = ["Parameter", "Rule", "Measured on"]
    for each in sheet.sets:
        headings += [f"{each.cell.name} set", f"{each.cell.name} measured"]
    return [
        "## 2. Layout method",
        "",
        "The finger follows the output-protection rules of the ESD layout notes (CMOS Layout Design Method 4, "
        "section 3), each of which is a parameter of the layout generator. "
        f"{first.cell.name} takes the longer drain contact to gate distance, and "
        f"{joined(each.cell.name for each in others)} takes the kit's least (Cnt.f), for the stress study. "
        "The table below gives each parameter as it was set and as it was measured on the built GDS and on the "
        "netlist extracted from it by the signoff run of section 7, in um, um2 and kohm. The measurement is "
        f"`{sheet.measured.command}` of {sheet.measured.date}, which reads those two files and not the "
        "generator's values.",
        "",
        table(headings, rows, 3),
        "",
        f"The figures are measured as follows. {gds_measurement()} The gate resistance is that of the "
        "network of rppd and wire resistors between G and GI in the extracted netlist, each rppd taken as the "
        f"kit's {tech.RPPD_SHEET_OHM:g} l / (w + {tech.RPPD_WIDTH_BIAS_UM:g}) + {tech.RPPD_HEADS_OHM_UM:g} / w ohm. "
        f"Where the extraction sets postsim, the wires hold the resistor's head contacts, so the model drops "
        f"{2 * sheet.head_contact_ohm_um:g} / w ohm of its heads, and so does the measurement.",
    ]


def compare_section(sheet):
    rows = []
    for each in sheet.sets:
        area = round(each.width * each.height, 4)
        ron = figure(each.spec, "hdr_ron", TYPICAL, 27)
        worst = greatest(each.spec, "hdr_ron")
        total = each.netlist.junction_fF + each.netlist.wiring_fF
        rows.append([each.cell.name, f"{area:g}", fixed(ron, 1), fixed(worst, 1),
                     fixed(each.netlist.junction_fF, 2), fixed(each.netlist.wiring_fF, 2), fixed(total, 2)])
    runs = joined(f"`{each.spec.run.command}` of {each.spec.run.date}" for each in sheet.sets)
    return [
        "## 3. Parameter sets",
        "",
        f"The two parameter sets are compared below. Area is the SIZE of each LEF, in um2. On-resistance is in "
        f"ohm, at {TYPICAL} and 27 C and the greatest over the corners and temperatures of section 4, from "
        f"{runs}. The drain capacitance, in fF, is read from the extracted netlist by `{sheet.measured.command}`. "
        "Its junction part is the zero-bias capacitance of the drain terminals with the kit's typical "
        "sg13_hv_pmos junction parameters: ad against cjorbot, pd less w against cjorsti and w against cjorgat, "
        "as the model reads them with its swjuncap = 3. Its wiring part is "
        f"the sum of the extracted capacitors with one plate on a piece of {sheet.sets[0].layout.drain_net} "
        "and the other off it.",
        "",
        table(["Set", "Area", "Ron typical", "Ron greatest", "Junction", "Wiring", "Drain total"], rows, 1),
    ]


def corner_table(sheet, reader, digits):
    """Figures by corner and by each temperature of the hdr_ron rows."""
    spec = sheet.sets[0].spec
    temps = sorted({temp for (row, _, temp) in spec.values if row == "hdr_ron"})
    if not temps:
        raise VorsaError(f"{spec.path}: no hdr_ron figures")
    rows = [[corner, *(significant(reader(spec, corner, temp), digits) for temp in temps)]
            for corner in sheet.corner_temps]
    return table(["Corner", *(f"{temp:g} C" for temp in temps)], rows, 1)


def resistance_section(sheet):
    first = sheet.sets[0]
    return [
        "## 4. On-resistance",
        "",
        f"The on-resistance of {first.cell.name} at |Vgs| = VDD and |Vds| = 0.1 V, in ohm, is listed below for "
        f"each corner and temperature, from spec/values.csv of `{first.spec.run.command}` of "
        f"{first.spec.run.date} ({first.spec.run.detail}).",
        "",
        corner_table(sheet, lambda spec, corner, temp: figure(spec, "hdr_ron", corner, temp), 4),
        "",
        "The on-resistance of sections 3 and 4 holds the channel and the wiring that the signoff runs extract "
        'with wire resistance (`parasitics = "rc"`): the source straps and the VDD rail, the drain teeth and the '
        "VDDV spine, and their contacts and vias. The extraction gives the diffusions no resistance of their own. "
        "It feeds each rail at its pin label, whereas in a row the VDD rail is joined along its whole length, so "
        "there the rail adds less than these figures hold. The wires take the typical sheet and cut resistances "
        "at every corner and temperature.",
    ]


def leakage_section(sheet):
    first = sheet.sets[0]
    return [
        "## 5. Off leakage",
        "",
        f"The current from VDD into VDDV of {first.cell.name} with Vgs = 0 and |Vds| = VDD, in pA, is listed below "
        f"from the same run.",
        "",
        corner_table(sheet, leakage, 3),
    ]


def gate_section(sheet):
    first = sheet.sets[0]
    rows = [[corner, f"{figure(first.spec, 'hdr_gate_res', corner, temp):.3f}",
             fixed(1000 * sheet.capacitance[corner], 2) if corner in sheet.capacitance else "not characterised"]
            for corner, temp in sheet.corner_temps.items()]
    return [
        "## 6. Gate line",
        "",
        f"The gate resistance from G to GI, in kohm, is read from `{first.spec.run.command}` of "
        f"{first.spec.run.date} with G 0.1 V above GI. The capacitance of G, in fF, is the Liberty `capacitance` "
        f"from `{sheet.characterised.command}` of {sheet.characterised.date}, measured with VDDV at 0 V, as at "
        f"turn-on. The library is characterised at {joined(sheet.capacitance)} only.",
        "",
        table(["Corner", "Gate resistance", "G capacitance"], rows, 1),
    ]


def runs_section(sheet):
    rows = [[f"`{sheet.measured.command}`", sheet.measured.date, "sections 2 and 3, measured figures"],
            [f"`{sheet.characterised.command}`", sheet.characterised.date,
             f"section 6, G capacitance ({sheet.characterised.detail})"]]
    for at, each in enumerate(sheet.sets):
        sections = "sections 3 to 6" if at == 0 else "section 3"
        rows.append([f"`{each.spec.run.command}`", each.spec.run.date,
                     f"{each.cell.name} figures of {sections} ({each.spec.run.detail})"])
    for each in sheet.sets:
        rows.append([f"`{each.lef_writer or 'vorsa cell ' + each.cell.name}`", file_date(each.gds),
                     f"`{each.gds}` and `{each.lef}`"])
    return [
        "## 7. Runs",
        "",
        "Every figure above comes from one of the runs below. The date of a signoff run is that of its "
        "report.json.",
        "",
        runs_table(rows),
    ]


SECTIONS = (design_section, method_section, compare_section, resistance_section, leakage_section,
            gate_section, runs_section)


def write(name, build, output, command, kit=tech.KIT):
    return write_text(output, render(gather(name, build, command, kit), command, name, SECTIONS))
