# ----------------------------------------------------------------------
# common.py             Inputs and rendering that every datasheet shares
# ----------------------------------------------------------------------
import csv
import datetime
import hashlib
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import build as builder
from .. import corners
from ..char import kit as kit_library
from ..errors import VorsaError
from ..files import Outputs, read_text, read_toml
from ..template import ROOT
from ..views import liberty

UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1pW"}
VALUES_HEADING = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"(\w+)(?: temp=(-?\d+(?:\.\d+)?))?")


@dataclass(frozen=True)
class Run:
    command: str
    date: str
    detail: str


def file_date(path):
    stamp = Path(path).stat().st_mtime
    return datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d")


def today():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# ----------------------------------------------------------------------
# Liberty and LEF
# ----------------------------------------------------------------------
def run_record(build, corner_names, name):
    """The record of the vorsa char run, which must cover every corner and the cell."""
    path = Path(build) / "char" / "run.json"
    text = read_text(path, "; run vorsa char first")
    try:
        record = json.loads(text)
    except json.JSONDecodeError as error:
        raise VorsaError(f"{path}: not JSON ({error})") from None
    if not isinstance(record, dict):
        raise VorsaError(f"{path}: not a run record")
    for key in ("command", "date", "runs", "corners", "cells"):
        if key not in record:
            raise VorsaError(f"{path}: no {key}")
    for corner_name in corner_names:
        if corner_name not in record["corners"]:
            raise VorsaError(f"{path}: the recorded run made no {corner_name} Liberty")
    if name not in record["cells"]:
        raise VorsaError(f"{path}: the recorded run did not characterise {name}")
    return record


def read_liberty(path, hint=""):
    """A parsed Liberty file in the units that the datasheets convert from."""
    library = kit_library.read(path, hint)
    for key, unit in UNITS.items():
        found = library.get(key)
        if found is None or str(kit_library.value(found)) != unit:
            raise VorsaError(f"{path}: {key} is {found if found is not None else 'missing'}, not {unit}")
    load_unit = library.get_attributes("capacitive_load_unit")
    try:
        scale, unit = load_unit[0]
        if float(scale) != 1 or str(unit).lower() != "pf":
            raise ValueError
    except (IndexError, TypeError, ValueError):
        raise VorsaError(f"{path}: capacitive_load_unit is not (1, pf)") from None
    return library


def characterised(name, build):
    """The run record of vorsa char and, for each library corner, (corner, path, parsed Liberty)."""
    chosen = corners.load("cells")
    record = run_record(build, [corner.name for corner in chosen], name)
    libraries = []
    for corner in chosen:
        path = Path(build) / "lib" / f"{liberty.library_name(corner)}.lib"
        libraries.append((corner, path, read_liberty(path, "; run vorsa char first")))
    return record, libraries


def attribute(group, key, path, owner):
    found = group.get(key)
    try:
        return float(kit_library.value(found))
    except (TypeError, ValueError):
        raise VorsaError(f"{path}: {owner} has no readable {key}") from None


def lef_size(path, name):
    """(width, height, writer) of a cell's LEF: the sizes in um from its SIZE, and
    the command that its first line names, or ''."""
    text = read_text(path, f"; run vorsa cell {name} first")
    writer = re.search(r"written by (.+?)\s*$", text.splitlines()[0])
    return (*builder.lef_size(path, text), writer.group(1) if writer else "")


# ----------------------------------------------------------------------
# Signoff runs
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class Spec:
    """The spec/values.csv of one signoff run, {(row, corner, temp): value},
    and the netlist that its pex check extracted."""
    run: Run
    values: dict
    path: str
    netlist: str


def spec_units(path):
    """{row: unit} of the [[spec]] rows of a signoff configuration and the files it includes."""
    units, pending = {}, [Path(path)]
    while pending:
        path = pending.pop()
        tables = read_toml(path, " (signoff configuration)")
        included = tables.get("include", [])
        pending += [ROOT / name for name in ([included] if isinstance(included, str) else included)]
        # a ratio has no unit, and signoff leaves the column empty
        for number, row in enumerate(tables.get("spec", []), 1):
            if not isinstance(row, dict) or not isinstance(row.get("name"), str) \
                    or not isinstance(row.get("unit", ""), str):
                raise VorsaError(f"{path}: [[spec]] {number} has no name, or a unit that is no string")
            units[row["name"]] = row.get("unit", "")
    if not units:
        raise VorsaError(f"{path}: no [[spec]] rows")
    return units


