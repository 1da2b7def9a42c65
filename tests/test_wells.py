# ----------------------------------------------------------------------
# test_wells.py         NW.b1 between NWells of different nets
# ----------------------------------------------------------------------
import klayout.db as db
import pytest

from vorsa import cells, tech, wells
from vorsa.errors import VorsaError

from conftest import CASES, built, one_line, write_gds

CELL  = "WELLS"
STEP  = 0.005                   # um, the layout grid
RULE  = 1.80                    # um, NW.b1
WIDTH = 3.0                     # um, of each synthetic well
TALL  = 2.0
TWO   = CASES / "wells_two.spice"
ONE   = CASES / "wells_one.spice"


# ----------------------------------------------------------------------
# Synthetic layouts
# ----------------------------------------------------------------------
def well(net, x, y, width=WIDTH, height=TALL, tie=True, label=True, pmos=True):
    """Shapes and labels of an NWell from (x, y) with a labelled tie at its lower left
    and a PMOS beside it."""
    shapes = [("NWell", x, y, x + width, y + height)]
    labels = []
    if tie:
        shapes += [("Activ", x + 0.4, y + 0.4, x + 0.8, y + 0.8),
                   ("Cont", x + 0.52, y + 0.52, x + 0.68, y + 0.68),
                   ("Metal1", x + 0.4, y + 0.4, x + 0.8, y + 0.8)]
        if label:
            labels.append(("Metal1.text", net, x + 0.6, y + 0.6))
    if pmos:
        shapes += [("Activ", x + 1.2, y + 0.4, x + 2.6, y + 1.4),
                   ("GatPoly", x + 1.7, y + 0.2, x + 2.1, y + 1.6),
                   ("pSD", x + 1.0, y + 0.2, x + 2.8, y + 1.6)]
    return shapes, labels


def wired(x, y):
    """Source of a well's PMOS tied to its tie, and a drain contact with Metal1
    down to y = -1.0 um."""
    return [("Cont", x + 1.3, y + 0.5, x + 1.46, y + 0.66),
            ("Metal1", x + 0.4, y + 0.4, x + 1.6, y + 0.8),
            ("Cont", x + 2.3, y + 0.5, x + 2.46, y + 0.66),
            ("Metal1", x + 2.2, -1.0, x + 2.6, y + 0.8)]


def layout(path, layers, *parts):
    shapes = [shape for part_shapes, _ in parts for shape in part_shapes]
    labels = [label for _, part_labels in parts for label in part_labels]
    return write_gds(path, layers, shapes, labels, CELL)


def faults(path, layers, netlist=TWO):
    return wells.gap_faults(path, CELL, netlist, layers)


# ----------------------------------------------------------------------
# Gap at the limit
# ----------------------------------------------------------------------
@pytest.mark.parametrize("gap, failing", [(RULE, False), (RULE - STEP, True)], ids=["at-rule", "one-step-under"])
@pytest.mark.parametrize("axis", ["x", "y"])
def test_gap_at_rule(tmp_path, layers, gap, failing, axis):
    x, y = (WIDTH + gap, 0.0) if axis == "x" else (0.0, TALL + gap)
    path = layout(tmp_path / "gap.gds", layers, well("VDD", 0, 0), well("VDDR", x, y))
    found = faults(path, layers)
    if not failing:
        assert found == []
        return
    fault, = found
    assert fault.nets == ("VDD", "VDDR")
    assert fault.gap_um == pytest.approx(RULE - STEP, abs=1e-4)


@pytest.mark.parametrize("gap, failing", [(RULE, False), (RULE - STEP, True)], ids=["at-rule", "one-step-under"])
def test_gap_from_labels_alone(tmp_path, layers, gap, failing):
    # vorsa cell checks before any netlist exists
    path = layout(tmp_path / "gap.gds", layers, well("VDD", 0, 0), well("VDDR", WIDTH + gap, 0.0))
    assert bool(faults(path, layers, None)) == failing


def test_labels_alone_still_need_a_net_for_each_well(tmp_path, layers):
    bare = ([("NWell", WIDTH + 3.0, 0.0, 2 * WIDTH + 3.0, TALL)], [])
    path = layout(tmp_path / "bare.gds", layers, well("VDD", 0, 0), bare)
    with pytest.raises(VorsaError, match="reaches no pin label"):
        faults(path, layers, None)


@pytest.mark.parametrize("offset, failing", [(1.28, False), (1.27, True)], ids=["1.810-um", "1.796-um"])
def test_gap_across_corners(tmp_path, layers, offset, failing):
    path = layout(tmp_path / "corner.gds", layers, well("VDD", 0, 0), well("VDDR", WIDTH + offset, TALL + offset))
    found = faults(path, layers)
    assert bool(found) == failing
    if failing:
        assert found[0].gap_um == pytest.approx(offset * 2 ** 0.5, abs=1e-4)
        assert (found[0].x_um, found[0].y_um) == pytest.approx((WIDTH + offset / 2, TALL + offset / 2), abs=1e-3)


