# ----------------------------------------------------------------------
# test_header_sheet.py  Header datasheet inputs
# ----------------------------------------------------------------------
import contextlib
import hashlib
import json
import subprocess
from pathlib import Path

import pytest

from vorsa import cells, method
from vorsa.char import run
from vorsa.errors import VorsaError
from vorsa.sheets import common, header
from vorsa.template import ROOT

from conftest import built, one_line

TEMPS = {"tt_27": 27.0, "ss_125": 125.0, "ff_m40": -40.0}
UNITS = common.spec_units(ROOT / "signoff" / "pgdom.toml")
RUN = common.Run("signoff run", "2026-12-20", "SIGNOFF PASS")


def spec(cases, name="values.csv"):
    path = cases / "header_sheet" / name
    return common.Spec(RUN, common.read_values(path, TEMPS, UNITS), str(path), "HVHDR_X8.spice")


def made_spec(values, path="values.csv"):
    """A spec of {(row, corner, temp): value}, in the order given."""
    return common.Spec(RUN, dict(values), path, "HVHDR_X8.spice")


# ----------------------------------------------------------------------
# spec/values.csv
# ----------------------------------------------------------------------
def test_values_by_corner_and_temperature(cases):
    read = spec(cases)
    assert common.figure(read, "hdr_ron", "tt_27", -40) == 124.0
    assert common.figure(read, "hdr_ron", "ss_125", 150) == 240.5
    assert header.leakage(read, "ff_m40", 27) == 62.4
    assert header.leakage(read, "ff_m40", -40) == 17.5


def test_row_without_temperature_takes_its_corner(cases):
    read = spec(cases)
    assert common.figure(read, "hdr_gate_res", "ff_m40", -40) == 4.48
    assert common.figure(read, "hdr_gate_res", "tt_27", 27) == 5.0
    with pytest.raises(VorsaError, match="no hdr_gate_res at ss_125"):
        common.figure(read, "hdr_gate_res", "ss_125", 125)


def test_missing_figure_named(cases):
    with pytest.raises(VorsaError, match="no hdr_ron at ff_m40, 150 C"):
        common.figure(spec(cases), "hdr_ron", "ff_m40", 150)


@pytest.mark.parametrize("name, message", [
    ("garbled_where.csv", "line 3 is not row,corner"),
    ("garbled_value.csv", "line 2 has no number"),
    ("unknown_corner.csv", "line 2 is not row,corner"),
    ("empty.csv", "no figures"),
    ("no_heading.csv", "no row,where,value,unit,netlist heading"),
    ("short_heading.csv", "no row,where,value,unit,netlist heading"),
    ("missing.csv", "not found; run signoff first"),
    ("repeated.csv", "line 4 gives hdr_ron at tt_27, 27 C a second time"),
    ("repeated_corner_temperature.csv", "line 3 gives hdr_gate_res at tt_27, 27 C a second time"),
    ("schematic_netlist.csv", "line 3 was measured on the schematic netlist, not the layout"),
    ("other_unit.csv", "line 3 gives hdr_ron in kohm, not ohm"),
    ("short_line.csv", "line 3 has 4 fields, not 5"),
    ("long_line.csv", "line 2 has 6 fields, not 5"),
    ("unknown_row.csv", "line 3 holds hdr_ron_low, which is no spec row"),
])
def test_garbled_values_refused(cases, name, message):
    with pytest.raises(VorsaError, match=message) as caught:
        spec(cases, name)
    one_line(caught)


