# ----------------------------------------------------------------------
# test_block_vddr.py    Power tracks joined to VDD in the block
# ----------------------------------------------------------------------
import re
import shutil
import subprocess

import pytest

from vorsa import cells, tech
from vorsa import template as template_module
from vorsa.errors import VorsaError
from vorsa.macro import flow, lef, netlist, openroad

from conftest import CASES, ROOT, one_line
from test_block import INV, TAP, ROW_HEIGHT, SITE_WIDTH, cell_build, fake_openroad, run_flow  # noqa: F401

TRACK_CELL = CASES / "block_vddr" / "HVTRACK.lef"


def pin_section(text, pin):
    match = re.search(rf"^  PIN {pin}\n.*?^  END {pin}\n", text, re.M | re.S)
    assert match, f"no PIN {pin}"
    return match


def edit_pin(text, pin, pattern, replacement):
    """The LEF text with one line of a pin's section replaced."""
    section = pin_section(text, pin)
    edited, count = re.subn(pattern, replacement, section.group(0), flags=re.M)
    assert count == 1, (pin, pattern)
    return text[:section.start()] + edited + text[section.end():]


def committed(name):
    return lef.read(ROOT / "lef" / f"{name}.lef", name)


# ----------------------------------------------------------------------
# Power tracks read from the LEFs
# ----------------------------------------------------------------------
def test_track_pins_of_library():
    macros = [committed(name) for name in cells.BUILT]
    assert openroad.track_pins(macros) == [("HVRETDFF_X1", "VDDR")]


def test_track_pins_leave_other_supplies():
    """VDD and VSS are the block's own nets, and HVHDR_X8's VDDV is a Metal2 comb."""
    macros = [committed(name) for name in ("HVINV_X1", "HVTAP", "HVHDR_X8", "HVSWDRV")]
    assert openroad.track_pins(macros) == []


def test_track_pin_shape_read():
    retention = committed("HVRETDFF_X1")
    layers = {layer for layer, _ in retention.shapes["VDDR"]}
    assert layers == {openroad.TRACK_LAYER}
    x0, y0, x1, y1 = retention.shapes["VDDR"][0][1]
    assert (x0, x1) == (0, retention.width_um)
    assert (y0, y1) == (3.15, 3.57)


def test_track_pins_ground_left(tmp_path):
    text = TRACK_CELL.read_text()
    ground = edit_pin(text, "VDDR", r"^    USE POWER ;$", "    USE GROUND ;")
    path = tmp_path / "HVTRACK.lef"
    path.write_text(ground)
    assert openroad.track_pins([lef.read(path, "HVTRACK")]) == []
    path.write_text(text)
    assert openroad.track_pins([lef.read(path, "HVTRACK")]) == [("HVTRACK", "VDDR")]


GARBLED_PIN = [
    (r"^        RECT (\S+ \S+ \S+) \S+ ;$", r"        RECT \1 ;", "unreadable RECT of pin VDDR"),
    (r"^        RECT (\S+) \S+ ", r"        RECT \1 wide ", "unreadable RECT of pin VDDR"),
    (r"^      LAYER \S+ ;$", "      LAYER ;", "unreadable LAYER of pin VDDR"),
    (r"^      LAYER \S+ ;\n", "", "RECT of pin VDDR before any LAYER"),
    (r"^        RECT .*\n", "", "pin VDDR has no shape"),
    (r"^    PORT\n(.*\n)*?    END\n", "", "pin VDDR has no shape"),
]


@pytest.mark.parametrize("pattern, replacement, message", GARBLED_PIN)
def test_track_pin_garbled(tmp_path, pattern, replacement, message):
    path = tmp_path / "HVRETDFF_X1.lef"
    path.write_text(edit_pin((ROOT / "lef" / "HVRETDFF_X1.lef").read_text(), "VDDR", pattern, replacement))
    with pytest.raises(VorsaError) as caught:
        lef.read(path, "HVRETDFF_X1")
    assert message in one_line(caught)


