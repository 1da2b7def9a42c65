# ----------------------------------------------------------------------
# test_block.py         Block flow: LEF, netlist, script and streaming
# ----------------------------------------------------------------------
import json
import os
import re
import shutil

import klayout.db as db
import pytest

from collections import Counter

from vorsa import cells, tech
from vorsa import template as template_module
from vorsa.errors import VorsaError
from vorsa.macro import flow, lef, netlist, openroad, stream

from conftest import CASES, ROOT, one_line

FAKE = CASES / "block"
SITE_WIDTH = 0.48
ROW_HEIGHT = 6.72


def committed_lef(name):
    return (ROOT / "lef" / f"{name}.lef").read_text()


def write_lef(folder, name, text):
    path = folder / f"{name}.lef"
    path.write_text(text)
    return path


def macro(name, width, pins, kind="CORE"):
    """A Macro as lef.read returns it; pins maps name to direction."""
    entries = {pin: (direction, "SIGNAL") for pin, direction in pins.items()}
    entries.update({"VDD": ("inout", "POWER"), "VSS": ("inout", "GROUND")})
    return lef.Macro(name, f"{name}.lef", kind, width, ROW_HEIGHT, "vorsa_hv", entries)


INV = macro("HVINV_X1", 1.44, {"A": "input", "Y": "output"})
TAP = macro("HVTAP", 0.48, {}, "CORE WELLTAP")
SWDRV = macro("HVSWDRV", 2.88, {"EN": "input", "FB": "input", "G": "output", "ACK": "output"})
SPLIT = macro("HVSPLIT", 1.92, {"A": "input", "Y": "output", "YB": "output"})
NAND = macro("HVNAND2", 1.92, {"A": "input", "B": "input", "Y": "output"})
SINK = macro("HVSINK", 0.96, {"A": "input"})
TIE = macro("HVTIEHI", 0.96, {"Y": "output"})


# ----------------------------------------------------------------------
# Cell LEF
# ----------------------------------------------------------------------
def test_lef_committed_cells():
    inverter = lef.read(ROOT / "lef" / "HVINV_X1.lef", "HVINV_X1")
    assert (inverter.width_um, inverter.height_um, inverter.site) == (1.44, 6.72, "vorsa_hv")
    assert inverter.signals == {"A": "input", "Y": "output"}
    assert inverter.sites(SITE_WIDTH) == 3
    tap = lef.read(ROOT / "lef" / "HVTAP.lef", "HVTAP")
    assert tap.kind == "CORE WELLTAP" and tap.signals == {}


def test_lef_missing(tmp_path):
    with pytest.raises(VorsaError, match=r"HVINV_X1.lef not found \(vorsa cell HVINV_X1 builds it\)"):
        lef.read(tmp_path / "HVINV_X1.lef", "HVINV_X1")


GARBLED = [
    (r"^MACRO HVINV_X1$", "MACRO HVINV_X2", "MACRO HVINV_X2, expected HVINV_X1"),
    (r"^  SIZE 1.44 BY 6.72 ;$", "", "no SIZE"),
    (r"^  SIZE 1.44 BY 6.72 ;$", "  SIZE 1.44 6.72 ;", "no SIZE"),
    (r"^  SITE vorsa_hv ;$", "", "has no SITE"),
    (r"^  CLASS CORE ;$", "  CLASS BLOCK ;", "not a CORE row cell"),
    (r"^    DIRECTION INPUT ;$", "", "pin A has no DIRECTION"),
    (r"^    DIRECTION INPUT ;$", "    DIRECTION SIDEWAYS ;", "unreadable DIRECTION of pin A"),
    (r"^END HVINV_X1$", "", "is not closed"),
    (r"^  END Y$", "", "is not closed"),
    (r"^MACRO HVINV_X1$", "", "no MACRO HVINV_X1"),
]


@pytest.mark.parametrize("pattern, replacement, message", GARBLED)
def test_lef_garbled(tmp_path, pattern, replacement, message):
    text, count = re.subn(pattern, replacement, committed_lef("HVINV_X1"), flags=re.M)
    assert count == 1
    path = write_lef(tmp_path, "HVINV_X1", text)
    with pytest.raises(VorsaError, match=re.escape(message)):
        lef.read(path, "HVINV_X1")


