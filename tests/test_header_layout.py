# ----------------------------------------------------------------------
# test_header_layout.py  Header generator and its layout method
# ----------------------------------------------------------------------
from dataclasses import replace

import klayout.db as db
import pytest

from vorsa import build, tech
from vorsa import template as template_module
from vorsa.cells import hvhdr_x8 as table
from vorsa.errors import VorsaError
from vorsa.files import Outputs
from vorsa.layout import hvhdr_x8
from vorsa.layout.base import Canvas, Rect, table_device

from conftest import one_line, write_gds

METHOD = table.METHOD
STEP = 0.005


@pytest.fixture(scope="module")
def template():
    return template_module.load()


def header(tmp_path, template, layers, **changes):
    """Build HVHDR_X8 with changed method parameters into tmp_path; return (gds, width)."""
    with Outputs() as outputs:
        return build.build_layout("HVHDR_X8", template, layers, outputs, tmp_path, method=replace(METHOD, **changes))


# ----------------------------------------------------------------------
# Circuit table against the method
# ----------------------------------------------------------------------
def test_table_resistor_follows_gate_resistance(template):
    resistor, = [device for device in table.CELL.devices if device.model == "rppd"]
    grid = template.grid_manufacturing_um
    assert resistor.l_um == tech.rppd_length_um(METHOD.gate_res_kohm, resistor.w_um, grid)
    # 260 l / (w + 0.012) + 70 / w at w 0.5 um
    assert 260 * resistor.l_um / 0.512 + 140 == pytest.approx(5000, abs=5)


@pytest.mark.parametrize("kohm, length", [(5.0, 9.57), (4.94, 9.45), (3.0, 5.63)])
def test_rppd_length_by_hand(kohm, length):
    assert tech.rppd_length_um(kohm, 0.5, STEP) == pytest.approx(length, abs=STEP / 2)


def test_rppd_below_its_heads():
    with pytest.raises(VorsaError, match="cannot be as low as 0.1 kohm"):
        tech.rppd_length_um(0.1, 0.5, STEP)


def gate_resistance(length):
    # 260 l / (w + 0.012) + 70 / w at w 0.5 um
    return (260 * length / 0.512 + 140) / 1000


def test_rppd_at_least_length(template):
    assert table_device(table.CELL, "rppd").w_um == 0.5
    assert template.grid_manufacturing_um == STEP
    device = hvhdr_x8.resistor(replace(METHOD, gate_res_kohm=gate_resistance(0.50)), template)
    assert dict(device.params)["l"] == 0.5


@pytest.mark.parametrize("kohm, length", [(gate_resistance(0.495), 0.495), (0.2, 0.12), (0.141, 0.0)],
                         ids=["step-under", "0.2-kohm", "0.141-kohm"])
def test_rppd_under_least_length(template, kohm, length):
    with pytest.raises(VorsaError) as caught:
        hvhdr_x8.resistor(replace(METHOD, gate_res_kohm=kohm), template)
    assert f"for {kohm} kohm is {length} um long, under Rppd.e (0.5 um)" in one_line(caught)


# ----------------------------------------------------------------------
# Layout method parameters
# ----------------------------------------------------------------------
def test_interleave_refused(template):
    with pytest.raises(VorsaError, match="interleave = False cannot be drawn") as caught:
        hvhdr_x8.devices(replace(METHOD, interleave=False), template)
    one_line(caught)


@pytest.mark.parametrize("distance, refused", [(0.11, False), (0.105, True)], ids=["at", "past"])
def test_drain_contact_gate_at_cnt_f(distance, refused):
    method = replace(METHOD, drain_contact_gate_um=distance)
    if refused:
        with pytest.raises(VorsaError, match="under Cnt.f"):
            hvhdr_x8.pmos(method)
    else:
        assert dict(hvhdr_x8.pmos(method).params)["gate_to_diffcont"] == pytest.approx(distance + 0.08)


def strip(y1, y2):
    return Rect(1.0, y1, 1.26, y2)