def test_track_pin_polygon(tmp_path):
    text = edit_pin(TRACK_CELL.read_text(), "VDDR", r"^        RECT .*$",
                    "        POLYGON 0 3.15 4.8 3.15 4.8 3.57 0 3.57 ;")
    path = tmp_path / "HVTRACK.lef"
    path.write_text(text)
    assert lef.read(path, "HVTRACK").shapes["VDDR"] == [("Metal3", (0, 3.15, 4.8, 3.57))]


@pytest.mark.parametrize("points", ["0 3.15 4.8 3.15 4.8", "0 3.15 4.8 3.15", "0 3.15 4.8 3.15 4.8 x"])
def test_track_pin_polygon_garbled(tmp_path, points):
    text = edit_pin(TRACK_CELL.read_text(), "VDDR", r"^        RECT .*$", f"        POLYGON {points} ;")
    path = tmp_path / "HVTRACK.lef"
    path.write_text(text)
    with pytest.raises(VorsaError, match="unreadable POLYGON of pin VDDR"):
        lef.read(path, "HVTRACK")


# ----------------------------------------------------------------------
# Backup supplies of the circuit tables
# ----------------------------------------------------------------------
def library(tmp_path, retention_text=None):
    macros = []
    for name in cells.BUILT:
        path = ROOT / "lef" / f"{name}.lef"
        if name == "HVRETDFF_X1" and retention_text is not None:
            path = tmp_path / path.name
            path.write_text(retention_text)
        macros.append(lef.read(path, name))
    return macros


def test_tracks_of_placed_cells(tmp_path):
    macros = library(tmp_path)
    assert flow.tracks(macros, set(cells.BUILT)) == [("HVRETDFF_X1", "VDDR")]
    assert flow.tracks(macros, {"HVINV_X1", "HVTAP"}) == []


@pytest.mark.parametrize("pattern, replacement", [
    (r"^  PIN VDDR\n(.*\n)*?  END VDDR\n", ""),
    (r"^      LAYER Metal3 ;$", "      LAYER Metal2 ;"),
    (r"^    USE POWER ;$", "    USE SIGNAL ;"),
])
def test_tracks_backup_supply_missing(tmp_path, pattern, replacement):
    text = (ROOT / "lef" / "HVRETDFF_X1.lef").read_text()
    if pattern.startswith(r"^  PIN"):
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        assert count == 1
    else:
        text = edit_pin(text, "VDDR", pattern, replacement)
    with pytest.raises(VorsaError) as caught:
        flow.tracks(library(tmp_path, text), set(cells.BUILT))
    assert one_line(caught).endswith("HVRETDFF_X1 has no Metal3 power pin VDDR for its backup supply")


# ----------------------------------------------------------------------
# OpenROAD script
# ----------------------------------------------------------------------
def script_text(tmp_path, tracks):
    plan = netlist.plan([INV, TAP], 4, SITE_WIDTH, ROW_HEIGHT)
    outputs = {kind: tmp_path / f"BLOCK.{kind}" for kind in ("odb", "def", "verilog", "drc")}
    return openroad.script(plan, template_module.load(), tmp_path / "tech.lef", [tmp_path / "HVINV_X1.lef"],
                           tmp_path / "netlist.v", outputs, 20.0, tracks=tracks)


def test_script_track_step(tmp_path):
    text = script_text(tmp_path, [("HVRETDFF_X1", "VDDR")])
    steps = re.findall(r"^step (\w+)$", text, re.M)
    assert steps == ["read", "floorplan", "taps", "grid", "pins", "place", "vias", "route", "write", "done"]
    assert re.search(r"^set vorsa\(track_pins\) +\{HVRETDFF_X1 VDDR\}$", text, re.M)
    assert re.search(r"^set vorsa\(track_layer\) +Metal3$", text, re.M)
    assert re.search(r"^step vias\nsource \$vorsa\(platform\)/track_vias.tcl$", text, re.M)