def test_one_net_apart(tmp_path, layers):
    path = layout(tmp_path / "same.gds", layers, well("VDD", 0, 0), well("VDD", WIDTH + 1.0, 0))
    assert faults(path, layers, ONE) == []


def test_channels_join_no_nets(tmp_path, layers):
    """Two PMOS drains on one strap leave the two wells on their own nets."""
    gap = 1.2
    right = WIDTH + gap
    strap = ([("Metal1", 2.2, -1.0, right + 2.6, -0.6)] + wired(0, 0) + wired(right, 0), [])
    path = layout(tmp_path / "strap.gds", layers, well("VDD", 0, 0), well("VDDR", right, 0), strap)
    fault, = faults(path, layers)
    assert fault.nets == ("VDD", "VDDR")
    assert fault.gap_um == pytest.approx(gap, abs=1e-4)


# ----------------------------------------------------------------------
# Least gap
# ----------------------------------------------------------------------
def ring(left_gap, right_gap):
    """A VDD well around three sides of a VDDR island, 2.0 um above it."""
    island = WIDTH + left_gap
    right = island + WIDTH + right_gap
    top = TALL + 2.0
    shapes, labels = well("VDD", 0, 0, height=top + 1.0)
    shapes += [("NWell", right, 0, right + WIDTH, top + 1.0), ("NWell", 0, top, right + WIDTH, top + 1.0)]
    return (shapes, labels), well("VDDR", island, 0)


@pytest.mark.parametrize("left_gap, right_gap", [(1.2, 1.5), (1.5, 1.2)], ids=["left-least", "right-least"])
def test_least_of_two_sides(tmp_path, layers, left_gap, right_gap):
    path = layout(tmp_path / "ring.gds", layers, *ring(left_gap, right_gap))
    fault, = faults(path, layers)
    assert fault.gap_um == pytest.approx(1.2, abs=1e-4)
    side = WIDTH + 0.6 if left_gap < right_gap else 2 * WIDTH + left_gap + 0.6
    assert fault.x_um == pytest.approx(side, abs=1e-3)


@pytest.mark.parametrize("left_gap, right_gap", [(1.2, 1.5), (1.5, 1.2)], ids=["left-least", "right-least"])
def test_least_first(tmp_path, layers, left_gap, right_gap):
    island = WIDTH + left_gap
    path = layout(tmp_path / "two.gds", layers, well("VDD", 0, 0), well("VDDR", island, 0),
                  well("VDD", island + WIDTH + right_gap, 0))
    found = faults(path, layers)
    assert [fault.gap_um for fault in found] == pytest.approx([1.2, 1.5], abs=1e-4)
    assert (found[0].x_um < island) == (left_gap < right_gap)


def test_check_names_the_least(tmp_path, layers):
    path = layout(tmp_path / "two.gds", layers, well("VDD", 0, 0), well("VDDR", WIDTH + 1.5, 0),
                  well("VDD", 2 * WIDTH + 2.7, 0))
    with pytest.raises(VorsaError, match=r"NWells of VDD and VDDR lie 1\.200 um apart .* under NW\.b1 "
                                         r"\(1\.80 um\) \(1 more\)") as caught:
        wells.check(CELL, path, TWO, layers)
    assert str(path) in one_line(caught)


def test_check_passes(tmp_path, layers):
    path = layout(tmp_path / "clear.gds", layers, well("VDD", 0, 0), well("VDDR", WIDTH + RULE, 0))
    wells.check(CELL, path, TWO, layers)


# ----------------------------------------------------------------------
# Nets that cannot be told
# ----------------------------------------------------------------------
@pytest.mark.parametrize("part, message", [
    (well("VDDR", 5.0, 0, tie=False), "reaches no pin label"),
    (well("VDDR", 5.0, 0, label=False), "reaches no pin label"),
    ((well("VDDR", 5.0, 0)[0], [("Metal1.text", "VDDR", 5.6, 0.6), ("Metal1.text", "VSS", 5.7, 0.7)]),
     "joins VDDR and VSS"),
], ids=["no-tie", "no-label", "two-labels"])
def test_net_not_told(tmp_path, layers, part, message):
    path = layout(tmp_path / "untold.gds", layers, well("VDD", 0, 0), part)
    with pytest.raises(VorsaError, match=message) as caught:
        faults(path, layers)
    assert "NWell at (5.000, 0.000) to (8.000, 2.000) um" in one_line(caught)


