# ----------------------------------------------------------------------
# test_header_sheet.py  Header datasheet inputs
# ----------------------------------------------------------------------
import hashlib
import json

import pytest

from vorsa import header_sheet
from vorsa.errors import VorsaError

from conftest import one_line

TEMPS = {"tt_27": 27.0, "ss_125": 125.0, "ff_m40": -40.0}


def spec(cases, name="values.csv"):
    path = cases / "header_sheet" / name
    return header_sheet.Spec(header_sheet.Run("signoff run", "2026-12-20", "SIGNOFF PASS"),
                             header_sheet.read_values(path, TEMPS), str(path), "HVHDR_X8.spice")


# ----------------------------------------------------------------------
# spec/values.csv
# ----------------------------------------------------------------------
def test_values_by_corner_and_temperature(cases):
    read = spec(cases)
    assert header_sheet.figure(read, "hdr_ron", "tt_27", -40) == 124.0
    assert header_sheet.figure(read, "hdr_ron", "ss_125", 150) == 240.5
    assert header_sheet.leakage(read, "ff_m40", 27) == 62.4
    assert header_sheet.leakage(read, "ff_m40", -40) == 17.5


def test_row_without_temperature_takes_its_corner(cases):
    read = spec(cases)
    assert header_sheet.figure(read, "hdr_gate_res", "ff_m40", -40) == 4.48
    assert header_sheet.figure(read, "hdr_gate_res", "tt_27", 27) == 5.0
    with pytest.raises(VorsaError, match="no hdr_gate_res at ss_125"):
        header_sheet.figure(read, "hdr_gate_res", "ss_125", 125)


def test_missing_figure_named(cases):
    with pytest.raises(VorsaError, match="no hdr_ron at ff_m40, 150 C"):
        header_sheet.figure(spec(cases), "hdr_ron", "ff_m40", 150)


@pytest.mark.parametrize("name, message", [
    ("garbled_where.csv", "line 3 is not row,corner"),
    ("garbled_value.csv", "line 2 has no number"),
    ("unknown_corner.csv", "line 2 is not row,corner"),
    ("empty.csv", "no figures"),
    ("no_heading.csv", "no row,where,value heading"),
    ("missing.csv", "not found; run signoff first"),
])
def test_garbled_values_refused(cases, name, message):
    with pytest.raises(VorsaError, match=message):
        spec(cases, name)


def test_leakage_held_by_one_row(cases):
    with pytest.raises(VorsaError, match="2 hdr_leak rows at tt_27, 27 C"):
        header_sheet.leakage(spec(cases, "two_leakage_rows.csv"), "tt_27", 27)
    with pytest.raises(VorsaError, match="0 hdr_leak rows at tt_27, 150 C"):
        header_sheet.leakage(spec(cases), "tt_27", 150)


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
    read = header_sheet.signoff_figures("HVHDR_X8_MIN", layout, build, TEMPS)
    assert read.run.command == "signoff run signoff/hdr_min.toml"
    assert read.run.detail == "SIGNOFF OPEN"
    assert read.netlist == NETLIST
    assert header_sheet.figure(read, "hdr_ron", "tt_27", 27) == 141.0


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
        header_sheet.signoff_figures("HVHDR_X8_MIN", layout, build, TEMPS)
    one_line(caught)


def test_figures_of_another_layout_refused(tmp_path, cases):
    layout = tmp_path / "HVHDR_X8_MIN.gds"
    layout.write_bytes(b"layout, moved by a grid step")
    build = signoff_folder(tmp_path, cases, layout, hashlib.sha256(b"layout").hexdigest())
    with pytest.raises(VorsaError, match="read another .*HVHDR_X8_MIN.gds; run signoff run signoff/hdr_min.toml"):
        header_sheet.signoff_figures("HVHDR_X8_MIN", layout, build, TEMPS)


def test_figures_of_an_unread_layout_refused(tmp_path, cases):
    layout = tmp_path / "HVHDR_X8_MIN.gds"
    layout.write_bytes(b"layout")
    build = signoff_folder(tmp_path, cases, tmp_path / "other.gds", hashlib.sha256(b"layout").hexdigest())
    with pytest.raises(VorsaError, match="did not read"):
        header_sheet.signoff_figures("HVHDR_X8_MIN", layout, build, TEMPS)


def test_garbled_report_refused(tmp_path, cases):
    layout = tmp_path / "HVHDR_X8_MIN.gds"
    layout.write_bytes(b"layout")
    build = signoff_folder(tmp_path, cases, layout, "")
    (build / "signoff" / "hdr_min" / "report.json").write_text("{\"verdict\": ")
    with pytest.raises(VorsaError, match="no verdict and inputs"):
        header_sheet.signoff_figures("HVHDR_X8_MIN", layout, build, TEMPS)


def test_missing_report_refused(tmp_path):
    with pytest.raises(VorsaError, match="run signoff run signoff/pgdom.toml first"):
        header_sheet.signoff_figures("HVHDR_X8", tmp_path / "HVHDR_X8.gds", tmp_path, TEMPS)


def test_no_header_sheet_for_other_cells():
    with pytest.raises(VorsaError, match="has no header datasheet"):
        header_sheet.gather("HVINV_X1", "build", "vorsa datasheet HVINV_X1")
    with pytest.raises(VorsaError, match="has no header datasheet"):
        header_sheet.gather("HVHDR_X8_MIN", "build", "vorsa datasheet HVHDR_X8_MIN")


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
    return header_sheet.Set(**fields)


def test_method_table_shows_what_was_measured():
    rows = header_sheet.method_rows(measured_set())
    assert rows["drain_area_um2"] == ("9.6 (least)", "7.25")
    assert rows["contact_pitch_um"] == ("0.34", "0.355, spread 0.006, uneven")
    assert rows["interleave"] == ("yes", "4 diffusions do not alternate")
    assert rows["drain_contact_gate_um"] == ("0.22", "0.185")
    assert rows["gate_res_kohm"] == ("5", "4.321")