def test_script_two_track_pins(tmp_path):
    text = script_text(tmp_path, [("HVRETDFF_X1", "VDDR"), ("HVTRACK", "VDDB")])
    assert re.search(r"^set vorsa\(track_pins\) +\{HVRETDFF_X1 VDDR HVTRACK VDDB\}$", text, re.M)


def test_script_without_track_pins(tmp_path):
    text = script_text(tmp_path, [])
    assert not re.search(r"^step vias$|track_vias\.tcl|^set vorsa\(track_(pins|layer)\)", text, re.M)


def test_script_track_pin_not_a_word(tmp_path):
    with pytest.raises(VorsaError, match="cannot be written into the OpenROAD script"):
        script_text(tmp_path, [("HVRETDFF_X1", "VDDR}")])


def test_script_track_vias_missing(tmp_path):
    platform = tmp_path / "platform"
    shutil.copytree(openroad.PLATFORM, platform)
    (platform / "track_vias.tcl").unlink()
    plan = netlist.plan([INV, TAP], 4, SITE_WIDTH, ROW_HEIGHT)
    outputs = {kind: tmp_path / f"BLOCK.{kind}" for kind in ("odb", "def", "verilog", "drc")}
    with pytest.raises(VorsaError, match="track_vias.tcl not found"):
        openroad.script(plan, template_module.load(), tmp_path / "tech.lef", [], tmp_path / "netlist.v",
                        outputs, 20.0, platform, [("HVRETDFF_X1", "VDDR")])


def test_flow_script_joins_library(cell_build, tmp_path, fake_openroad):
    fake_openroad(FAKE_STOP="route")
    output = tmp_path / "block"
    with pytest.raises(VorsaError, match=r"failed in step route \(the script stopped early\)"):
        run_flow(cell_build, output)
    text = (output / "work" / "block.tcl").read_text()
    assert re.search(r"^set vorsa\(track_pins\) +\{HVRETDFF_X1 VDDR\}$", text, re.M)
    assert re.findall(r"^step (\w+)$", text, re.M)[5:7] == ["place", "vias"]


def test_flow_backup_supply_missing(cell_build, tmp_path, fake_openroad):
    path = cell_build / "lef" / "HVRETDFF_X1.lef"
    path.write_text(edit_pin(path.read_text(), "VDDR", r"^      LAYER Metal3 ;$", "      LAYER Metal2 ;"))
    fake_openroad()
    with pytest.raises(VorsaError, match="HVRETDFF_X1 has no Metal3 power pin VDDR for its backup supply"):
        run_flow(cell_build, tmp_path / "block")
    assert not (tmp_path / "block").exists()


# ----------------------------------------------------------------------
# The Tcl step in OpenROAD, on a small floorplan of HVTRACK
# ----------------------------------------------------------------------
# 40 sites by 2 rows. The core starts at x = 4.8 um, and pdngen puts the
# VSS stripe on x = 6.7 to 7.7 um and the VDD stripe on x = 16.3 to 17.3 um.
# The first row (y = 6.72 um) is R0 and the second (y = 13.44 um) is MX.
CROSSED = [("u0", 13.44, 6.72, "R0"), ("u1", 13.44, 13.44, "MX")]
VDD_STRIPE = (16300, 17300)


