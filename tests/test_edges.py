# ----------------------------------------------------------------------
# test_edges.py         Template bands at the side edges of a cell
# ----------------------------------------------------------------------
from pathlib import Path

import klayout.db as db
import pytest

from vorsa import build, cells
from vorsa import template as template_module
from vorsa.errors import VorsaError
from vorsa.files import Outputs
from vorsa.layout import edges, hvtap
from vorsa.layout.base import Canvas, read_gds

from conftest import CASES, built, one_line

STEP = 0.005
UNIT = 0.001
FAR = 1.0

# The bands of hv.toml on the side edges, computed here from its values
BANDS = [
    ("Metal1",       -0.22,  0.22),    # VSS rail
    ("Metal1",        6.50,  6.94),    # VDD rail
    ("Activ",        -0.15,  0.15),    # substrate tie
    ("Activ",         6.57,  6.87),    # NWell tie
    ("pSD",          -0.33,  0.33),    # substrate tie
    ("pSD",           3.27,  6.54),    # P+ band
    ("NWell",         3.36,  7.11),
    ("ThickGateOx",  -0.45,  7.17),
    ("DigiBnd",       0.00,  6.72),
]
LAYERS = list(dict.fromkeys(layer for layer, _, _ in BANDS))
EDGES = [(layer, bottom if end == "bottom" else top, end) for layer, bottom, top in BANDS for end in ("bottom", "top")]
NWELL = "3.360 to 7.110 um"


@pytest.fixture(scope="module")
def template():
    return template_module.load()


@pytest.fixture(scope="module")
def tap():
    return built("gds", "HVTAP.gds")


def edited(source, folder, layers, layer, add=(), cut=()):
    """Copy of a built GDS with boxes (x1, y1, x2, y2 in um) added to and cut from one layer."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    shapes = top.shapes(layout.layer(*layers[layer]))
    region = db.Region(shapes)
    for box in add:
        region.insert(db.DBox(*box).to_itype(layout.dbu))
    for box in cut:
        region -= db.Region(db.DBox(*box).to_itype(layout.dbu))
    shapes.clear()
    shapes.insert(region.merged())
    path = folder / source.name
    layout.write(str(path))
    return path


def span(source, layers, layer, side):
    """x range in um from beyond one side of a layer to the middle of the cell."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    middle = db.Region(top.shapes(layout.layer(*layers["prBoundary"]))).bbox().center().x * layout.dbu
    bounds = db.Region(top.shapes(layout.layer(*layers[layer]))).bbox().to_dtype(layout.dbu)
    return (bounds.left, middle) if side == "left" else (middle, bounds.right)


def gds_faults(path, template, layers):
    """Edge faults of the one top cell of a GDS, whose prBoundary from x = 0 gives its width."""
    layout = read_gds(path)
    top, = layout.top_cells()

    def shapes(key):
        number = layout.find_layer(*layers[key])
        return db.Region() if number is None else db.Region(top.begin_shapes_rec(number))

    bounds = shapes("prBoundary").bbox()
    assert bounds.left == 0 < bounds.right, f"{path}: no prBoundary from x = 0"
    return edges.faults(top.name, shapes, bounds.right * layout.dbu, template, layout.dbu)


# ----------------------------------------------------------------------
# Bands and built cells
# ----------------------------------------------------------------------
def test_bands_of_the_template(template):
    assert [(layer, round(bottom, 6), round(top, 6)) for layer, bottom, top in edges.bands(template)] == BANDS


@pytest.mark.parametrize("name", [*cells.BUILT, *cells.VARIANTS])
def test_built_cell_meets_the_template(template, layers, name):
    path = built(*build.folder(name, Path()).parts, "gds", f"{name}.gds")
    assert gds_faults(path, template, layers) == []


def test_bands_follow_the_template(tap, layers, edited_template):
    moved = template_module.load(edited_template(r"^bottom_um\s*=\s*3\.36$", "bottom_um            = 3.46"))
    assert gds_faults(tap, moved, layers) == [
        f"HVTAP: NWell at the left edge covers {NWELL}, not 3.460 to 7.110 um",
        f"HVTAP: NWell at the right edge covers {NWELL}, not 3.460 to 7.110 um",
    ]


