# ----------------------------------------------------------------------
# test_retention_views.py  Liberty stub and Verilog of HVRETDFF_X1
# ----------------------------------------------------------------------
import json
import shutil
import subprocess
from dataclasses import replace

import pytest
from liberty.parser import parse_liberty

from vorsa import cells, corners
from vorsa.cells import Pin, Retention, Supply
from vorsa.char import flow, run
from vorsa.errors import VorsaError
from vorsa.views import liberty, verilog

from conftest import one_line

CELL = cells.get("HVRETDFF_X1")
AREA = 300.0


def stub_cell(corner="tt_27"):
    return parse_liberty(liberty.stub([(CELL, AREA)], corners.get(corner))).get_group("cell", CELL.name)


def values(group, name):
    return [str(value) for value in group[name]]


# ----------------------------------------------------------------------
# Liberty stub
# ----------------------------------------------------------------------
@pytest.mark.parametrize("corner", ["tt_27", "ss_125"])
def test_backup_supply(corner):
    library = parse_liberty(liberty.stub([(CELL, AREA)], corners.get(corner)))
    maps = {str(name): float(volts) for name, volts in library.get_attributes("voltage_map")}
    assert maps == {"VDD": corners.get(corner).vdd, "VSS": 0.0, "VDDR": corners.get(corner).vdd}
    cell = library.get_group("cell", CELL.name)
    kinds = {group.args[0]: str(group["pg_type"]) for group in cell.get_groups("pg_pin")}
    assert kinds == {"VDD": "primary_power", "VDDR": "backup_power", "VSS": "primary_ground"}
    assert str(cell.get_group("pg_pin", "VDDR")["voltage_name"]) == "VDDR"


def test_retention_attributes():
    cell = stub_cell()
    assert cell["retention_cell"].value == liberty.RETENTION_STYLE
    assert float(cell["area"]) == AREA
    for name, kind in (("SAVE", "save"), ("RESTORE", "restore")):
        pin = cell.get_group("pin", name)
        assert values(pin, "retention_pin") == [kind, "0"]
        assert str(pin["related_power_pin"]) == "VDDR"
    for name in ("D", "CK"):
        pin = cell.get_group("pin", name)
        assert pin["retention_pin"] is None
        assert str(pin["related_power_pin"]) == "VDD"
    assert str(cell.get_group("pin", "CK")["clock"]) == "true"
    output = cell.get_group("pin", "Q")
    assert output["power_down_function"].value == "!VDD + VSS"
    assert output["function"].value == "IQ"
    assert str(output["related_power_pin"]) == "VDD"


def test_flip_flop_and_balloon_latch():
    cell = stub_cell()
    ff, = cell.get_groups("ff")
    assert ff.args == ["IQ", "IQN"]
    assert {name: ff[name].value for name in ("clocked_on", "next_state", "clear", "preset")} == {
        "clocked_on": "CK", "next_state": "D", "clear": "RESTORE & !BALLOON", "preset": "RESTORE & BALLOON"}
    latch, = cell.get_groups("latch")
    assert latch.args == ["BQ", "BQN"]
    assert latch["enable"].value == "SAVE" and latch["data_in"].value == "IQ"
    internal = cell.get_group("pin", "BALLOON")
    assert str(internal["direction"]) == "internal" and internal["function"].value == "BQ"
    assert not [group for pin in cell.get_groups("pin") for group in pin.get_groups("timing")]


def test_other_cells_carry_no_retention():
    text = liberty.stub([(cells.get("HVINV_X1"), 9.6768)], corners.get("tt_27"))
    for word in ("retention", "backup_power", "power_down_function", "ff (", "latch ("):
        assert word not in text


# ----------------------------------------------------------------------
# Verilog model
# ----------------------------------------------------------------------
# {label: Q} after each step of the bench for stored level X: the other
# level loaded, held with RESTORE low, restored with CK low, loaded again
# by a clock edge, and restored after SAVE was held through a rising edge
EXPECTED = {f"{step}_{level}": value
            for level in (0, 1)
            for step, value in (("loaded", 1 - level), ("unrestored", 1 - level), ("restored", level),
                                ("reloaded", 1 - level), ("followed", level))}


