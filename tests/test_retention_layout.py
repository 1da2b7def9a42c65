# ----------------------------------------------------------------------
# test_retention_layout.py  HVRETDFF_X1 circuit table, island and wiring
# ----------------------------------------------------------------------
from dataclasses import replace

import klayout.db as db
import pytest

from conftest import built
from vorsa import cells, template, tech
from vorsa.cells import hvretdff_x1 as table
from vorsa.errors import VorsaError
from vorsa.layout import hvretdff_x1 as layout
from vorsa.layout.base import Canvas, read_gds

CELL = table.CELL


# ----------------------------------------------------------------------
# Circuit table
# ----------------------------------------------------------------------
def backup_side(cell):
    """PMOS whose source or drain can sit at the backup supply while VDD is off.

    With VDD off every input is low, so a PMOS whose gate is an input or a
    net of the VDD side is on. The inverters of the inputs on the backup
    supply then hold their outputs high, which turns their PMOS gates off.
    The walk goes through every other PMOS from the backup supply.
    """
    supply = cell.retention.supply
    inputs = {pin.name for pin in cell.pins if pin.direction == "input"}
    pmos = [device for device in cell.devices if device.model == "sg13_hv_pmos"]
    high = {device.drain for device in pmos if device.source == supply and device.gate in inputs}
    reached, grown = {supply}, True
    while grown:
        grown = False
        for device in pmos:
            if device.gate in high:
                continue
            for one, other in ((device.source, device.drain), (device.drain, device.source)):
                if one in reached and other not in reached and other not in ("VDD", "VSS"):
                    reached.add(other)
                    grown = True
    return {device.name for device in pmos if device.source in reached or device.drain in reached}


def test_island_devices_are_the_backup_side():
    assert backup_side(CELL) == set(CELL.retention.island)
    assert len(CELL.retention.island) == 9


def test_every_body_on_its_well():
    for device in CELL.devices:
        if device.model == "sg13_hv_nmos":
            assert device.bulk == "VSS", device.name
        elif device.name in CELL.retention.island:
            assert device.bulk == "VDDR", device.name
        else:
            assert device.bulk == "VDD", device.name


def test_a_backup_device_on_the_row_well_is_seen():
    # the restore driver's output PMOS with its body moved to VDD
    devices = [replace(device, bulk="VDD") if device.name == "MPRS2" else device for device in CELL.devices]
    moved = replace(CELL, devices=devices)
    assert "MPRS2" in backup_side(moved)
    assert any(device.name == "MPRS2" and device.bulk != "VDDR" for device in moved.devices)


def test_restore_high_turns_the_slave_keeper_off():
    keeper = [device for device in CELL.devices if device.name.startswith(("MNK2", "MPK2"))]
    assert {device.gate for device in keeper if device.model == "sg13_hv_pmos"} >= {"RESTORE"}
    assert {device.gate for device in keeper if device.model == "sg13_hv_nmos"} >= {"RESTOREB"}
    assert all(device.source != "S" or device.drain == "S" for device in keeper)


def test_within_the_bands():
    t = template.load()
    band = layout.island_band(t)
    assert band.top_um == pytest.approx(4.22)
    for device in CELL.devices:
        if device.name in CELL.retention.island:
            assert device.finger_w_um <= band.height_um + 1e-9, device.name
        else:
            assert device.finger_w_um <= t.band(device.model).height_um + 1e-9, device.name


def test_island_band_keeps_nw_b1_from_the_top_strip():
    t = template.load()
    strip = t.row_height_um - t.ties_activ_height_um / 2 - tech.rule("NW.e1.dig")
    well_top = layout.island_band(t).top_um + tech.rule("NW.c1.dig")
    assert strip - well_top == pytest.approx(tech.rule("NW.b1"))


def test_block_without_devices_is_refused():
    with pytest.raises(VorsaError, match="no sg13_hv_nmos of block XX"):
        layout.entries("XX", layout.N)


def test_stack_of_mixed_sizes_is_refused(monkeypatch):
    devices = [replace(device, w_um=0.6) if device.name == "MNK12" else device for device in CELL.devices]
    monkeypatch.setattr(table, "CELL", replace(CELL, devices=devices))
    with pytest.raises(VorsaError, match="stack of block K1 mixes sizes"):
        layout.entries("K1", layout.N)