def test_row_without_unit(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ncol_peak_ratio,tt_27,0.2,,layout\n")
    assert common.read_values(path, TEMPS, UNITS) == {("col_peak_ratio", "tt_27", 27.0): 0.2}
    path.write_text("row,where,value,unit,netlist\ncol_peak_ratio,tt_27,0.2,ohm,layout\n")
    with pytest.raises(VorsaError, match="line 2 gives col_peak_ratio in ohm, not $"):
        common.read_values(path, TEMPS, UNITS)


# ----------------------------------------------------------------------
# Units of the spec rows
# ----------------------------------------------------------------------
def test_units_of_both_configurations():
    assert UNITS["hdr_ron"] == "ohm" and UNITS["hdr_leak_27"] == "pA" and UNITS["hdr_gate_res"] == "kohm"
    assert UNITS["col_peak_ratio"] == ""
    variant = common.spec_units(ROOT / "signoff" / "hdr_min.toml")
    assert variant == {row: unit for row, unit in UNITS.items() if row.startswith("hdr_")}


@pytest.mark.parametrize("text, message", [
    ("[[spec]]\nfigure = \"header_dc.ron_ohm\"\nunit = \"ohm\"\n", "spec]] 1 has no name"),
    ("[[spec]]\nname = \"hdr_ron\"\nunit = 300\n", "spec]] 1 has no name, or a unit that is no string"),
    ("kind = \"analog\"\n", "no \\[\\[spec\\]\\] rows"),
    ("[[spec]\n", "not valid TOML"),
    ("include = \"nokit.toml\"\n", "nokit.toml not found"),
], ids=["no-name", "unit-number", "no-rows", "garbled", "missing-include"])
def test_garbled_configuration_refused(tmp_path, text, message):
    path = tmp_path / "config.toml"
    path.write_text(text)
    with pytest.raises(VorsaError, match=message) as caught:
        common.spec_units(path)
    one_line(caught)


def test_missing_configuration_refused(tmp_path):
    with pytest.raises(VorsaError, match="none.toml not found"):
        common.spec_units(tmp_path / "none.toml")


def test_leakage_held_by_one_row(cases):
    with pytest.raises(VorsaError, match="2 hdr_leak rows at tt_27, 27 C"):
        header.leakage(spec(cases, "two_leakage_rows.csv"), "tt_27", 27)
    with pytest.raises(VorsaError, match="0 hdr_leak rows at tt_27, 150 C"):
        header.leakage(spec(cases), "tt_27", 150)


# ----------------------------------------------------------------------
# The run that made the figures
# ----------------------------------------------------------------------
# signoff names its netlists relative to the folder it runs in, here tmp_path
NETLIST = "build/signoff/hdr_min/netlists/HVHDR_X8_MIN.spice"


def signoff_folder(tmp_path, cases, layout, recorded, verdict="OPEN", pex=("HVHDR_X8_MIN", NETLIST)):
    folder = tmp_path / "build" / "signoff" / "hdr_min"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text((cases / "header_sheet" / "values.csv").read_text())
    (folder / "netlists").mkdir()
    (folder / "netlists" / "HVHDR_X8_MIN.spice").write_text(".subckt HVHDR_X8_MIN\n.ends\n")
    name, netlist = pex
    checks = {"pex": {"items": [{"name": name, "text": f"10.84 fF and 0 resistors of wiring in {netlist}"}]}}
    report = {"verdict": verdict, "checks": checks, "inputs": {str(layout): recorded}}
    (folder / "report.json").write_text(json.dumps(report))
    return tmp_path / "build"


def test_figures_of_this_layout(tmp_path, cases, monkeypatch):
    monkeypatch.chdir(tmp_path)
    layout = tmp_path / "HVHDR_X8_MIN.gds"
    layout.write_bytes(b"layout")
    build = signoff_folder(tmp_path, cases, layout, hashlib.sha256(b"layout").hexdigest())
    read = common.signoff_figures("HVHDR_X8_MIN", "hdr_min", layout, build, TEMPS)
    assert read.run.command == "signoff run signoff/hdr_min.toml"
    assert read.run.detail == "SIGNOFF OPEN"
    assert read.netlist == NETLIST
    assert common.figure(read, "hdr_ron", "tt_27", 27) == 141.0


@pytest.mark.parametrize("pex, message", [
    (("HVHDR_X8", NETLIST), r"report\.json: no pex netlist of HVHDR_X8_MIN$"),
    (("HVHDR_X8_MIN", "build/signoff/hdr_min/netlists/other.spice"),
     r"^build/signoff/hdr_min/netlists/other\.spice not found; run signoff run signoff/hdr_min\.toml again$"),
], ids=["no-entry", "no-file"])
def test_netlist_of_the_run_refused(tmp_path, cases, monkeypatch, pex, message):
    monkeypatch.chdir(tmp_path)
    layout = tmp_path / "HVHDR_X8_MIN.gds"
    layout.write_bytes(b"layout")
    build = signoff_folder(tmp_path, cases, layout, hashlib.sha256(b"layout").hexdigest(), pex=pex)
    with pytest.raises(VorsaError, match=message) as caught:
        common.signoff_figures("HVHDR_X8_MIN", "hdr_min", layout, build, TEMPS)
    one_line(caught)


def test_figures_of_another_layout_refused(tmp_path, cases):
    layout = tmp_path / "HVHDR_X8_MIN.gds"
    layout.write_bytes(b"layout, moved by a grid step")
    build = signoff_folder(tmp_path, cases, layout, hashlib.sha256(b"layout").hexdigest())
    with pytest.raises(VorsaError, match="read another .*HVHDR_X8_MIN.gds; run signoff run signoff/hdr_min.toml"):
        common.signoff_figures("HVHDR_X8_MIN", "hdr_min", layout, build, TEMPS)


def test_figures_of_an_unread_layout_refused(tmp_path, cases):
    layout = tmp_path / "HVHDR_X8_MIN.gds"
    layout.write_bytes(b"layout")
    build = signoff_folder(tmp_path, cases, tmp_path / "other.gds", hashlib.sha256(b"layout").hexdigest())
    with pytest.raises(VorsaError, match="did not read"):
        common.signoff_figures("HVHDR_X8_MIN", "hdr_min", layout, build, TEMPS)


def test_garbled_report_refused(tmp_path, cases):
    layout = tmp_path / "HVHDR_X8_MIN.gds"
    layout.write_bytes(b"layout")
    build = signoff_folder(tmp_path, cases, layout, "")
    (build / "signoff" / "hdr_min" / "report.json").write_text("{\"verdict\": ")
    with pytest.raises(VorsaError, match="no verdict and inputs"):
        common.signoff_figures("HVHDR_X8_MIN", "hdr_min", layout, build, TEMPS)


def test_missing_report_refused(tmp_path):
    with pytest.raises(VorsaError, match="run signoff run signoff/pgdom.toml first"):
        common.signoff_figures("HVHDR_X8", "pgdom", tmp_path / "HVHDR_X8.gds", tmp_path, TEMPS)


# ----------------------------------------------------------------------
# Wire resistance of the run's netlist
# ----------------------------------------------------------------------
def test_netlist_with_wires(cases):
    assert header.wired(cases / "method" / "pieces.spice", "FINGER", "pgdom") == 8


@pytest.mark.parametrize("name, message", [
    ("series.spice", r"series\.spice: no wire resistance, so the on-resistance leaves out the wiring; "
                     r'signoff/pgdom\.toml must extract FINGER with parasitics = "rc"$'),
    ("garbled.spice", r"line 5: '1\.5\.2f' is not a number"),
    ("absent.spice", "not found"),
], ids=["no-wires", "garbled", "missing"])
def test_netlist_without_wires_refused(cases, name, message):
    with pytest.raises(VorsaError, match=message) as caught:
        header.wired(cases / "method" / name, "FINGER", "pgdom")
    one_line(caught)


def test_sheet_extracts_nothing(monkeypatch):
    # build/extracted holds the capacitance-only netlist that vorsa char
    # simulates, which a second extraction of the header would replace
    extracted = built("extracted", "HVHDR_X8.spice")
    before = extracted.read_bytes()

    def refused(*arguments, **options):
        raise AssertionError(f"the header sheet ran {arguments[:1]}")

    for owner, name in ((subprocess, "run"), (subprocess, "Popen"), (run, "extract")):
        monkeypatch.setattr(owner, name, refused)
    with contextlib.chdir(ROOT):
        sheet = header.gather("HVHDR_X8", Path("build"), "vorsa datasheet HVHDR_X8")
    assert extracted.read_bytes() == before
    assert [each.spec.netlist for each in sheet.sets] == [
        "build/signoff/pgdom/netlists/HVHDR_X8.spice", "build/signoff/hdr_min/netlists/HVHDR_X8_MIN.spice"]
    assert all(header.wired(ROOT / each.spec.netlist, each.cell.name, header.CONFIGS[each.cell.name])
               for each in sheet.sets)
    assert sheet.head_contact_ohm_um == method.head_contacts()


def test_no_header_sheet_for_other_cells():
    with pytest.raises(VorsaError, match="has no header datasheet"):
        header.gather("HVINV_X1", "build", "vorsa datasheet HVINV_X1")
    with pytest.raises(VorsaError, match="has no header datasheet"):
        header.gather("HVHDR_X8_MIN", "build", "vorsa datasheet HVHDR_X8_MIN")


# ----------------------------------------------------------------------
# Layout method table
# ----------------------------------------------------------------------
def measured_set(**changes):
    """HVHDR_X8's circuit table with figures that differ from every set value."""
    from vorsa import cells, method

    layout = method.Layout(drain_net="VDDV", drains=(), sequences=(("VDD", "VDDV", "VDDV", "VDD"),),
                           area_um2=7.25, perimeter_um=30.0, pitch_um=0.355, spread_um=0.006, even=False,
                           interleaved=False, contact_gate_um=0.185, gate_edge_um=32.0)
    netlist = method.Netlist(drain_net="VDDV", junction_area_um2=7.25, junction_perimeter_um=30.0,
                             gate_edge_um=32.0, junction_fF=9.0, wiring_fF=4.0, gate_res_kohm=4.321)
    fields = dict(cell=cells.get("HVHDR_X8"), gds="a.gds", lef="a.lef", lef_writer="", width=16.8, height=6.72,
                  layout=layout, netlist=netlist, spec=None)
    fields.update(changes)
    return header.Set(**fields)


def test_method_table_shows_what_was_measured():
    rows = header.method_rows(measured_set())
    assert rows["drain_area_um2"] == ("9.6 (least)", "7.25")
    assert rows["contact_pitch_um"] == ("0.34", "0.355, spread 0.006, uneven")
    assert rows["interleave"] == ("yes", "4 diffusions do not alternate")
    assert rows["drain_contact_gate_um"] == ("0.22", "0.185")
    assert rows["gate_res_kohm"] == ("5", "4.321")


# ----------------------------------------------------------------------
# Worst, least and greatest figures of the sections
# ----------------------------------------------------------------------
# hdr_ron at (corner, temp) in two orders of the same figures
RON = [(("hdr_ron", "ss_125", 150.0), 240.5), (("hdr_ron", "tt_27", 27.0), 141.0),
       (("hdr_ron", "ff_m40", -40.0), 92.2)]


def sheet_of(*specs, capacitance=None):
    sets = [measured_set(spec=each, cell=cells.get(name))
            for each, name in zip(specs, ["HVHDR_X8", "HVHDR_X8_MIN"])]
    measured = common.Run("vorsa datasheet HVHDR_X8", "2026-12-20", "GDS and extracted netlist")
    return header.Sheet(sets, measured, measured, capacitance or {}, TEMPS, 4.5)


def table_rows(lines):
    """{first column: [other columns]} of the Markdown table in a section, its heading included."""
    rows = [line.strip("|").split("|") for entry in lines for line in entry.splitlines() if line.startswith("| ")]
    return {row[0].strip(): [entry.strip() for entry in row[1:]] for row in rows}


@pytest.mark.parametrize("order", [RON, RON[::-1]], ids=["greatest-first", "greatest-last"])
def test_greatest_on_resistance(order):
    assert header.greatest(made_spec(order), "hdr_ron") == 240.5


def test_greatest_of_no_figures_refused():
    with pytest.raises(VorsaError, match="values.csv: no hdr_ron figures"):
        header.greatest(made_spec([(("hdr_gate_res", "tt_27", 27.0), 5.0)]), "hdr_ron")


@pytest.mark.parametrize("first, second", [(240.5, 92.2), (92.2, 240.5)])
def test_each_set_its_own_greatest(first, second):
    def spec_with(worst):
        return made_spec([(("hdr_ron", "tt_27", 27.0), 90.0), (("hdr_ron", "ss_125", 150.0), worst),
                          (("hdr_ron", "ff_m40", -40.0), 80.0)])

    rows = table_rows(header.compare_section(sheet_of(spec_with(first), spec_with(second))))
    assert rows["HVHDR_X8"][1:3] == ["90.0", f"{first:.1f}"]
    assert rows["HVHDR_X8_MIN"][1:3] == ["90.0", f"{second:.1f}"]


@pytest.mark.parametrize("reverse", [False, True], ids=["in-order", "reversed"])
def test_corner_table_places_each_figure(reverse):
    values = [((row, corner, temp), value)
              for row, scale in (("hdr_ron", 1.0), ("hdr_leak_27", 1000.0))
              for at, corner in enumerate(TEMPS)
              for step, temp in enumerate((-40.0, 27.0))
              for value in [scale * (100 + 10 * at + step)]]
    values = [item for item in values if item[0][0] == "hdr_ron" or item[0][2] == 27.0]
    values += [(("hdr_leak_m40", corner, -40.0), 5.0 + at) for at, corner in enumerate(TEMPS)]
    sheet = sheet_of(made_spec(values[::-1] if reverse else values))

    ron = table_rows(header.resistance_section(sheet))
    assert ron == {"Corner": ["-40 C", "27 C"], "tt_27": ["100.0", "101.0"], "ss_125": ["110.0", "111.0"],
                   "ff_m40": ["120.0", "121.0"]}
    leak = table_rows(header.leakage_section(sheet))
    assert leak == {"Corner": ["-40 C", "27 C"], "tt_27": ["5.00", "101000"], "ss_125": ["6.00", "111000"],
                    "ff_m40": ["7.00", "121000"]}


def test_corner_table_without_on_resistance_refused():
    with pytest.raises(VorsaError, match="no hdr_ron figures"):
        header.resistance_section(sheet_of(made_spec([(("hdr_gate_res", "tt_27", 27.0), 5.0)])))


@pytest.mark.parametrize("reverse", [False, True], ids=["in-order", "reversed"])
def test_gate_section_by_corner(reverse):
    values = [(("hdr_gate_res", corner, temp), 4.0 + at / 2) for at, (corner, temp) in enumerate(TEMPS.items())]
    capacitance = {"tt_27": 0.03684, "ss_125": 0.0401}
    sheet = sheet_of(made_spec(values[::-1] if reverse else values),
                     capacitance=dict(reversed(capacitance.items())) if reverse else capacitance)
    rows = table_rows(header.gate_section(sheet))
    assert rows == {"Corner": ["Gate resistance", "G capacitance"], "tt_27": ["4.000", "36.84"],
                    "ss_125": ["4.500", "40.10"], "ff_m40": ["5.000", "not characterised"]}