def test_contact_rows_by_hand():
    # 2.0 um strip, Cnt.c and half a contact at each end, 0.34 um pitch: 6 contacts
    rows = hvhdr_x8.contact_rows(strip(0.0, 2.0), strip(0.0, 2.0), 0.34, STEP)
    assert rows == pytest.approx([0.15, 0.49, 0.83, 1.17, 1.51, 1.85])


def test_contact_rows_spread_evenly():
    rows = hvhdr_x8.contact_rows(strip(0.0, 2.0), strip(0.0, 2.0), 0.5, STEP)
    assert rows == pytest.approx([0.25, 0.75, 1.25, 1.75])


@pytest.mark.parametrize("pitch, message", [(0.335, "under Cnt.a \\+ Cnt.b"), (0.3425, "off the 0.005 um grid")],
                         ids=["past", "off-grid"])
def test_contact_pitch_refused(pitch, message):
    with pytest.raises(VorsaError, match=message) as caught:
        hvhdr_x8.contact_rows(strip(0.0, 2.0), strip(0.0, 2.0), pitch, STEP)
    one_line(caught)


def test_contact_rows_no_room():
    with pytest.raises(VorsaError, match="no contact fits"):
        hvhdr_x8.contact_rows(strip(0.0, 0.25), strip(0.0, 0.25), 0.34, STEP)


def test_via_column_on_grid_and_spaced(template, layers):
    canvas = Canvas("PROBE", 4, template, layers)
    centres = hvhdr_x8.via_column(canvas, strip(4.21, 6.07))
    size, space = tech.rule("V1.a"), tech.rule("V1.b")
    assert centres[0] - size / 2 == pytest.approx(4.21 + tech.rule("V1.c1"))
    assert centres[-1] + size / 2 <= 6.07 - tech.rule("V1.c1") + 1e-9
    assert all(later - earlier >= size + space - 1e-9 for earlier, later in zip(centres, centres[1:]))
    assert all(abs(round(centre / STEP) * STEP - centre) < 1e-9 for centre in centres)
    assert len(centres) == 4


def test_via_column_over_strip_lengths(template, layers):
    # every length from one via to six on the 2.5 nm half-grid, where snapping could close a space
    size, space, end = tech.rule("V1.a"), tech.rule("V1.b"), tech.rule("V1.c1")
    for step in range(0, 800):
        top = round(0.29 + step * 0.0025, 4)
        canvas = Canvas("PROBE", 4, template, layers)
        centres = hvhdr_x8.via_column(canvas, strip(0.0, top))
        assert centres[0] - size / 2 >= end - 1e-9 and centres[-1] + size / 2 <= top - end + 1e-9, top
        assert all(later - earlier >= size + space - 1e-9 for earlier, later in zip(centres, centres[1:])), top


# ----------------------------------------------------------------------
# Built layouts
# ----------------------------------------------------------------------


@pytest.mark.parametrize("distance, area, sites", [(0.22, 9.6, 35), (0.11, 6.08, 28)], ids=["default", "minimum"])
def test_sites_and_drain_area(tmp_path, template, layers, distance, area, sites):
    # 16 fingers of 0.40 um, inner diffusions of 2 (d + Cnt.a / 2), end diffusions of d + Cnt.a + Cnt.c
    activ = 16 * 0.40 + 15 * 2 * (distance + 0.08) + 2 * (distance + 0.16 + 0.07)
    assert sites == -(-round((activ + 0.21) / 0.48, 6) // 1)
    # 8 drains of 2.0 um by 2 (d + Cnt.a / 2)
    assert area == pytest.approx(8 * 2.0 * 2 * (distance + 0.08))
    _, width = header(tmp_path, template, layers, drain_contact_gate_um=distance, drain_area_um2=area)
    assert width == pytest.approx(sites * 0.48)


def test_drain_area_just_past(tmp_path, template, layers):
    with pytest.raises(VorsaError, match="9.6 um2 of drain Activ is under the 9.605 um2") as caught:
        header(tmp_path, template, layers, drain_area_um2=9.6 + STEP)
    one_line(caught)
    assert not list((tmp_path / "gds").glob("*.gds"))


def test_contact_pitch_drawn(tmp_path, template, layers):
    gds, _ = header(tmp_path, template, layers, contact_pitch_um=0.5)
    # Outputs renamed the staged file into place
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "HVHDR_X8.gds"))
    contact = layout.find_layer(*layers["Cont"])
    activ = layout.find_layer(*layers["Activ"])
    cell = layout.top_cell()
    over = db.Region(cell.begin_shapes_rec(contact)) & db.Region(cell.begin_shapes_rec(activ)).sized(-200)
    # 17 diffusion strips of 4 contacts at 0.5 um pitch
    assert over.count() == 17 * 4


