# ----------------------------------------------------------------------
# test_access.py        Pin access and side margins
# ----------------------------------------------------------------------
import re

import klayout.db as db
import pytest

from vorsa import tech, template
from vorsa.errors import VorsaError
from vorsa.layout import access
from vorsa.layout.base import Canvas

DBU = 0.001
TRACK = 0.72


def box(x1, y1, x2, y2):
    return db.Box(*(int(round(value / DBU)) for value in (x1, y1, x2, y2)))


# ----------------------------------------------------------------------
# Via1 on a Metal2 track
# ----------------------------------------------------------------------
# Via1 0.19 um with 0.01 um on two sides and 0.05 um endcaps on the others
@pytest.mark.parametrize("shape, tracks", [
    ((0.615, 0.0, 0.825, 1.0), [TRACK]),     # 0.21 wide, exact fit
    ((0.620, 0.0, 0.820, 1.0), []),          # 0.20 wide
    ((0.616, 0.0, 0.826, 1.0), []),          # 0.21 wide, off centre by 1 nm
    ((0.615, 0.0, 0.825, 0.290), [TRACK]),   # 0.29 tall, exact endcaps
    ((0.615, 0.0, 0.825, 0.289), []),        # 0.289 tall
    ((0.575, 0.0, 0.865, 0.210), [TRACK]),   # turned: endcaps left and right
    ((0.576, 0.0, 0.865, 0.210), []),        # turned, 1 nm short
    ((0.100, 0.0, 0.300, 1.0), []),          # on no track
], ids=["exact", "narrow", "off", "tall", "short", "turned", "turned-short", "away"])
def test_via_tracks(shape, tracks):
    assert access.via_tracks(box(*shape), [TRACK], DBU) == tracks


def test_via_tracks_in_the_wide_part_of_a_pin():
    narrow = box(0.66, 0.0, 0.78, 2.0)
    wide = box(0.60, 1.0, 0.84, 1.5)
    assert access.via_tracks([narrow, wide], [TRACK], DBU) == [TRACK]
    assert access.via_tracks([narrow], [TRACK], DBU) == []


def test_via_tracks_of_nothing():
    assert access.via_tracks(db.Region(), [TRACK], DBU) == []


# ----------------------------------------------------------------------
# Wires near the side edges
# ----------------------------------------------------------------------
SPACE = tech.rule("M1.b")
MARGIN = SPACE / 2
WIDTH = 1.92


@pytest.mark.parametrize("x1, x2, faults", [
    (MARGIN, 0.5, 0),
    (MARGIN - DBU, 0.5, 1),
    (1.0, WIDTH - MARGIN, 0),
    (1.0, WIDTH - MARGIN + DBU, 1),
], ids=["left-at", "left-past", "right-at", "right-past"])
def test_side_faults(x1, x2, faults):
    wire = box(x1, 1.0, x2, 2.0)
    assert len(access.side_faults([wire], WIDTH, 6.72, [], SPACE, DBU)) == faults


def test_side_faults_leave_the_rails():
    rail = box(0.0, -0.22, WIDTH, 0.22)
    strip = box(0.2, 0.22, 0.46, 1.6)
    assert access.side_faults([rail, strip], WIDTH, 6.72, [rail], SPACE, DBU) == []
    assert len(access.side_faults([rail, strip], WIDTH, 6.72, [], SPACE, DBU)) == 2


# ----------------------------------------------------------------------
# The canvas refuses a cell that breaks either
# ----------------------------------------------------------------------
@pytest.fixture
def canvas():
    return Canvas("PROBE", 4, template.load(), tech.layers())


def test_canvas_refuses_a_narrow_pin(canvas, tmp_path):
    canvas.frame()
    canvas.pin("A", 0.64, 2.0, 0.80, 3.0)
    with pytest.raises(VorsaError, match="pin A"):
        canvas.write(tmp_path / "probe.gds")
    assert not (tmp_path / "probe.gds").exists()


@pytest.mark.parametrize("layer, x1, x2, rule", [
    ("Metal1", 1.80, 1.92, "M1.b"),
    ("Metal2", 0.10, 0.30, "M2.b"),
], ids=["metal1", "metal2"])
def test_canvas_refuses_a_wire_at_the_side(canvas, tmp_path, layer, x1, x2, rule):
    canvas.frame()
    canvas.pin("A", 0.615, 2.0, 0.825, 3.0)
    canvas.rect(layer, x1, 2.0, x2, 3.0)
    with pytest.raises(VorsaError, match=rf"{re.escape(rule)} of a side edge"):
        canvas.write(tmp_path / "probe.gds")
    assert not (tmp_path / "probe.gds").exists()


def test_canvas_writes_a_good_cell(canvas, tmp_path):
    canvas.frame()
    canvas.pin("A", 0.615, 2.0, 0.825, 3.0)
    assert canvas.write(tmp_path / "probe.gds").exists()