def test_lef_empty(tmp_path):
    with pytest.raises(VorsaError, match="no MACRO"):
        lef.read(write_lef(tmp_path, "HVINV_X1", ""), "HVINV_X1")


@pytest.mark.parametrize("width, sites", [(1.44, 3), (0.48, 1)])
def test_lef_whole_sites(width, sites):
    assert macro("X", width, {}).sites(SITE_WIDTH) == sites


@pytest.mark.parametrize("width", [1.43, 1.45, 0.24, 0.0])
def test_lef_part_sites(width):
    with pytest.raises(VorsaError, match="not whole sites"):
        macro("X", width, {}).sites(SITE_WIDTH)


# The tolerance is 1e-6 of a site, which is 0.48e-6 um here
@pytest.mark.parametrize("offset", [0.4e-6, -0.4e-6])
def test_lef_sites_within_tolerance(offset):
    assert macro("X", 1.44 + offset, {}).sites(SITE_WIDTH) == 3


@pytest.mark.parametrize("offset", [0.6e-6, -0.6e-6, 2e-6, -2e-6])
def test_lef_sites_past_tolerance(offset):
    with pytest.raises(VorsaError) as caught:
        macro("X", 1.44 + offset, {}).sites(SITE_WIDTH)
    assert "is not whole sites of 0.48 um" in one_line(caught)


# ----------------------------------------------------------------------
# Netlist and floorplan
# ----------------------------------------------------------------------
def test_plan_chain():
    plan = netlist.plan([INV, TAP], 10, SITE_WIDTH, ROW_HEIGHT)
    assert plan.chain == ["HVINV_X1"] * 10 and plan.tap == "HVTAP"
    used = 10 * 3
    assert plan.rows >= 2
    assert (plan.sites - 2) * plan.rows >= used / netlist.UTILISATION


def test_plan_uses_every_logic_cell():
    buffer = macro("HVBUF_X2", 1.92, {"A": "input", "X": "output"})
    plan = netlist.plan([INV, buffer, TAP], 2, SITE_WIDTH, ROW_HEIGHT)
    assert sorted(plan.chain) == ["HVBUF_X2", "HVINV_X1"]


def test_plan_too_few_stages():
    buffer = macro("HVBUF_X2", 1.92, {"A": "input", "X": "output"})
    with pytest.raises(VorsaError, match="1 stages cannot hold the 2 logic cells"):
        netlist.plan([INV, buffer, TAP], 1, SITE_WIDTH, ROW_HEIGHT)


@pytest.mark.parametrize("first", [True, False])
def test_plan_widest_cell_fits(first):
    wide = macro("HVWIDE", 48 * SITE_WIDTH, {"A": "input", "Y": "output"})
    library = [wide, INV, TAP] if first else [INV, wide, TAP]
    plan = netlist.plan(library, 2, SITE_WIDTH, ROW_HEIGHT)
    assert plan.sites >= 48 + 2


@pytest.mark.parametrize("library, message", [
    ([INV], "exactly one CORE WELLTAP cell"),
    ([INV, TAP, macro("HVTAP2", 0.48, {}, "CORE WELLTAP")], "exactly one CORE WELLTAP cell for taps and end caps, found 2"),
    ([TAP], "no logic cell"),
    ([INV, macro("HVFILL", 0.48, {}, "CORE")], "not CORE WELLTAP"),
    ([INV, TAP, macro("HVBUS", 0.96, {"D[0]": "input", "Y": "output"})],
     "the block cannot place HVBUS, whose pin D[0] is no plain Verilog name"),
])
def test_plan_library_refused(library, message):
    with pytest.raises(VorsaError, match=re.escape(message)):
        netlist.plan(library, 4, SITE_WIDTH, ROW_HEIGHT)


@pytest.mark.parametrize("library", [[TIE, SINK, TAP], [SINK, TIE, TAP], [TIE, TAP], [SINK, TAP]])
def test_plan_nothing_carries(library):
    with pytest.raises(VorsaError) as caught:
        netlist.plan(library, 4, SITE_WIDTH, ROW_HEIGHT)
    assert "no logic cell of an input and an output to carry the chain from A to Y" in one_line(caught)