def read_values(path, corner_temps, units):
    """{(row, corner, temp): value} from a spec/values.csv; a row with no temp takes its corner's.

    Every line must give a spec row in that row's unit, measured on the layout's netlist."""
    text = read_text(path, "; run signoff first")
    rows = list(csv.reader(text.splitlines()))
    if not rows or rows[0] != VALUES_HEADING:
        raise VorsaError(f"{path}: no {','.join(VALUES_HEADING)} heading")
    values = {}
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(VALUES_HEADING):
            raise VorsaError(f"{path}: line {number} has {len(fields)} fields, not {len(VALUES_HEADING)}")
        row, where, value, unit, netlist = fields
        match = WHERE.fullmatch(where)
        if not match or match.group(1) not in corner_temps:
            raise VorsaError(f"{path}: line {number} is not row,corner[ temp=T],value")
        if row not in units:
            raise VorsaError(f"{path}: line {number} holds {row}, which is no spec row")
        if unit != units[row]:
            raise VorsaError(f"{path}: line {number} gives {row} in {unit}, not {units[row]}")
        if netlist != "layout":
            raise VorsaError(f"{path}: line {number} was measured on the {netlist} netlist, not the layout")
        try:
            number_value = float(value)
        except ValueError:
            raise VorsaError(f"{path}: line {number} has no number") from None
        corner = match.group(1)
        temp = float(match.group(2)) if match.group(2) else corner_temps[corner]
        if (row, corner, temp) in values:
            raise VorsaError(f"{path}: line {number} gives {row} at {corner}, {temp:g} C a second time")
        values[(row, corner, temp)] = number_value
    if not values:
        raise VorsaError(f"{path}: no figures")
    return values


def pex_netlist(report, report_path, name):
    """The extracted netlist of name that a signoff report's pex check names."""
    try:
        texts = [item["text"] for item in report["checks"]["pex"]["items"] if item["name"] == name]
    except (KeyError, TypeError):
        texts = []
    match = re.fullmatch(r".* of wiring in (\S+)", texts[0]) if len(texts) == 1 else None
    if not match:
        raise VorsaError(f"{report_path}: no pex netlist of {name}")
    return match.group(1)


def signoff_figures(name, config, layout, build, corner_temps):
    """The spec figures and netlist of signoff/CONFIG.toml for name, made from this layout."""
    folder = Path(build) / "signoff" / config
    report_path = folder / "report.json"
    try:
        report = json.loads(read_text(report_path, f"; run signoff run signoff/{config}.toml first"))
        verdict, inputs = report["verdict"], report["inputs"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise VorsaError(f"{report_path}: no verdict and inputs") from None
    shown = str(layout)
    if shown not in inputs:
        raise VorsaError(f"{report_path}: the run did not read {shown}")
    if inputs[shown] != digest(layout):
        raise VorsaError(f"{report_path}: the run read another {shown}; run signoff run signoff/{config}.toml again")
    netlist = pex_netlist(report, report_path, name)
    if not Path(netlist).is_file():
        raise VorsaError(f"{netlist} not found; run signoff run signoff/{config}.toml again")
    values_path = folder / "spec" / "values.csv"
    values = read_values(values_path, corner_temps, spec_units(ROOT / "signoff" / f"{config}.toml"))
    run = Run(f"signoff run signoff/{config}.toml", file_date(report_path), f"SIGNOFF {verdict}")
    return Spec(run, values, str(values_path), netlist)


def figure(spec, row, corner, temp):
    try:
        return spec.values[(row, corner, float(temp))]
    except KeyError:
        raise VorsaError(f"{spec.path}: no {row} at {corner}, {temp:g} C") from None


# ----------------------------------------------------------------------
# Rendering
# ----------------------------------------------------------------------
def fixed(value, decimals):
    return f"{value + 0.0:.{decimals}f}"


def significant(value, digits=3):
    """value to digits significant figures, never in exponent form."""
    if value == 0:
        return "0"
    decimals = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return fixed(round(value, decimals), decimals)


def table(headings, rows, numeric_from):
    """A Markdown table with aligned columns; columns from numeric_from on are right-aligned."""
    rows = [[str(entry) for entry in row] for row in rows]
    widths = [max(len(line[at]) for line in [headings, *rows]) for at in range(len(headings))]

    def line(entries, right=()):
        padded = [entry.rjust(width) if at in right else entry.ljust(width)
                  for at, (entry, width) in enumerate(zip(entries, widths))]
        return "| " + " | ".join(padded) + " |"

    numeric = range(numeric_from, len(headings))
    rule = "|" + "|".join("-" * (width + 1) + ":" if at in numeric else "-" * (width + 2)
                          for at, width in enumerate(widths)) + "|"
    return "\n".join([line(headings), rule, *(line(row, numeric) for row in rows)])


def runs_table(rows):
    """The runs that made a sheet's figures, as [command, date, figures] rows."""
    return table(["Run", "Date", "Figures"], rows, 3)


def number_words(count):
    words = ["no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten"]
    return words[count] if count < len(words) else str(count)


def joined(items):
    items = list(items)
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def render(sheet, command, title, sections):
    lines = [f"<!-- Generated by {command}. A new run replaces this file. -->", "", f"# {title}", ""]
    for section in sections:
        lines += section(sheet) + [""]
    return "\n".join(lines)


def write_text(output, text):
    with Outputs() as outputs:
        outputs.write_text(output, text)
    return Path(output)