def join(folder, placements, cell_text=None, pins="HVTRACK VDDR", track_layer=openroad.TRACK_LAYER):
    """Run the track step after a placement of HVTRACK; (exit code, log, DEF text)."""
    if shutil.which("openroad") is None:
        pytest.fail("openroad not found on the path, so the track step cannot be run")
    template = template_module.load()
    cell = folder / "HVTRACK.lef"
    cell.write_text(cell_text or TRACK_CELL.read_text())
    instances = "".join(f"  HVTRACK {name} ();\n" for name, *_ in placements)
    (folder / "top.v").write_text(f"module TOP ();\n{instances}endmodule\n")
    places = "\n".join(f"place_inst -name {name} -location {{{x} {y}}} -orientation {orient} -status FIRM"
                       for name, x, y, orient in placements)
    script = f"""
set vorsa(platform)    {openroad.PLATFORM}
set vorsa(site)        {template.site_name}
set vorsa(site_width)  {template.site_width_um}
set vorsa(row_height)  {template.row_height_um}
set vorsa(track_pitch) {template.grid_track_pitch_um}
set vorsa(rail_layer)  {template.rails_layer}
set vorsa(rail_width)  {template.rails_width_um}
set vorsa(rows)        2
set vorsa(sites)       40
set vorsa(track_layer) {track_layer}
set vorsa(track_pins)  {{{pins}}}
source $vorsa(platform)/config.tcl
read_lef {tech.kit_file(flow.TECH_LEF)}
read_lef {ROOT / "lef" / flow.SITE_LEF}
read_lef {cell}
read_verilog {folder / "top.v"}
link_design TOP
source $vorsa(platform)/floorplan.tcl
source $vorsa(platform)/tracks.tcl
source $vorsa(platform)/pdn.tcl
{places}
source $vorsa(platform)/track_vias.tcl
write_def {folder / "top.def"}
"""
    (folder / "join.tcl").write_text(script)
    result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", "join.tcl"],
                            cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    written = folder / "top.def"
    return result.returncode, result.stdout + result.stderr, written.read_text() if written.exists() else ""


def vdd_net(def_text):
    """The VDD entry of the DEF's SPECIALNETS."""
    section = re.search(r"^SPECIALNETS \d+ ;$(.*?)^END SPECIALNETS$", def_text, re.M | re.S)
    assert section, "no SPECIALNETS"
    vdd = re.search(r"^    - VDD .*?;$", section.group(1), re.M | re.S)
    assert vdd, "no VDD special net"
    return vdd.group(0)


def placed_vias(def_text):
    """(x, y, via) of each track via in the VDD special net."""
    return re.findall(r"\( (-?\d+) (-?\d+) \) (\w+_track_\w+)", vdd_net(def_text))


def stripes(def_text):
    """Centres of the VDD stripes on Metal4."""
    return sorted({int(x) for x in re.findall(r"Metal4 1000 \+ SHAPE STRIPE \( (\d+) ", vdd_net(def_text))})


def via_rows(def_text):
    return dict(re.findall(r"^    - (\w+_track_\w+) \+ VIARULE \w+ (.*?);$", def_text, re.M))