def simulate(model, folder, cases):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog is needed to check the Verilog"
    (folder / "model.v").write_text(model)
    compiled = subprocess.run(["iverilog", "-o", "bench.vvp", "model.v", str(cases / "retention_views" / "bench.v")],
                              cwd=folder, capture_output=True, text=True, timeout=60)
    assert compiled.returncode == 0, compiled.stderr
    done = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    found = {}
    for line in done.stdout.splitlines():
        label, level = line.split()
        assert label not in found, f"{label} printed twice"
        found[label] = level
    return found


def test_verilog_follows_control_table(tmp_path, cases):
    found = simulate(verilog.write(CELL), tmp_path, cases)
    assert found == {label: str(value) for label, value in EXPECTED.items()}


BROKEN = {
    "no-restore":       ("      flop <= balloon;", "      flop <= flop;", "restored"),
    "restore-ignored":  ("    if (RESTORE && !CK)", "    if (!CK)", "unrestored"),
    "save-only-ck-low": ("    if (SAVE)", "    if (SAVE && !CK)", "followed"),
}


@pytest.mark.parametrize("line, replacement, step", BROKEN.values(), ids=BROKEN.keys())
def test_bench_fails_a_broken_model(tmp_path, cases, line, replacement, step):
    text = verilog.write(CELL)
    assert text.count(line + "\n") == 1
    found = simulate(text.replace(line + "\n", replacement + "\n"), tmp_path, cases)
    assert any(found[f"{step}_{level}"] != str(EXPECTED[f"{step}_{level}"]) for level in (0, 1))


def test_verilog_inverted_outputs(tmp_path, cases):
    inverted = replace(CELL, pins=[*CELL.pins[:-1], Pin("Q", "output", "!IQN")])
    assert "  assign Q = ~(~flop);" in verilog.write(inverted).splitlines()
    found = simulate(verilog.write(inverted), tmp_path, cases)
    assert found == {label: str(value) for label, value in EXPECTED.items()}


def test_verilog_has_no_delays_yet():
    text = verilog.write(CELL, {}, flow.SPECIFY_CORNER)
    assert text.splitlines()[0] == "// HVRETDFF_X1.v  written by vorsa char, no delays in the tt_27 Liberty"
    assert "specify" not in text


# ----------------------------------------------------------------------
# Faulty circuit tables
# ----------------------------------------------------------------------
def with_pins(*pins):
    return replace(CELL, pins=[*CELL.pins[:-1], *pins])


FAULTY = {
    "save-missing":     replace(CELL, retention=replace(CELL.retention, save="SAVEX")),
    "restore-output":   replace(CELL, retention=replace(CELL.retention, restore="Q")),
    "save-is-restore":  replace(CELL, retention=replace(CELL.retention, restore="SAVE")),
    "clock-inverted":   replace(CELL, clocked_on="!CK"),
    "supply-missing":   replace(CELL, retention=replace(CELL.retention, supply="VDDX")),
    "supply-primary":   replace(CELL, retention=Retention("SAVE", "RESTORE", "VDD")),
    "two-powers":       replace(CELL, supplies=[*CELL.supplies, Supply("VDD2", "primary_power")]),
    "function-garbled": with_pins(Pin("Q", "output", "IQ &")),
    "function-empty":   with_pins(Pin("Q", "output", "")),
    "function-constant": with_pins(Pin("Q", "output", "1")),
    "function-input":   with_pins(Pin("Q", "output", "IQ & D")),
    "internal-clash":   with_pins(Pin("Q", "output", "IQ"), Pin("BALLOON", "output", "IQ")),
}