@pytest.mark.parametrize("pins", [
    {"A": "input", "Y": "output", "PAD": "inout"},
    {"PAD": "inout", "A": "input", "Y": "output"},
    {"PAD": "inout"},
])
def test_plan_inout_refused(pins):
    bidirectional = macro("HVBIDI", 0.96, pins)
    with pytest.raises(VorsaError) as caught:
        netlist.plan([INV, bidirectional, TAP], 4, SITE_WIDTH, ROW_HEIGHT)
    assert one_line(caught) == "HVBIDI.lef: the block cannot place HVBIDI, whose pin PAD is inout"


def test_plan_inout_refused_from_lef(tmp_path):
    text = committed_lef("HVINV_X1").replace("    DIRECTION OUTPUT ;", "    DIRECTION INOUT ;")
    inverter = lef.read(write_lef(tmp_path, "HVINV_X1", text), "HVINV_X1")
    with pytest.raises(VorsaError) as caught:
        netlist.plan([inverter, TAP], 4, SITE_WIDTH, ROW_HEIGHT)
    assert one_line(caught).endswith("HVINV_X1.lef: the block cannot place HVINV_X1, whose pin Y is inout")


def test_verilog_chain():
    plan = netlist.plan([INV, TAP], 3, SITE_WIDTH, ROW_HEIGHT)
    text = netlist.verilog(plan)
    assert text.startswith("// ")
    assert "module BLOCK (A, Y);" in text
    instances = re.findall(r"^  (\w+) (u\d+) \(\.A\((\w+)\), \.Y\((\w+)\)\);$", text, re.M)
    assert instances == [("HVINV_X1", "u0", "A", "n1"), ("HVINV_X1", "u1", "n1", "n2"),
                         ("HVINV_X1", "u2", "n2", "Y")]
    assert "HVTAP" not in text


def test_verilog_one_stage():
    plan = netlist.plan([INV, TAP], 1, SITE_WIDTH, ROW_HEIGHT)
    text = netlist.verilog(plan)
    assert "wire" not in text
    assert "HVINV_X1 u0 (.A(A), .Y(Y));" in text


def read_verilog(text):
    """(ports, kind of each declared net, instances) of a structural module."""
    body = re.sub(r"//[^\n]*", "", text)
    module = re.fullmatch(r"\s*module \w+ \(([\w, ]*)\);(.*)endmodule\s*", body, re.S)
    assert module, text
    ports = [port.strip() for port in module.group(1).split(",")]
    declared = {}
    instances = []
    for statement in module.group(2).split(";"):
        words = statement.split(None, 1)
        if not words:
            continue
        if words[0] in ("input", "output", "wire"):
            for net in words[1].split(","):
                assert re.fullmatch(r"\w+", net.strip()) and net.strip() not in declared, statement
                declared[net.strip()] = words[0]
            continue
        instance = re.fullmatch(r"(\w+) (\w+) \(((?:\.\w+\(\w+\)(?:, )?)*)\)", statement.strip())
        assert instance, statement
        pins = re.findall(r"\.(\w+)\((\w+)\)", instance.group(3))
        assert len({pin for pin, _ in pins}) == len(pins), statement
        instances.append((instance.group(1), instance.group(2), dict(pins)))
    return ports, declared, instances


def check_wiring(text, library):
    """Block pins of a netlist read back, once every pin of every stage is found connected.

    Every input must be driven by A or by an earlier stage, every output must
    drive a later stage or a block output, and every net has one driver.
    """
    ports, declared, instances = read_verilog(text)
    signals = {cell.name: cell.signals for cell in library}
    assert sorted(ports) == sorted(net for net, kind in declared.items() if kind != "wire")
    driven = {net: -1 for net, kind in declared.items() if kind == "input"}
    loads = Counter()
    for position, (cell, _, pins) in enumerate(instances):
        assert list(pins) == list(signals[cell]), (cell, pins)
        for pin, net in pins.items():
            assert net in declared, net
            if signals[cell][pin] == "input":
                assert driven.get(net, position) < position, f"{cell} pin {pin} on {net} is not driven"
                loads[net] += 1
            else:
                assert net not in driven, f"{net} has two drivers"
                driven[net] = position
    for net, kind in declared.items():
        assert net in driven, f"{net} is not driven"
        if kind != "output":
            assert loads[net] > 0, f"{net} drives nothing"
    return {kind: [net for net in ports if declared[net] == kind] for kind in ("input", "output")}