def test_device_without_activ_is_refused(tmp_path, layers):
    from conftest import write_gds
    empty = write_gds(tmp_path / "empty.gds", layers, [("Metal1", 0, 0, 1, 1)])
    device = layout.call("C1", layout.N)
    with pytest.raises(VorsaError, match="device has no Activ"):
        layout.shape({device.name: empty}, layers, device)


def test_missing_device_gds_is_refused(tmp_path, layers):
    device = layout.call("C1", layout.N)
    with pytest.raises(VorsaError, match="not found"):
        layout.shape({device.name: tmp_path / "none.gds"}, layers, device)


# ----------------------------------------------------------------------
# Metal2 and Metal3 between blocks
# ----------------------------------------------------------------------
def route_canvas(layers):
    return Canvas("ROUTE", 20, template.load(), layers)


def strap(net, x):
    return layout.Terminal(net, x, 1.5, 5.0, "strap")


def test_route_of_two_nets_at_m3_b(layers, monkeypatch):
    # ends of Metal3 lie 0.145 um past the outer vias, so vias 0.5 um apart leave 0.21 um
    monkeypatch.setattr(layout, "TRACKS", {"A": (2.31,), "B": (2.31,)})
    layout.route(route_canvas(layers), [strap("A", 1.0), strap("A", 3.0), strap("B", 3.5), strap("B", 5.0)])


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_route_of_two_nets_a_grid_step_under_m3_b(layers, monkeypatch, order):
    monkeypatch.setattr(layout, "TRACKS", {"A": (2.31,), "B": (2.31,)})
    first, second = order
    with pytest.raises(VorsaError, match="Metal3 of . and . meet on the track at 2.31 um"):
        layout.route(route_canvas(layers), [strap(first, 1.0), strap(first, 3.0), strap(second, 3.495),
                                            strap(second, 5.0)])


def test_route_of_a_net_inside_another(layers, monkeypatch):
    monkeypatch.setattr(layout, "TRACKS", {"A": (2.31,), "B": (2.31,)})
    with pytest.raises(VorsaError, match="Metal3 of A and B meet"):
        layout.route(route_canvas(layers), [strap("A", 1.0), strap("A", 9.0), strap("B", 4.0)])


def test_route_of_a_split_column_in_order(layers, monkeypatch):
    monkeypatch.setattr(layout, "TRACKS", {"A": (1.05,), "B": (4.83,)})
    layout.route(route_canvas(layers), [layout.Terminal("A", 2.0, 1.515, 1.515, "nmos"),
                                        layout.Terminal("B", 2.0, 4.855, 4.855, "pmos")])


@pytest.mark.parametrize("low, fails", [(2.5, False), (2.505, True)])
def test_route_of_a_split_column_at_m2_b(layers, monkeypatch, low, fails):
    # the NMOS gate's Metal2 ends 0.145 um above its track, the PMOS gate's
    # 0.145 um below its own, at 3.0 um
    monkeypatch.setattr(layout, "TRACKS", {"A": (low,), "B": (3.0,)})
    terminals = [layout.Terminal("A", 2.0, 1.515, 1.515, "nmos"), layout.Terminal("B", 2.0, 4.855, 4.855, "pmos")]
    if fails:
        with pytest.raises(VorsaError, match="Metal2 of A and B meet"):
            layout.route(route_canvas(layers), terminals)
    else:
        layout.route(route_canvas(layers), terminals)


@pytest.mark.parametrize("low, high", [(4.83, 1.05), (2.31, 2.73)])
def test_route_of_a_split_column_crossed(layers, monkeypatch, low, high):
    monkeypatch.setattr(layout, "TRACKS", {"A": (low,), "B": (high,)})
    with pytest.raises(VorsaError, match="Metal2 of . and . meet at x = 2.000 um"):
        layout.route(route_canvas(layers), [layout.Terminal("A", 2.0, 1.515, 1.515, "nmos"),
                                            layout.Terminal("B", 2.0, 4.855, 4.855, "pmos")])