@pytest.mark.parametrize("cell", FAULTY.values(), ids=FAULTY.keys())
def test_faulty_table_refused_by_liberty(cell):
    with pytest.raises(VorsaError) as caught:
        liberty.stub([(cell, AREA)], corners.get("tt_27"))
    assert one_line(caught).startswith("HVRETDFF_X1: ")


@pytest.mark.parametrize("cell", FAULTY.values(), ids=FAULTY.keys())
def test_faulty_table_refused_by_verilog(cell):
    with pytest.raises(VorsaError) as caught:
        verilog.write(cell)
    assert one_line(caught).startswith("HVRETDFF_X1: ")


# ----------------------------------------------------------------------
# vorsa char
# ----------------------------------------------------------------------
@pytest.fixture
def char_build(tmp_path, monkeypatch, cases, root):
    """A build folder of HVTAP and HVRETDFF_X1 alone, with extraction and simulation recorded, not run."""
    build = tmp_path / "build"
    (build / "lef").mkdir(parents=True)
    shutil.copy(cases / "retention_views" / "HVRETDFF_X1.lef", build / "lef")
    shutil.copy(root / "lef" / "HVTAP.lef", build / "lef")
    calls = {"extracted": [], "characterised": [], "wells": []}

    def extract(config, names, to, *rest):
        calls["extracted"].extend(names)
        return {name: to / f"{name}.spice" for name in names}

    def characterise(targets, chosen, *rest, **options):
        calls["characterised"].extend(target.name for target in targets)
        return {corner.name: [] for corner in chosen}, 0
    def check(name, gds, netlist, layers):
        calls["wells"].append(name)
    monkeypatch.setattr(flow.wells, "check", check)
    monkeypatch.setattr(cells, "built", lambda: [cells.get("HVTAP"), CELL])
    monkeypatch.setattr(run, "extract", extract)
    monkeypatch.setattr(run, "characterise", characterise)
    return build, calls


def test_char_writes_a_stub(char_build):
    build, calls = char_build
    libraries, verilogs, _ = flow.library(["tt_27"], build, "vorsa char --corner tt_27")
    assert calls == {"extracted": ["HVRETDFF_X1"], "characterised": [], "wells": ["HVRETDFF_X1"]}
    written = parse_liberty(libraries[0].read_text()).get_group("cell", CELL.name)
    assert float(written["area"]) == pytest.approx(12.0 * 6.72)
    assert written["retention_cell"].value == liberty.RETENTION_STYLE
    assert written.get_groups("ff") and written.get_groups("latch")
    assert not [group for pin in written.get_groups("pin") for group in pin.get_groups("timing")]
    assert verilogs == [build / "verilog" / "HVRETDFF_X1.v"]
    lines = verilogs[0].read_text().splitlines()
    assert lines[0] == "// HVRETDFF_X1.v  written by vorsa char, no delays in the tt_27 Liberty"
    assert lines[1:] == verilog.write(CELL).splitlines()[1:]
    assert json.loads((build / "char" / "run.json").read_text())["cells"] == []


def test_char_needs_the_retention_outline(char_build):
    build, calls = char_build
    (build / "lef" / "HVRETDFF_X1.lef").unlink()
    with pytest.raises(VorsaError, match="HVRETDFF_X1.lef not found; run vorsa cell HVRETDFF_X1 first"):
        flow.library(["tt_27"], build, "vorsa char --corner tt_27")
    assert calls == {"extracted": [], "characterised": [], "wells": []}


def test_char_stops_on_a_well_gap(char_build, monkeypatch):
    build, calls = char_build

    def check(name, gds, netlist, layers):
        raise VorsaError(f"{gds}: NWells of VDD and VDDR lie 1.795 um apart")
    monkeypatch.setattr(flow.wells, "check", check)
    with pytest.raises(VorsaError, match="NWells of VDD and VDDR lie 1.795 um apart"):
        flow.library(["tt_27"], build, "vorsa char --corner tt_27")
    assert calls["characterised"] == [] and not (build / "lib").exists()