def stage_nets(plan):
    return [(name, nets) for name, nets in zip(plan.chain, plan.nets)]


# Stage nets of each chain, input to output
WIRED = [
    ("two outputs", [INV, SPLIT], [
        ("HVINV_X1", {"A": "A", "Y": "n1"}),
        ("HVSPLIT", {"A": "n1", "Y": "n2", "YB": "u1_YB"}),
        ("HVINV_X1", {"A": "n2", "Y": "n3"}),
        ("HVSPLIT", {"A": "n3", "Y": "Y", "YB": "u3_YB"}),
    ]),
    ("no output", [INV, SINK], [
        ("HVINV_X1", {"A": "A", "Y": "n1"}),
        ("HVSINK", {"A": "n1"}),
        ("HVINV_X1", {"A": "n1", "Y": "Y"}),
        ("HVSINK", {"A": "Y"}),
    ]),
    ("no output first", [SINK, INV], [
        ("HVSINK", {"A": "A"}),
        ("HVINV_X1", {"A": "A", "Y": "n1"}),
        ("HVSINK", {"A": "n1"}),
        ("HVINV_X1", {"A": "n1", "Y": "Y"}),
    ]),
    ("no input", [TIE, INV], [
        ("HVTIEHI", {"Y": "u0_Y"}),
        ("HVINV_X1", {"A": "A", "Y": "n1"}),
        ("HVTIEHI", {"Y": "u2_Y"}),
        ("HVINV_X1", {"A": "n1", "Y": "Y"}),
    ]),
    ("no input last", [INV, TIE], [
        ("HVINV_X1", {"A": "A", "Y": "n1"}),
        ("HVTIEHI", {"Y": "u1_Y"}),
        ("HVINV_X1", {"A": "n1", "Y": "Y"}),
        ("HVTIEHI", {"Y": "u3_Y"}),
    ]),
    ("two inputs", [INV, NAND], [
        ("HVINV_X1", {"A": "A", "Y": "n1"}),
        ("HVNAND2", {"A": "n1", "B": "n1", "Y": "n2"}),
        ("HVINV_X1", {"A": "n2", "Y": "n3"}),
        ("HVNAND2", {"A": "n3", "B": "n3", "Y": "Y"}),
    ]),
    ("wider first", [SWDRV, INV], [
        ("HVSWDRV", {"EN": "A", "FB": "A", "G": "n1", "ACK": "u0_ACK"}),
        ("HVINV_X1", {"A": "n1", "Y": "n2"}),
        ("HVSWDRV", {"EN": "n2", "FB": "n2", "G": "n3", "ACK": "u2_ACK"}),
        ("HVINV_X1", {"A": "n3", "Y": "Y"}),
    ]),
    ("wider last", [INV, SWDRV], [
        ("HVINV_X1", {"A": "A", "Y": "n1"}),
        ("HVSWDRV", {"EN": "n1", "FB": "n1", "G": "n2", "ACK": "u1_ACK"}),
        ("HVINV_X1", {"A": "n2", "Y": "n3"}),
        ("HVSWDRV", {"EN": "n3", "FB": "n3", "G": "Y", "ACK": "u3_ACK"}),
    ]),
]


@pytest.mark.parametrize("case, library, expected", WIRED, ids=[case for case, _, _ in WIRED])
def test_verilog_wiring(case, library, expected):
    plan = netlist.plan(library + [TAP], 4, SITE_WIDTH, ROW_HEIGHT)
    assert stage_nets(plan) == expected
    pins = check_wiring(netlist.verilog(plan), library)
    extra = [net for _, nets in expected for net in nets.values() if net.startswith("u")]
    assert pins == {"input": ["A"], "output": ["Y"] + extra}
    assert plan.outputs == extra