# ----------------------------------------------------------------------
# One edge moved at one side
# ----------------------------------------------------------------------
def moved_edge(tap, folder, layers, layer, y, end, side, shift):
    moved = round(y + shift, 6)
    x1, x2 = span(tap, layers, layer, side)
    box = (x1, min(y, moved), x2, max(y, moved))
    grows = (end == "top") == (shift > 0)
    return edited(tap, folder, layers, layer, add=[box] if grows else [], cut=[] if grows else [box]), moved


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("shift", [STEP, -STEP], ids=["up", "down"])
@pytest.mark.parametrize("layer, y, end", EDGES, ids=[f"{layer}-{y}-{end}" for layer, y, end in EDGES])
def test_edge_moved(tap, tmp_path, template, layers, layer, y, end, side, shift):
    path, moved = moved_edge(tap, tmp_path, layers, layer, y, end, side, shift)
    found = gds_faults(path, template, layers)
    assert len(found) == 1, found
    have = found[0].split(", not ")[0]
    assert have.startswith(f"HVTAP: {layer} at the {side} edge covers ")
    assert f"{moved:.3f}" in have


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("shift", [UNIT, -UNIT], ids=["up", "down"])
def test_nwell_bottom_moved_one_unit(tap, tmp_path, template, layers, side, shift):
    path, moved = moved_edge(tap, tmp_path, layers, "NWell", 3.36, "bottom", side, shift)
    assert gds_faults(path, template, layers) == [
        f"HVTAP: NWell at the {side} edge covers {moved:.3f} to 7.110 um, not {NWELL}"]


def test_tap_pair_notch(tap, tmp_path, template, layers):
    path = edited(tap, tmp_path, layers, "NWell", cut=[(-FAR, 3.36, 0.48 + FAR, 3.46)])
    assert gds_faults(path, template, layers) == [
        f"HVTAP: NWell at the left edge covers 3.460 to 7.110 um, not {NWELL}",
        f"HVTAP: NWell at the right edge covers 3.460 to 7.110 um, not {NWELL}",
    ]


# ----------------------------------------------------------------------
# Missing, split and stray shapes
# ----------------------------------------------------------------------
@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("layer", LAYERS)
def test_layer_missing_at_one_side(tap, tmp_path, template, layers, layer, side):
    x1, x2 = span(tap, layers, layer, side)
    path = edited(tap, tmp_path, layers, layer, cut=[(x1, -FAR, x2, 6.72 + FAR)])
    found = gds_faults(path, template, layers)
    assert len(found) == 1, found
    assert found[0].startswith(f"HVTAP: {layer} at the {side} edge covers nothing, not ")


def test_layer_missing_from_the_cell(tap, tmp_path, template, layers):
    path = edited(tap, tmp_path, layers, "NWell", cut=[(-FAR, -FAR, 0.48 + FAR, 6.72 + FAR)])
    assert gds_faults(path, template, layers) == [
        f"HVTAP: NWell at the left edge covers nothing, not {NWELL}",
        f"HVTAP: NWell at the right edge covers nothing, not {NWELL}",
    ]


def test_layer_one_unit_short_of_the_edge(tap, tmp_path, template, layers):
    path = edited(tap, tmp_path, layers, "DigiBnd", cut=[(-FAR, -FAR, UNIT, 6.72 + FAR)])
    assert gds_faults(path, template, layers) == [
        "HVTAP: DigiBnd at the left edge covers nothing, not 0.000 to 6.720 um"]


def test_gap_in_a_band(tap, tmp_path, template, layers):
    path = edited(tap, tmp_path, layers, "NWell", cut=[(-FAR, 5.0, 0.24, 5.1)])
    assert gds_faults(path, template, layers) == [
        f"HVTAP: NWell at the left edge covers 3.360 to 5.000 and 5.100 to 7.110 um, not {NWELL}"]


def test_stray_shape_at_the_edge(tap, tmp_path, template, layers):
    path = edited(tap, tmp_path, layers, "pSD", add=[(0.40, 1.0, 0.48, 1.2)])
    assert gds_faults(path, template, layers) == [
        "HVTAP: pSD at the right edge covers -0.330 to 0.330 and 1.000 to 1.200 and 3.270 to 6.540 um, "
        "not -0.330 to 0.330 and 3.270 to 6.540 um"]