def test_netlist_disagrees(tmp_path, layers):
    path = layout(tmp_path / "gap.gds", layers, well("VDD", 0, 0), well("VDDR", WIDTH + RULE, 0))
    with pytest.raises(VorsaError, match=r"puts PMOS bodies on VDD, but the PMOS of .* sit in NWells of VDD, VDDR"):
        faults(path, layers, ONE)


def test_well_without_pmos(tmp_path, layers):
    """A tie well holds no PMOS, so the netlist needs no body on its net."""
    path = layout(tmp_path / "tie.gds", layers, well("VDD", 0, 0), well("VDDR", WIDTH + 1.2, 0, pmos=False))
    fault, = faults(path, layers, ONE)
    assert fault.gap_um == pytest.approx(1.2, abs=1e-4)


# ----------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------
@pytest.fixture
def clean(tmp_path, layers):
    return layout(tmp_path / "clean.gds", layers, well("VDD", 0, 0), well("VDDR", WIDTH + RULE, 0))


@pytest.mark.parametrize("gds, netlist, message", [
    ("missing.gds", TWO, "not found"),
    (CASES / "wells_garbled.gds", TWO, "not a readable GDS"),
    (None, CASES / "wells_missing.spice", "not found"),
    (None, CASES / "wells_garbled.spice", "no .subckt WELLS"),
    (None, CASES / "wells_missing_ends.spice", "has no .ends"),
    (None, CASES / "wells_three_nets.spice", "PMOS X0 has 3 nets"),
], ids=["gds-missing", "gds-garbled", "netlist-missing", "netlist-garbled", "netlist-cut", "netlist-no-bulk"])
def test_bad_input(tmp_path, layers, clean, gds, netlist, message):
    path = clean if gds is None else tmp_path / gds if isinstance(gds, str) else gds
    with pytest.raises(VorsaError, match=message) as caught:
        wells.gap_faults(path, CELL, netlist, layers)
    one_line(caught)


def test_other_cell(clean, layers):
    with pytest.raises(VorsaError, match="no cell OTHER"):
        wells.gap_faults(clean, "OTHER", TWO, layers)


def test_unnamed_layer(tmp_path, layers):
    extra = dict(layers, Stray=(50, 0))
    path = write_gds(tmp_path / "stray.gds", extra, [("Stray", 0, 0, 1, 1)] + well("VDD", 2, 0)[0], cell=CELL)
    with pytest.raises(VorsaError, match="layer 50/0 has no name"):
        faults(path, layers, ONE)


def test_untraced_conductor(tmp_path, layers):
    extra = dict(layers, Metal4=(50, 0))
    path = write_gds(tmp_path / "metal4.gds", extra, [("Metal4", 0, 0, 1, 1)] + well("VDD", 2, 0)[0], cell=CELL)
    with pytest.raises(VorsaError, match="Metal4 is drawn, and the well trace does not follow it"):
        faults(path, extra, ONE)


# ----------------------------------------------------------------------
# Circuit tables and the built retention flip-flop
# ----------------------------------------------------------------------
def test_body_nets():
    assert wells.body_nets(cells.get("HVRETDFF_X1")) == ("VDD", "VDDR")
    assert wells.body_nets(cells.get("HVINV_X1")) == ("VDD",)


def island_moved(source, target, layers, gap):
    """Copy of a built HVRETDFF_X1 whose VDDR island reaches to gap from the row's NWell on its left."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.cell("HVRETDFF_X1")
    shapes = top.shapes(layout.layer(*layers["NWell"]))
    pieces = sorted(db.Region(shapes).merged().each(), key=lambda piece: piece.area())
    island, row = pieces[0].bbox(), pieces[-1]
    edge = max(e.p1.x for e in row.each_edge()
               if e.p1.x == e.p2.x and e.p1.x < island.left and min(e.p1.y, e.p2.y) < island.top)
    shapes.insert(db.Box(edge + round(gap / layout.dbu), island.bottom, island.left, island.top))
    layout.write(str(target))
    return target


def test_built_retention(layers):
    found = wells.gap_faults(built("gds", "HVRETDFF_X1.gds"), "HVRETDFF_X1",
                             built("extracted", "HVRETDFF_X1.spice"), layers)
    assert found == []


@pytest.mark.parametrize("gap, failing", [(1.2, True), (RULE - STEP, True), (RULE, False)],
                         ids=["1.2-um", "one-step-under", "at-rule"])
def test_built_retention_moved(tmp_path, layers, gap, failing):
    path = island_moved(built("gds", "HVRETDFF_X1.gds"), tmp_path / "HVRETDFF_X1.gds", layers, gap)
    found = wells.gap_faults(path, "HVRETDFF_X1", built("extracted", "HVRETDFF_X1.spice"), layers)
    if not failing:
        assert found == []
        return
    fault, = found
    assert fault.nets == ("VDD", "VDDR")
    assert fault.gap_um == pytest.approx(gap, abs=1e-4)