def test_verilog_every_cell_kind():
    library = [SINK, TIE, SWDRV, NAND, SPLIT, INV]
    plan = netlist.plan(library + [TAP], 13, SITE_WIDTH, ROW_HEIGHT)
    pins = check_wiring(netlist.verilog(plan), library)
    assert pins["output"] == ["Y", "u1_Y", "u2_ACK", "u4_YB", "u7_Y", "u8_ACK", "u10_YB"]


@pytest.mark.parametrize("pins, carrier", [
    ({"EN": "input", "FB": "input", "G": "output", "ACK": "output"}, "G"),
    ({"ACK": "output", "EN": "input", "G": "output", "FB": "input"}, "ACK"),
])
def test_verilog_first_output_carries(pins, carrier):
    driver = macro("HVSWDRV", 2.88, pins)
    plan = netlist.plan([driver, TAP], 1, SITE_WIDTH, ROW_HEIGHT)
    assert plan.nets[0][carrier] == "Y"
    text = netlist.verilog(plan)
    assert list(read_verilog(text)[2][0][2]) == list(pins)
    check_wiring(text, [driver])


@pytest.mark.parametrize("old, new, message", [
    (".B(n1)", ".B(n9)", "n9"),
    (".A(n2), .Y(n3)", ".A(n3), .Y(n2)", "is not driven"),
    (".Y(n3));", ".Y(n2));", "two drivers"),
    ("  HVNAND2 u3 (.A(n3), .B(n3), .Y(Y));\n", "", "Y is not driven"),
    ("  wire n1, n2, n3;", "  wire n1, n2, n3, n4;", "n4 is not driven"),
    (".A(n2), .Y(n3)", ".A(n1), .Y(n3)", "n2 drives nothing"),
    (".B(n1), ", "", "HVNAND2"),
    ("endmodule", "", "module BLOCK"),
])
def test_check_wiring_sees_faults(old, new, message):
    plan = netlist.plan([INV, NAND, TAP], 4, SITE_WIDTH, ROW_HEIGHT)
    text = netlist.verilog(plan)
    assert text.count(old) == 1
    with pytest.raises(AssertionError, match=re.escape(message)):
        check_wiring(text.replace(old, new), [INV, NAND])


def test_verilog_first_library_unchanged():
    """The chain of the three cells built before HVSWDRV, as the old writer wrote it."""
    library = [lef.read(ROOT / "lef" / f"{name}.lef", name) for name in ("HVINV_X1", "HVTAP", "HVHDR_X8")]
    plan = netlist.plan(library, 10, SITE_WIDTH, ROW_HEIGHT)
    text = netlist.verilog(plan)
    assert text == (FAKE / "netlist.v").read_text()
    assert plan.outputs == []
    assert check_wiring(text, library) == {"input": ["A"], "output": ["Y"]}


def test_verilog_built_library():
    """Every built cell in the chain, HVSWDRV's ACK on block pins."""
    library = [lef.read(ROOT / "lef" / f"{name}.lef", name) for name in cells.BUILT]
    plan = netlist.plan(library, 10, SITE_WIDTH, ROW_HEIGHT)
    text = netlist.verilog(plan)
    drivers = [index for index, name in enumerate(plan.chain) if name == "HVSWDRV"]
    assert drivers and plan.outputs == [f"u{index}_ACK" for index in drivers]
    assert check_wiring(text, library) == {"input": ["A"], "output": ["Y", *plan.outputs]}


# ----------------------------------------------------------------------
# OpenROAD script
# ----------------------------------------------------------------------
def script_text(tmp_path, platform=openroad.PLATFORM, netlist_path=None):
    template = template_module.load()
    plan = netlist.plan([INV, TAP], 4, SITE_WIDTH, ROW_HEIGHT)
    outputs = {kind: tmp_path / f"BLOCK.{kind}" for kind in ("odb", "def", "verilog", "drc")}
    return openroad.script(plan, template, tmp_path / "tech.lef", [tmp_path / "HVINV_X1.lef"],
                           netlist_path or tmp_path / "netlist.v", outputs, 20.0, platform)


