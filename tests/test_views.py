# ----------------------------------------------------------------------
# test_views.py         LEF writer on faulty GDS
# ----------------------------------------------------------------------
import re

import klayout.db as db
import pytest

from vorsa import tech, template
from vorsa.cells import Cell, Supply
from vorsa.errors import VorsaError
from vorsa.views import lef


def lef_pins(text):
    return re.findall(r"^\s*PIN\s+(\S+)\s*$", text, re.M)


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