def test_low_and_high_tracks_of_a_net(layers, monkeypatch):
    monkeypatch.setattr(layout, "TRACKS", {"A": (1.05, 4.83)})
    canvas = route_canvas(layers)
    layout.route(canvas, [strap("A", 1.0), layout.Terminal("A", 3.0, 1.515, 1.515, "nmos"),
                          layout.Terminal("A", 4.0, 4.855, 4.855, "pmos")])
    tracks = sorted((piece.bbox().center().y, piece.bbox().left, piece.bbox().right)
                    for piece in canvas.shapes("Metal3").merged().each())
    assert [round(y / 1000, 3) for y, _, _ in tracks] == [1.05, 4.83]
    # the NMOS gate takes the low track and the PMOS gate the high one
    assert tracks[0][2] > 3000 > tracks[1][1] - 1000 and tracks[1][2] > 4000 > tracks[0][2] - 1000


# ----------------------------------------------------------------------
# The built cell
# ----------------------------------------------------------------------
@pytest.fixture(scope="module")
def wells(layers):
    """The island and the two ends of the row's NWell below its top strip, in um."""
    gds = read_gds(built("gds", "HVRETDFF_X1.gds"))
    top = gds.cell("HVRETDFF_X1")
    region = db.Region(top.begin_shapes_rec(gds.layer(*layers["NWell"]))).merged()
    island = [piece for piece in region.each() if piece.bbox().top < 5000]
    assert len(island) == 1
    below = (region - db.Region(island[0])) - db.Region(db.Box(-1000, 6330, 100000, 8000))
    ends = sorted((piece.bbox().to_dtype(gds.dbu) for piece in below.merged().each()), key=lambda box: box.left)
    return island[0].bbox().to_dtype(gds.dbu), ends


def test_island_keeps_nw_b1_with_fewest_sites(wells):
    island, (left, right) = wells
    gaps = (island.left - left.right, right.left - island.right, 6.33 - island.top)
    assert min(gaps) >= tech.rule("NW.b1") - 1e-6
    pitch = template.load().site_width_um
    assert gaps[0] < tech.rule("NW.b1") + pitch and gaps[1] < tech.rule("NW.b1") + pitch


def test_vddr_pin_on_its_track():
    text = built("lef", "HVRETDFF_X1.lef").read_text()
    pin = text.split("PIN VDDR")[1].split("END VDDR")[0]
    assert "USE POWER" in pin and "LAYER Metal3" in pin
    width = float(text.split("SIZE ")[1].split()[0])
    assert f"RECT 0 3.15 {width:g} 3.57 ;" in pin


def test_pins_take_their_own_metal2():
    text = built("lef", "HVRETDFF_X1.lef").read_text()
    for name in ("SAVE", "RESTORE"):
        pin = text.split(f"PIN {name}\n")[1].split(f"END {name}")[0]
        assert "LAYER Metal1" in pin and "LAYER Metal2" in pin, name
    obstruction = text.split("  OBS")[1]
    assert "LAYER Via1" in obstruction and "LAYER Via2" in obstruction


# ----------------------------------------------------------------------
# Well check of vorsa cell
# ----------------------------------------------------------------------
def test_cell_build_checks_the_wells(monkeypatch, layers, tmp_path):
    from vorsa import build, wells
    from vorsa.files import Outputs
    seen = []
    monkeypatch.setattr(build, "build_layout", lambda name, *arguments: (built("gds", f"{name}.gds"), 1.0))
    monkeypatch.setattr(wells, "check", lambda name, gds, netlist, layers: seen.append((name, netlist)))
    with Outputs() as outputs:
        build.build_cell("HVRETDFF_X1", template.load(), layers, outputs, tmp_path)
        build.build_cell("HVINV_X1", template.load(), layers, outputs, tmp_path)
    assert seen == [("HVRETDFF_X1", None)]


def test_cell_build_stops_on_a_well_gap(monkeypatch, layers, tmp_path):
    from vorsa import build, wells
    from vorsa.files import Outputs

    def check(name, gds, netlist, layers):
        raise VorsaError(f"{gds}: NWells of VDD and VDDR lie 1.795 um apart")
    monkeypatch.setattr(build, "build_layout", lambda *arguments: (built("gds", "HVRETDFF_X1.gds"), 27.36))
    monkeypatch.setattr(wells, "check", check)
    with pytest.raises(VorsaError, match="1.795 um apart"):
        with Outputs() as outputs:
            build.build_cell("HVRETDFF_X1", template.load(), layers, outputs, tmp_path)
    assert not (tmp_path / "lef").exists()