def test_stray_shape_one_unit_from_the_edge(tap, tmp_path, template, layers):
    path = edited(tap, tmp_path, layers, "pSD", add=[(0.40, 1.0, 0.48 - UNIT, 1.2)])
    assert gds_faults(path, template, layers) == []


# The body of the cell at its edge decides the abutment, so a notch under
# an intact overhang is found, as is an overhang off the band
@pytest.mark.parametrize("add, cut, fault", [
    ([], [(0.0, 3.36, 0.24, 3.46)], f"NWell at the left edge covers 3.460 to 7.110 um, not {NWELL}"),
    ([], [(-FAR, 3.36, 0.0, 3.46)], f"NWell just past the left edge covers 3.460 to 7.110 um, not {NWELL}"),
    ([(0.48, 7.11, 0.48 + FAR, 7.115)], [], f"NWell just past the right edge covers 3.360 to 7.115 um, not {NWELL}"),
], ids=["body-cut", "overhang-cut", "overhang-grown"])
def test_overhang_and_body_apart(tap, tmp_path, template, layers, add, cut, fault):
    path = edited(tap, tmp_path, layers, "NWell", add=add, cut=cut)
    assert gds_faults(path, template, layers) == [f"HVTAP: {fault}"]


def test_overhang_holds_every_band_or_none(tap, tmp_path, template, layers):
    vss = (-0.2, -0.22, 0.0, 0.22)
    path = edited(tap, tmp_path, layers, "Metal1", add=[vss])
    assert gds_faults(path, template, layers) == [
        "HVTAP: Metal1 just past the left edge covers -0.220 to 0.220 um, not -0.220 to 0.220 and 6.500 to 6.940 um"]
    path = edited(tap, tmp_path, layers, "Metal1", add=[vss, (-0.2, 6.50, 0.0, 6.94)])
    assert gds_faults(path, template, layers) == []


# ----------------------------------------------------------------------
# Unreadable cells
# ----------------------------------------------------------------------
def test_unreadable_gds(tap, tmp_path):
    missing = tmp_path / "none.gds"
    with pytest.raises(VorsaError) as caught:
        read_gds(missing)
    assert one_line(caught) == f"GDS {missing} not found"

    data = tap.read_bytes()
    truncated = tmp_path / "HVTAP.gds"
    truncated.write_bytes(data[:len(data) // 2])
    for path in (CASES / "edges" / "garbled.gds", truncated):
        with pytest.raises(VorsaError) as caught:
            read_gds(path)
        assert one_line(caught).startswith(f"{path}: not a readable GDS (")


# ----------------------------------------------------------------------
# The canvas and the cell build
# ----------------------------------------------------------------------
def test_canvas_frame_meets_the_template(template, layers):
    canvas = Canvas("PROBE", 4, template, layers)
    canvas.frame()
    canvas.check()
    canvas.rect("ThickGateOx", 1.0, 7.17, 1.92, 7.175)
    with pytest.raises(VorsaError) as caught:
        canvas.check()
    assert one_line(caught) == "PROBE: ThickGateOx at the right edge covers -0.450 to 7.175 um, not -0.450 to 7.170 um"


def notched_tap(canvas, gds, method):
    canvas.frame()
    shapes = canvas.cell.shapes(canvas.index["NWell"])
    region = db.Region(shapes) - db.Region(db.DBox(-FAR, 3.36, 0.48 + FAR, 3.46).to_itype(canvas.layout.dbu))
    shapes.clear()
    shapes.insert(region)


def test_build_writes_a_tap(tmp_path, template, layers):
    with Outputs() as outputs:
        build.build_layout("HVTAP", template, layers, outputs, tmp_path)
    assert gds_faults(tmp_path / "gds" / "HVTAP.gds", template, layers) == []


def test_build_refuses_a_notched_tap(tmp_path, monkeypatch, template, layers):
    monkeypatch.setattr(hvtap, "draw", notched_tap)
    with pytest.raises(VorsaError) as caught:
        with Outputs() as outputs:
            build.build_layout("HVTAP", template, layers, outputs, tmp_path)
    assert one_line(caught) == f"HVTAP: NWell at the left edge covers 3.460 to 7.110 um, not {NWELL}"
    assert not (tmp_path / "gds").exists()