def test_resistor_too_long_for_the_cell(tmp_path, template, layers):
    with pytest.raises(VorsaError, match="does not fit between the side margins of a cell 16.8 um wide") as caught:
        header(tmp_path, template, layers, gate_res_kohm=8.0)
    one_line(caught)


# ----------------------------------------------------------------------
# Resistor placement at its limits
# ----------------------------------------------------------------------
def resistor_gds(path, layers, length):
    """A resistor as Magic draws it, standing: GatPoly heads, PolyRes body, pSD over all."""
    half = round(length * 500) / 1000
    head = 0.43
    return write_gds(path, layers, [
        ("GatPoly",  -0.25,  -half,          0.25,  -half + head),
        ("GatPoly",  -0.25,  half - head,    0.25,  half),
        ("PolyRes",  -0.25,  -half + head,   0.25,  half - head),
        ("pSD",      -0.43,  -half - 0.18,   0.43,  half + 0.18),
        ("Metal1",   -0.08,  -half + 0.07,   0.08,  -half + 0.23),
        ("Metal1",   -0.08,  half - 0.23,    0.08,  half - 0.07),
    ], cell="rppd_probe")


@pytest.mark.parametrize("extra, fits", [(0.0, True), (STEP, False)], ids=["at", "past"])
def test_resistor_side_margin(tmp_path, template, layers, extra, fits):
    canvas = Canvas("PROBE", 35, template, layers)
    # pSD and EXTBlock reach 0.18 um past the GatPoly, and half of EXTB.b must stay free
    length = canvas.width - 2 * 0.155 - 2 * 0.18 + extra
    device = hvhdr_x8.resistor(METHOD, template)
    gds = resistor_gds(tmp_path / "probe.gds", layers, length)
    band = template.band("rppd")
    if fits:
        heads = canvas.place_resistor(device, gds, canvas.width / 2, (band.bottom_um + band.top_um) / 2)
        assert len(heads) == 2 and heads[0].x1 < heads[1].x1
    else:
        with pytest.raises(VorsaError, match="does not fit between the side margins") as caught:
            canvas.place_resistor(device, gds, canvas.width / 2, (band.bottom_um + band.top_um) / 2)
        one_line(caught)


@pytest.mark.parametrize("offset, fits", [(0.0, True), (-STEP, False)], ids=["at", "past"])
def test_resistor_band_bottom(tmp_path, template, layers, offset, fits):
    canvas = Canvas("PROBE", 35, template, layers)
    band = template.band("rppd")
    gds = resistor_gds(tmp_path / "probe.gds", layers, 10.0)
    centre = band.bottom_um + 0.25 + offset
    if fits:
        canvas.place_resistor(hvhdr_x8.resistor(METHOD, template), gds, canvas.width / 2, centre)
    else:
        with pytest.raises(VorsaError, match="leaves the rppd band"):
            canvas.place_resistor(hvhdr_x8.resistor(METHOD, template), gds, canvas.width / 2, centre)


def test_resistor_without_body(tmp_path, template, layers):
    gds = write_gds(tmp_path / "empty.gds", layers, [("GatPoly", 0.0, 0.0, 0.5, 0.5)], cell="empty")
    canvas = Canvas("PROBE", 35, template, layers)
    with pytest.raises(VorsaError, match="no GatPoly heads or no PolyRes body"):
        canvas.place_resistor(hvhdr_x8.resistor(METHOD, template), gds, 8.4, 1.8)
