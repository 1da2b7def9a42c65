# ----------------------------------------------------------------------
# test_header_views.py  Switch-cell form of the header's views
# ----------------------------------------------------------------------
import re

from liberty.parser import parse_liberty

from vorsa import corners, tech, template
from vorsa.cells import Cell, Pin, Supply, hvhdr_x8
from vorsa.views import cdl, lef, liberty, verilog

from conftest import write_gds

CELL = hvhdr_x8.CELL


def stub(cells):
    corner = corners.get("tt_27")
    return parse_liberty(liberty.stub([(cell, 100.0) for cell in cells], corner))


# ----------------------------------------------------------------------
# CDL and Verilog
# ----------------------------------------------------------------------
def test_cdl_devices():
    lines = cdl.write(CELL).splitlines()
    assert ".SUBCKT HVHDR_X8 G GI VDD VDDV VSS" in lines
    assert "MP1 VDDV GI VDD VDD sg13_hv_pmos W=32u L=0.4u ng=16 m=1" in lines
    assert "XR1 G GI VSS rppd w=0.5u l=9.57u m=1" in lines


def test_verilog_follows_g():
    text = verilog.write(CELL)
    assert "module HVHDR_X8 (G, GI);" in text
    assert "assign GI = G;" in text


# ----------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------
def test_switch_form():
    library = stub([CELL])
    cell = library.get_group("cell", "HVHDR_X8")
    assert str(cell["switch_cell_type"]) == "coarse_grain"
    vddv = cell.get_group("pg_pin", "VDDV")
    assert str(vddv["pg_type"]) == "internal_power"
    assert str(vddv["direction"]) == "output"
    assert vddv["switch_function"].value == "G"
    assert vddv["pg_function"].value == "VDD"
    assert str(cell.get_group("pin", "G")["switch_pin"]) == "true"
    assert cell.get_group("pin", "GI")["switch_pin"] is None
    assert cell.get_group("pin", "GI")["function"].value == "G"


def test_switched_supply_on_voltage_map():
    text = liberty.stub([(CELL, 100.0)], corners.get("ss_125"))
    maps = re.findall(r"voltage_map \((\w+), ([\d.]+)\);", text)
    assert maps == [("VDD", "3"), ("VSS", "0"), ("VDDV", "3")]


def test_plain_cell_has_no_switch_form():
    plain = Cell("PLAIN", "inverter", [Pin("A", "input"), Pin("Y", "output", "!A")],
                 [Supply("VDD", "primary_power"), Supply("VSS", "primary_ground")])
    library = stub([plain])
    cell = library.get_group("cell", "PLAIN")
    assert cell["switch_cell_type"] is None
    assert [group.args[0] for group in cell.get_groups("pg_pin")] == ["VDD", "VSS"]
    assert "VDDV" not in liberty.stub([(plain, 1.0)], corners.get("tt_27"))


# ----------------------------------------------------------------------
# LEF
# ----------------------------------------------------------------------
def test_switched_supply_pin(tmp_path):
    layers = tech.layers()
    drawn = [("Metal1", "VSS", (0.0, -0.22, 0.96, 0.22)), ("Metal1", "VDD", (0.0, 6.50, 0.96, 6.94)),
             ("Metal2", "VDDV", (0.20, 3.00, 0.76, 3.42))]
    gds = write_gds(tmp_path / "probe.gds", layers, [(metal, *corners) for metal, _, corners in drawn],
                    [(f"{metal}.text", net, (x1 + x2) / 2, (y1 + y2) / 2) for metal, net, (x1, y1, x2, y2) in drawn],
                    cell="PROBE")
    probe = Cell("PROBE", "switch probe", [], [Supply("VDD", "primary_power"), Supply("VDDV", "internal_power"),
                                                Supply("VSS", "primary_ground")])
    text = lef.macro(probe, gds, layers, template.load(), 0.96)
    pins = dict(re.findall(r"^  PIN (\w+)\n(.*?)^  END \1", text, re.M | re.S))
    assert "USE POWER ;" in pins["VDDV"] and "SHAPE ABUTMENT" not in pins["VDDV"]
    assert "LAYER Metal2 ;" in pins["VDDV"]
    assert "SHAPE ABUTMENT ;" in pins["VDD"] and "SHAPE ABUTMENT ;" in pins["VSS"]
