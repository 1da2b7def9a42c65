# ----------------------------------------------------------------------
# test_views.py         LEF, CDL and Liberty views of built cells
# ----------------------------------------------------------------------
import re

import klayout.db as db
import pytest

from vorsa import tech, template
from vorsa.cells import Cell, Supply
from vorsa.errors import VorsaError
from vorsa.views import lef

CELLS = ("HVINV_X1", "HVTAP")
MODELS = {"sg13_hv_nmos", "sg13_hv_pmos"}


@pytest.fixture(scope="session")
def built(vorsa, tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    run = vorsa("cell", *CELLS, "--build", folder)
    assert run.returncode == 0, run.stderr
    return folder


def lef_size(path):
    match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", path.read_text(), re.M)
    return float(match.group(1)), float(match.group(2))


def lef_pins(text):
    return re.findall(r"^\s*PIN\s+(\S+)\s*$", text, re.M)


def cdl_ports(path):
    match = re.search(r"^\.SUBCKT\s+\S+\s+(.*)$", path.read_text(), re.M | re.I)
    return match.group(1).split()


def cdl_models(path):
    return {line.split()[5] for line in path.read_text().splitlines() if line[:1].upper() == "M"}


def liberty_areas(path):
    """Area of each cell group, in file order."""
    return re.findall(r"^\s*cell\s*\(\s*(\S+?)\s*\)\s*\{\s*area\s*:\s*(\S+)\s*;", path.read_text(), re.M)


# ----------------------------------------------------------------------
# Built views
# ----------------------------------------------------------------------
@pytest.mark.parametrize("name", CELLS)
def test_lef_size_on_grid(built, name):
    loaded = template.load()
    width, height = lef_size(built / "lef" / f"{name}.lef")
    sites = width / loaded.site_width_um
    assert height == pytest.approx(loaded.row_height_um, abs=1e-9)
    assert sites >= 1 and sites == pytest.approx(round(sites), abs=1e-9)


def test_committed_lef_matches_build(built, root):
    paths = sorted((built / "lef").glob("*.lef"))
    assert len(paths) == len(CELLS) + 1
    for path in paths:
        assert (root / "lef" / path.name).read_text() == path.read_text(), path.name


def test_committed_cdl_models(root):
    paths = sorted((root / "cdl").glob("*.cdl"))
    assert paths
    for path in paths:
        assert cdl_models(path) <= MODELS, path.name


@pytest.mark.parametrize("name", CELLS)
def test_cdl_ports_follow_lef_pins(built, name):
    assert cdl_ports(built / "cdl" / f"{name}.cdl") == lef_pins((built / "lef" / f"{name}.lef").read_text())


def test_liberty_area_from_lef(built):
    paths = sorted((built / "lib").glob("*.lib"))
    assert paths
    for path in paths:
        groups = liberty_areas(path)
        assert sorted(name for name, _ in groups) == sorted(CELLS), path.name
        for name, area in groups:
            width, height = lef_size(built / "lef" / f"{name}.lef")
            assert float(area) == pytest.approx(width * height, abs=1e-4), f"{path.name} {name}"


# ----------------------------------------------------------------------
# LEF writer faults
# ----------------------------------------------------------------------
@pytest.fixture
def probe(tmp_path):
    """Write a one-cell GDS of Metal1 boxes and Metal1 labels; return its path."""
    layers = tech.layers()

    def write(boxes, labels):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell("PROBE")
        metal = layout.layer(*layers["Metal1"])
        text = layout.layer(*layers["Metal1.text"])
        for x1, y1, x2, y2 in boxes:
            cell.shapes(metal).insert(db.Box(x1, y1, x2, y2))
        for label, x, y in labels:
            cell.shapes(text).insert(db.Text(label, db.Trans(x, y)))
        path = tmp_path / "probe.gds"
        layout.write(str(path))
        return path

    return write


PROBE = Cell("PROBE", "label probe", pins=[],
             supplies=[Supply("VDD", "primary_power"), Supply("VSS", "primary_ground")])
RAILS = [(0, -220, 480, 220), (0, 6500, 480, 6940)]           # nm, one site wide


def macro(gds):
    return lef.macro(PROBE, gds, tech.layers(), template.load(), 0.48)


def test_labels_on_their_rails(probe):
    abstract = macro(probe(RAILS, [("VSS", 240, 0), ("VDD", 240, 6720)]))
    assert lef_pins(abstract) == ["VDD", "VSS"]


def test_label_off_metal(probe):
    with pytest.raises(VorsaError, match="VDD"):
        macro(probe(RAILS, [("VSS", 240, 0), ("VDD", 240, 3360)]))


@pytest.mark.parametrize("labels", [[("VSS", 240, 0)], [("VSS", 240, 0), ("VDDR", 240, 6720)]],
                         ids=["missing", "renamed"])
def test_labels_differ_from_ports(probe, labels):
    with pytest.raises(VorsaError, match="ports"):
        macro(probe(RAILS, labels))


def test_two_labels_on_one_rail(probe):
    with pytest.raises(VorsaError):
        macro(probe(RAILS, [("VSS", 100, 0), ("VDD", 380, 0)]))