def test_join_crossed_cells(tmp_path):
    code, log, def_text = join(tmp_path, CROSSED)
    assert code == 0, log
    assert re.search(r"^    - VDD \( PIN VDD \).*\( \* VDDR \)", vdd_net(def_text))
    assert stripes(def_text) == [sum(VDD_STRIPE) // 2]
    # R0 track at 6.72 + 3.15 to 3.57 um, MX track at 13.44 + 6.72 - 3.57 to 3.15 um
    assert sorted(placed_vias(def_text)) == [("16800", "10080", "Via3_track_2x1"),
                                             ("16800", "16800", "Via3_track_2x1")]
    rule = via_rows(def_text)["Via3_track_2x1"]
    assert "CUTSIZE 190 190" in rule and "LAYERS Metal3 Via3 Metal4" in rule
    assert "CUTSPACING 290 290" in rule and "ENCLOSURE 50 50 50 50" in rule and "ROWCOL 1 2" in rule
    assert "vorsa: 2 power tracks joined to VDD by 2 Via3 arrays" in log


def test_join_not_crossed(tmp_path):
    """At x = 5.28 um the cell spans the VSS stripe and no VDD stripe."""
    code, log, def_text = join(tmp_path, [("u0", 13.44, 6.72, "R0"), ("u1", 5.28, 13.44, "MX")])
    assert code != 0
    assert ("vorsa: u1 (HVTRACK at 5.28 13.44 um, MX): no VDD stripe on Metal4 crosses its VDDR track "
            "with room for a Via3 array") in log
    assert "u0 (" not in log
    assert def_text == ""


# The track ends or starts inside the VDD stripe, or is narrowed. One cut of 0.19 um
# with 0.05 um on each side needs 0.29 um of crossing, so the limit cases
# give it that and 5 nm less. Each passing case gives the via and half the
# width and height of its metal, cuts and enclosure.
@pytest.mark.parametrize("track, via, half_x, half_y", [
    ("RECT 0 3.15 3.15 3.57", "Via3_track_1x1", 145, 145),     # 16.3 + 0.29 um
    ("RECT 0 3.15 3.145 3.57", None, 0, 0),
    ("RECT 3.57 3.15 4.8 3.57", "Via3_track_1x1", 145, 145),   # 17.3 - 0.29 um
    ("RECT 3.575 3.15 4.8 3.57", None, 0, 0),
    ("RECT 0 3.15 4.8 3.44", "Via3_track_2x1", 385, 145),      # 0.29 um tall
    ("RECT 0 3.15 4.8 3.435", None, 0, 0),
])
def test_join_crossing_limit(tmp_path, track, via, half_x, half_y):
    text = edit_pin(TRACK_CELL.read_text(), "VDDR", r"^        RECT .*$", f"        {track} ;")
    code, log, def_text = join(tmp_path, [CROSSED[0]], text)
    if via is None:
        assert code != 0
        assert "u0 (HVTRACK at 13.44 6.72 um, R0): no VDD stripe on Metal4 crosses its VDDR track" in log
        return
    assert code == 0, log
    vias = placed_vias(def_text)
    assert [name for _, _, name in vias] == [via]
    x, y = int(vias[0][0]), int(vias[0][1])
    x0, y0, x1, y1 = [round(float(value) * 1000) for value in track.split()[1:]]
    assert max(x0 + 13440, VDD_STRIPE[0]) <= x - half_x and x + half_x <= min(x1 + 13440, VDD_STRIPE[1])
    assert y0 + 6720 <= y - half_y and y + half_y <= y1 + 6720


def test_join_wide_crossing(tmp_path):
    """A 1.0 um stripe holds two columns, and a 0.83 um tall track two rows."""
    text = edit_pin(TRACK_CELL.read_text(), "VDDR", r"^        RECT .*$", "        RECT 0 2.74 4.8 3.57 ;")
    code, log, def_text = join(tmp_path, [CROSSED[0]], text)
    assert code == 0, log
    assert [via for _, _, via in placed_vias(def_text)] == ["Via3_track_2x2"]
    assert "ROWCOL 2 2" in via_rows(def_text)["Via3_track_2x2"]


@pytest.mark.parametrize("pins, message", [
    ("HVTRACK VDDB", "vorsa: HVTRACK has no power pin VDDB"),
    ("HVTRACK VSS", "vorsa: HVTRACK has no power pin VSS"),
    ("HVNONE VDDR", "vorsa: no cell HVNONE was read"),
])
def test_join_pin_missing(tmp_path, pins, message):
    code, log, def_text = join(tmp_path, CROSSED, pins=pins)
    assert code != 0 and message in log and def_text == ""


def test_join_pin_off_track_layer(tmp_path):
    text = edit_pin(TRACK_CELL.read_text(), "VDDR", r"^      LAYER Metal3 ;$", "      LAYER Metal2 ;")
    code, log, def_text = join(tmp_path, CROSSED, text)
    assert code != 0
    assert "u0 (HVTRACK at 13.44 6.72 um, R0): pin VDDR has no shape on Metal3" in log
    assert def_text == ""


@pytest.mark.parametrize("track_layer, message", [
    ("Metal2", "vorsa: no cut layer between Metal2 and Metal4"),
    ("Metal9", "vorsa: no layer Metal9 in the technology LEF"),
])
def test_join_no_via_rule(tmp_path, track_layer, message):
    code, log, def_text = join(tmp_path, CROSSED, track_layer=track_layer)
    assert code != 0 and message in log and def_text == ""