def test_script_template_values(tmp_path):
    text = script_text(tmp_path)
    assert re.search(r"^set vorsa\(site_width\) +0.48$", text, re.M)
    assert re.search(r"^set vorsa\(track_pitch\) +0.42$", text, re.M)
    assert re.search(r"^set vorsa\(row_height\) +6.72$", text, re.M)
    assert re.search(r"^set vorsa\(rail_width\) +0.44$", text, re.M)
    assert re.search(r"^set vorsa\(tap\) +HVTAP$", text, re.M)
    steps = re.findall(r"^step (\w+)$", text, re.M)
    assert steps == ["read", "floorplan", "taps", "grid", "pins", "place", "route", "write", "done"]


def test_script_platform_missing(tmp_path):
    platform = tmp_path / "platform"
    shutil.copytree(openroad.PLATFORM, platform)
    (platform / "pdn.tcl").unlink()
    with pytest.raises(VorsaError, match=r"pdn.tcl not found"):
        script_text(tmp_path, platform)


def test_script_path_with_space(tmp_path):
    with pytest.raises(VorsaError, match="cannot be written into the OpenROAD script"):
        script_text(tmp_path, netlist_path=tmp_path / "my netlist.v")


def test_last_step():
    assert openroad.last_step("x\nvorsa step: read\nvorsa step: place\n[ERROR] y\n") == "place"
    assert openroad.last_step("[ERROR] no step\n") == "start"


# ----------------------------------------------------------------------
# Block flow on a stand-in OpenROAD
# ----------------------------------------------------------------------
@pytest.fixture
def cell_build(tmp_path):
    """A build folder holding the committed cell LEFs, as vorsa cell leaves them."""
    build = tmp_path / "build"
    (build / "lef").mkdir(parents=True)
    for path in (ROOT / "lef").glob("*.lef"):
        shutil.copy(path, build / "lef")
    return build


@pytest.fixture
def fake_openroad(monkeypatch):
    """The stand-in first on the path, with its FAKE_ settings."""
    monkeypatch.setenv("PATH", f"{FAKE}:{os.environ['PATH']}")

    def setup(**values):
        for key, value in values.items():
            monkeypatch.setenv(key, value)

    return setup


def run_flow(build, output):
    return flow.build(template_module.load(), build, output, 4, "test", cores=1)


def leftovers(folder):
    return sorted(path.name for path in folder.iterdir() if path.name.startswith("."))


def test_flow_step_failure(cell_build, tmp_path, fake_openroad):
    fake_openroad(FAKE_FAIL="route")
    output = tmp_path / "block"
    with pytest.raises(VorsaError) as caught:
        run_flow(cell_build, output)
    message = str(caught.value)
    assert message.startswith("OpenROAD failed in step route (exit 1)")
    assert "planted failure in route" in message
    assert "vorsa step: route" in message
    assert not (output / "BLOCK.odb").exists() and not (output / "BLOCK.gds").exists()
    assert leftovers(output) == []


def test_flow_failure_keeps_earlier_block(cell_build, tmp_path, fake_openroad):
    output = tmp_path / "block"
    output.mkdir()
    for name in ("BLOCK.odb", "BLOCK.gds", "BLOCK.def", "run.json"):
        (output / name).write_text("earlier\n")
    fake_openroad(FAKE_FAIL="done")
    with pytest.raises(VorsaError, match="in step done"):
        run_flow(cell_build, output)
    for name in ("BLOCK.odb", "BLOCK.gds", "BLOCK.def", "run.json"):
        assert (output / name).read_text() == "earlier\n"
    assert leftovers(output) == []


def test_flow_stopped_early(cell_build, tmp_path, fake_openroad):
    fake_openroad(FAKE_STOP="place")
    with pytest.raises(VorsaError, match=r"failed in step place \(the script stopped early\)"):
        run_flow(cell_build, tmp_path / "block")


@pytest.mark.parametrize("count", ["1", "3"])
def test_flow_routing_violations(cell_build, tmp_path, fake_openroad, count):
    fake_openroad(FAKE_VIOLATIONS=count)
    output = tmp_path / "block"
    with pytest.raises(VorsaError, match=rf"detailed routing left {count} violations"):
        run_flow(cell_build, output)
    assert leftovers(output) == []


def test_flow_garbled_def(cell_build, tmp_path, fake_openroad):
    (cell_build / "gds").mkdir()
    for name in cells.BUILT:
        cell_gds(cell_build / "gds", name)
    fake_openroad()
    output = tmp_path / "block"
    with pytest.raises(VorsaError, match=r"block/work/BLOCK\.def: no END DESIGN"):
        run_flow(cell_build, output)
    assert not (output / "BLOCK.odb").exists()
    assert leftovers(output) == []


def test_flow_openroad_missing(cell_build, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(VorsaError, match="openroad not found"):
        run_flow(cell_build, tmp_path / "block")


def test_flow_cell_lef_missing(cell_build, tmp_path):
    (cell_build / "lef" / "HVTAP.lef").unlink()
    with pytest.raises(VorsaError, match=r"HVTAP.lef not found"):
        run_flow(cell_build, tmp_path / "block")


def test_flow_site_lef_missing(cell_build, tmp_path):
    (cell_build / "lef" / "vorsa_hv_site.lef").unlink()
    with pytest.raises(VorsaError, match=r"vorsa_hv_site.lef not found"):
        run_flow(cell_build, tmp_path / "block")


def test_flow_cell_off_template(cell_build, tmp_path):
    path = cell_build / "lef" / "HVINV_X1.lef"
    path.write_text(path.read_text().replace("SIZE 1.44 BY 6.72", "SIZE 1.44 BY 3.78"))
    with pytest.raises(VorsaError, match="3.78 um tall, not the template's vorsa_hv of 6.72 um"):
        run_flow(cell_build, tmp_path / "block")


def test_cli_garbled_lef(vorsa, one_line_failure, cell_build, tmp_path):
    path = cell_build / "lef" / "HVINV_X1.lef"
    path.write_text(path.read_text().replace("    DIRECTION OUTPUT ;\n", ""))
    line = one_line_failure(vorsa("block", "-o", tmp_path / "block", "--build", cell_build))
    assert "pin Y has no DIRECTION" in line


def test_cli_missing_lef(vorsa, one_line_failure, tmp_path):
    line = one_line_failure(vorsa("block", "-o", tmp_path / "block", "--build", tmp_path / "empty"))
    assert "HVINV_X1.lef not found" in line


# ----------------------------------------------------------------------
# DEF to GDS
# ----------------------------------------------------------------------
DEF = """VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN TOP ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 10000 10000 ) ;
COMPONENTS {count} ;
{components}END COMPONENTS
PINS 1 ;
    - A + NET A + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal3 ( -360 -100 ) ( 360 100 )
        + PLACED ( 360 5000 ) N ;
END PINS
NETS 1 ;
    - A ( PIN A ) + USE SIGNAL ;
END NETS
END DESIGN
"""

CELL_LEF = """VERSION 5.8 ;
MACRO {name}
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1 BY 1 ;
END {name}
END LIBRARY
"""


def def_file(folder, masters, count=None):
    components = "".join(f"    - u{index} {name} + PLACED ( {1000 + 2000 * index} 1000 ) N ;\n"
                         for index, name in enumerate(masters))
    path = folder / "top.def"
    path.write_text(DEF.format(count=len(masters) if count is None else count, components=components))
    return path


def cell_gds(folder, name):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    (folder / f"{name}.lef").write_text(CELL_LEF.format(name=name))
    return path


@pytest.fixture
def kit_files():
    return tech.kit_file(flow.TECH_LEF), tech.kit_file(flow.STREAM_MAP)


def test_stream_block(tmp_path, kit_files):
    tech_lef, stream_map = kit_files
    gds = [cell_gds(tmp_path, "CELLA"), cell_gds(tmp_path, "CELLB")]
    path = def_file(tmp_path, ["CELLA", "CELLB", "CELLA"])
    output = tmp_path / "top.gds"
    placed = stream.stream(path, [tech_lef, tmp_path / "CELLA.lef", tmp_path / "CELLB.lef"], gds,
                           stream_map, output)
    assert placed == {"u0": "CELLA", "u1": "CELLB", "u2": "CELLA"}
    layout = db.Layout()
    layout.read(str(output))
    assert layout.top_cell().name == "TOP"
    assert sorted(instance.cell.name for instance in layout.top_cell().each_inst()) == ["CELLA", "CELLA", "CELLB"]
    labels = [shape.text_string for shape in layout.top_cell().shapes(layout.layer(30, 25)).each()
              if shape.is_text()]
    assert labels == ["A"]


def test_stream_master_without_gds(tmp_path, kit_files):
    tech_lef, stream_map = kit_files
    gds = [cell_gds(tmp_path, "CELLA")]
    cell_gds(tmp_path, "CELLB").unlink()
    path = def_file(tmp_path, ["CELLA", "CELLB"])
    output = tmp_path / "top.gds"
    with pytest.raises(VorsaError, match="CELLB placed, but no cell GDS holds it"):
        stream.stream(path, [tech_lef, tmp_path / "CELLA.lef", tmp_path / "CELLB.lef"], gds,
                      stream_map, output)
    assert not output.exists()


def test_stream_empty_cell_gds(tmp_path, kit_files):
    tech_lef, stream_map = kit_files
    layout = db.Layout()
    layout.create_cell("CELLA")
    empty = tmp_path / "empty.gds"
    layout.write(str(empty))
    cell_gds(tmp_path, "CELLA").unlink()
    path = def_file(tmp_path, ["CELLA"])
    with pytest.raises(VorsaError, match="CELLA placed, but no cell GDS holds it"):
        stream.stream(path, [tech_lef, tmp_path / "CELLA.lef"], [empty], stream_map, tmp_path / "top.gds")


def test_stream_garbled_gds(tmp_path, kit_files):
    tech_lef, stream_map = kit_files
    garbled = tmp_path / "CELLA.gds"
    garbled.write_bytes(b"not a GDS file")
    path = def_file(tmp_path, ["CELLA"])
    with pytest.raises(VorsaError, match=r"top\.def: KLayout cannot read it \(.*CELLA\.gds"):
        stream.stream(path, [tech_lef], [garbled], stream_map, tmp_path / "top.gds")


@pytest.mark.parametrize("count", [1, 3])
def test_stream_count_mismatch(tmp_path, count):
    path = def_file(tmp_path, ["CELLA", "CELLB"], count=count)
    with pytest.raises(VorsaError, match=f"gives {count} instances but lists 2"):
        stream.components(path)


def test_stream_def_missing(tmp_path, kit_files):
    tech_lef, stream_map = kit_files
    with pytest.raises(VorsaError, match="top.def not found"):
        stream.stream(tmp_path / "top.def", [tech_lef], [], stream_map, tmp_path / "top.gds")


@pytest.mark.parametrize("old, new, message", [
    ("( 10000 10000 )", "( x y )", "KLayout cannot read it"),
    ("+ PLACED ( 1000 1000 ) N ;", "+ PLACED ( 1000 ) N ;", "KLayout cannot read it"),
    ("END DESIGN", "", "no END DESIGN"),
])
def test_stream_def_garbled(tmp_path, kit_files, old, new, message):
    tech_lef, stream_map = kit_files
    gds = [cell_gds(tmp_path, "CELLA")]
    path = def_file(tmp_path, ["CELLA"])
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(VorsaError, match=message):
        stream.stream(path, [tech_lef, tmp_path / "CELLA.lef"], gds, stream_map, tmp_path / "top.gds")


# ----------------------------------------------------------------------
# The built block
# ----------------------------------------------------------------------
def test_block_count_from_floorplan():
    """Every site of every row holds a cell, so the taps are the sites the chain leaves."""
    record = json.loads((ROOT / "build" / "block" / "run.json").read_text())
    macros = {name: lef.read(ROOT / "build" / "lef" / f"{name}.lef", name) for name in cells.BUILT}
    plan = netlist.plan(list(macros.values()), record["stages"], SITE_WIDTH, ROW_HEIGHT)
    chain = Counter(plan.chain)
    chain_sites = sum(macros[name].sites(SITE_WIDTH) * count for name, count in chain.items())
    assert record["instances"] == dict(chain, HVTAP=record["rows"] * record["sites"] - chain_sites)
