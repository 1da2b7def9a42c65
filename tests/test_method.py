# ----------------------------------------------------------------------
# test_method.py        Layout method measured on GDS and netlist
# ----------------------------------------------------------------------
from dataclasses import replace

import klayout.db as db
import pytest

from vorsa import method, tech
from vorsa.cells import Cell, Device, Resistor
from vorsa.cells import hvhdr_x8 as table
from vorsa.errors import VorsaError

from conftest import agrees, built, one_line, signoff_run, spice_value, wiring, write_gds

SOURCE, DRAIN = "VDD", "VDDV"
HEIGHT    = 2.0                 # um, Activ strip across the gates
GATE      = 0.4                 # um, gate length
DIFFUSION = 0.6                 # um, between gates
CONTACT   = 0.16                # um, Cnt.a
ROWS      = (0.3, 0.65, 1.0, 1.35, 1.7)    # contact centres, 0.35 um apart

# Zero-bias junction capacitance of the HV devices at typical, from the
# kit's sg13g2_moshv_parm.lib (cjorbot, cjorsti, cjorgat) with the factors
# of 1.0 in section mos_tt of cornerMOShv.lib
PMOS_BOTTOM = 0.8095            # fF/um2
PMOS_STI    = 0.042583          # fF/um
PMOS_GATE   = 0.031             # fF/um
NMOS_BOTTOM = 0.85856           # fF/um2
NMOS_STI    = 0.024557          # fF/um
NMOS_GATE   = 0.013846          # fF/um


# ----------------------------------------------------------------------
# Synthetic layouts
# ----------------------------------------------------------------------
def diffusion_shapes(left, right, net, rows=ROWS, shift=0.0):
    """Contacts, Metal1 and its label over one diffusion from left to right."""
    middle = (left + right) / 2 + shift
    shapes = [("Cont", middle - CONTACT / 2, y - CONTACT / 2, middle + CONTACT / 2, y + CONTACT / 2) for y in rows]
    shapes.append(("Metal1", left, 0.0, right, HEIGHT))
    labels = [("Metal1.text", net, (left + right) / 2, HEIGHT / 2)] if net else []
    return shapes, labels


def strip(path, layers, nets, rows=None, shifts=None, labels=None):
    """One Activ strip of diffusions on nets with vertical gates between them.
    rows and shifts map a diffusion's index to its contact centres (y) and to a
    sideways shift of its contact column; labels maps an index to extra labels."""
    rows, shifts, labels = rows or {}, shifts or {}, labels or {}
    shapes, texts, x = [], [], 0.0
    for at, net in enumerate(nets):
        if at:
            shapes.append(("GatPoly", x, -0.3, x + GATE, HEIGHT + 0.3))
            x += GATE
        more, words = diffusion_shapes(x, x + DIFFUSION, net, rows.get(at, ROWS), shifts.get(at, 0.0))
        shapes += more
        texts += words + [("Metal1.text", extra, x + DIFFUSION / 2, HEIGHT / 4) for extra in labels.get(at, ())]
        x += DIFFUSION
    shapes.append(("Activ", 0.0, 0.0, x, HEIGHT))
    return write_gds(path, layers, shapes, texts)


def measured(path, layers, cell="STRIP"):
    return method.layout(path, cell, DRAIN, (SOURCE,), layers)


def test_strip_by_hand(tmp_path, layers):
    found = measured(strip(tmp_path / "strip.gds", layers, [SOURCE, DRAIN, SOURCE, DRAIN, SOURCE]), layers)
    assert [drain.x_um for drain in found.drains] == pytest.approx([1.3, 3.3])
    assert found.area_um2 == pytest.approx(2 * DIFFUSION * HEIGHT)
    assert found.perimeter_um == pytest.approx(2 * 2 * (DIFFUSION + HEIGHT))
    assert found.gate_edge_um == pytest.approx(2 * 2 * HEIGHT)
    assert [drain.contacts for drain in found.drains] == [5, 5]
    assert found.pitch_um == pytest.approx(0.35)
    assert found.spread_um == 0 and found.even
    # contact centred in 0.6 um: (0.6 - 0.16) / 2
    assert found.contact_gate_um == pytest.approx(0.22)
    assert found.sequences == ((SOURCE, DRAIN, SOURCE, DRAIN, SOURCE),)
    assert found.interleaved


def test_strip_placed_in_the_cell(tmp_path, layers):
    # the strip drawn in a child cell and placed 5 um to the right
    layout = db.Layout()
    layout.read(str(strip(tmp_path / "child.gds", layers, [SOURCE, DRAIN, SOURCE, DRAIN, SOURCE])))
    child = layout.cell("STRIP")
    child.name = "CHILD"
    layout.create_cell("STRIP").insert(db.DCellInstArray(child.cell_index(), db.DTrans(5.0, 0.0)))
    path = tmp_path / "placed.gds"
    layout.write(str(path))

    found = measured(path, layers)
    assert [drain.x_um for drain in found.drains] == pytest.approx([6.3, 8.3])
    assert found.area_um2 == pytest.approx(2 * DIFFUSION * HEIGHT)
    assert found.contact_gate_um == pytest.approx(0.22)
    assert found.sequences == ((SOURCE, DRAIN, SOURCE, DRAIN, SOURCE),)


# ----------------------------------------------------------------------
# Even spacing
# ----------------------------------------------------------------------
@pytest.mark.parametrize("extra, even", [(0.004, True), (0.005, True), (0.006, False)],
                         ids=["inside", "at", "past"])
def test_spread_at_one_grid_step(tmp_path, layers, extra, even):
    rows = {1: (0.3, 0.65, 1.0, round(1.35 + extra, 4))}
    found = measured(strip(tmp_path / "strip.gds", layers, [SOURCE, DRAIN, SOURCE], rows), layers)
    assert found.spread_um == pytest.approx(extra)
    assert found.pitch_um == pytest.approx((1.05 + extra) / 3)
    assert found.even is even


@pytest.mark.parametrize("uneven", [1, 3], ids=["first", "second"])
def test_greatest_spread_either_order(tmp_path, layers, uneven):
    rows = {uneven: (0.3, 0.65, 1.0, 1.356)}
    found = measured(strip(tmp_path / "strip.gds", layers, [SOURCE, DRAIN, SOURCE, DRAIN, SOURCE], rows), layers)
    assert [drain.spread_um for drain in found.drains] == pytest.approx([0.006, 0.0] if uneven == 1 else [0.0, 0.006])
    assert found.spread_um == pytest.approx(0.006)
    assert not found.even


# ----------------------------------------------------------------------
# Drain contact to gate
# ----------------------------------------------------------------------
@pytest.mark.parametrize("shift", [-0.05, 0.05], ids=["left", "right"])
def test_nearer_gate_either_side(tmp_path, layers, shift):
    found = measured(strip(tmp_path / "strip.gds", layers, [SOURCE, DRAIN, SOURCE], shifts={1: shift}), layers)
    assert found.contact_gate_um == pytest.approx(0.22 - 0.05)


@pytest.mark.parametrize("nearer", [1, 3], ids=["first", "second"])
def test_least_distance_either_order(tmp_path, layers, nearer):
    path = strip(tmp_path / "strip.gds", layers, [SOURCE, DRAIN, SOURCE, DRAIN, SOURCE], shifts={nearer: 0.07})
    found = measured(path, layers)
    assert sorted(drain.contact_gate_um for drain in found.drains) == pytest.approx([0.15, 0.22])
    assert found.drains[0 if nearer == 1 else 1].contact_gate_um == pytest.approx(0.15)
    assert found.contact_gate_um == pytest.approx(0.15)


def test_least_distance_is_diagonal(tmp_path, layers):
    # the drain Activ rises 0.6 um above the gate's end, and one more contact
    # sits there 0.04 um right of the gate line and 0.17 um above the gate
    shapes, labels = diffusion_shapes(0.0, 0.6, SOURCE)
    more, words = diffusion_shapes(1.0, 1.6, DRAIN)
    shapes += more + [("Cont", 1.04, 2.17, 1.2, 2.33), ("Metal1", 1.0, 2.0, 1.6, 2.6),
                      ("Activ", 0.0, 0.0, 1.6, HEIGHT), ("Activ", 1.0, HEIGHT, 1.6, 2.6),
                      ("GatPoly", 0.6, -0.3, 1.0, HEIGHT + 0.3)]
    found = measured(write_gds(tmp_path / "corner.gds", layers, shapes, labels + words), layers)
    assert found.contact_gate_um == pytest.approx((0.04 ** 2 + 0.17 ** 2) ** 0.5, abs=1e-6)


# ----------------------------------------------------------------------
# Drains that touch
# ----------------------------------------------------------------------
def halves(path, layers, gap):
    """Two Activ pieces whose drains meet across gap, each with its own gate."""
    shapes, labels = [], []
    for left, right, net, rows in ((0.0, 0.5, SOURCE, ROWS), (0.9, 1.4, DRAIN, (0.3, 0.9, 1.5)),
                                   (1.4 + gap, 1.9 + gap, DRAIN, (0.6, 1.2)), (2.3 + gap, 2.8 + gap, SOURCE, ROWS)):
        more, words = diffusion_shapes(left, right, net, rows)
        shapes += more
        labels += words
    shapes += [("Activ", 0.0, 0.0, 1.4, HEIGHT), ("Activ", 1.4 + gap, 0.0, 2.8 + gap, HEIGHT),
               ("GatPoly", 0.5, -0.3, 0.9, HEIGHT + 0.3), ("GatPoly", 1.9 + gap, -0.3, 2.3 + gap, HEIGHT + 0.3)]
    return write_gds(path, layers, shapes, labels)


def test_touching_drains_are_one(tmp_path, layers):
    found = measured(halves(tmp_path / "touch.gds", layers, 0.0), layers)
    drain, = found.drains
    assert drain.area_um2 == pytest.approx(1.0 * HEIGHT)
    assert drain.contacts == 5
    assert drain.pitch_um == pytest.approx(0.3) and drain.spread_um == 0
    assert found.sequences == ((SOURCE, DRAIN, SOURCE),)


def test_drains_a_nanometre_apart_are_two(tmp_path, layers):
    found = measured(halves(tmp_path / "apart.gds", layers, 0.001), layers)
    assert [drain.area_um2 for drain in found.drains] == pytest.approx([0.5 * HEIGHT, 0.5 * HEIGHT])
    assert [drain.contacts for drain in found.drains] == [3, 2]
    assert found.pitch_um == pytest.approx(0.6)
    assert found.sequences == ((SOURCE, DRAIN), (DRAIN, SOURCE))
    assert found.interleaved


# ----------------------------------------------------------------------
# Interleaving
# ----------------------------------------------------------------------
@pytest.mark.parametrize("nets, interleaved", [
    ([SOURCE, DRAIN, DRAIN, SOURCE], False),
    ([SOURCE, DRAIN, SOURCE, DRAIN, SOURCE], True),
    ([DRAIN, SOURCE, DRAIN], True),
], ids=["sdds", "sdsds", "dsd"])
def test_interleave(tmp_path, layers, nets, interleaved):
    found = measured(strip(tmp_path / "strip.gds", layers, nets), layers)
    assert found.sequences == (tuple(nets),)
    assert found.interleaved is interleaved


def test_interleave_with_two_source_nets(tmp_path, layers):
    # an output stage whose NMOS and PMOS both drain onto G
    shapes, labels, x = [], [], 0.0
    for y, source in ((0.0, "VSS"), (3.0, "VDD")):
        for at, net in enumerate([source, "G", source]):
            left = at * (DIFFUSION + GATE)
            more, words = diffusion_shapes(left, left + DIFFUSION, net)
            shapes += [(layer, x1, y1 + y, x2, y2 + y) for layer, x1, y1, x2, y2 in more]
            labels += [(layer, text, tx, ty + y) for layer, text, tx, ty in words]
        shapes += [("Activ", 0.0, y, 2.6, y + HEIGHT), ("GatPoly", 0.6, y - 0.3, 1.0, y + HEIGHT + 0.3),
                   ("GatPoly", 1.6, y - 0.3, 2.0, y + HEIGHT + 0.3)]
    path = write_gds(tmp_path / "stage.gds", layers, shapes, labels)
    found = method.layout(path, "STRIP", "G", ("VSS", "VDD"), layers)
    assert found.sequences == (("VSS", "G", "VSS"), ("VDD", "G", "VDD"))
    assert found.interleaved and len(found.drains) == 2


# ----------------------------------------------------------------------
# GDS that must fail
# ----------------------------------------------------------------------
@pytest.mark.parametrize("nets, labels, message", [
    ([SOURCE, DRAIN, None], {}, r"diffusion at \(2\.300, 1\.000\) um is on no labelled net"),
    ([SOURCE, DRAIN, SOURCE], {2: [DRAIN]}, r"\(2\.300, 1\.000\) um is on a net labelled VDD and VDDV"),
    ([SOURCE, DRAIN, "OUT"], {}, r"\(2\.300, 1\.000\) um is on OUT, neither the drain net VDDV nor VDD"),
    ([SOURCE, SOURCE], {}, "no drain net VDDV"),
], ids=["unlabelled", "two-labels", "other-net", "no-drain"])
def test_unattributed_diffusion(tmp_path, layers, nets, labels, message):
    path = strip(tmp_path / "strip.gds", layers, nets, labels=labels)
    with pytest.raises(VorsaError, match=message) as caught:
        measured(path, layers)
    assert str(path) in one_line(caught)


def test_unlabelled_device_off_the_drain_net(tmp_path, layers):
    # an inner node of a driver carries no label, and its device is not measured
    shapes, labels = [], []
    for left, net in ((0.0, SOURCE), (1.0, DRAIN), (3.0, None), (4.0, None)):
        more, words = diffusion_shapes(left, left + DIFFUSION, net)
        shapes += more
        labels += words
    shapes += [("Activ", 0.0, 0.0, 1.6, HEIGHT), ("Activ", 3.0, 0.0, 4.6, HEIGHT),
               ("GatPoly", 0.6, -0.3, 1.0, 2.3), ("GatPoly", 3.6, -0.3, 4.0, 2.3)]
    found = measured(write_gds(tmp_path / "two.gds", layers, shapes, labels), layers)
    assert found.sequences == ((SOURCE, DRAIN),)
    assert found.area_um2 == pytest.approx(DIFFUSION * HEIGHT)
    assert found.gate_edge_um == pytest.approx(HEIGHT)


# ----------------------------------------------------------------------
# A driver: two rows onto one drain net beside an inverter
# ----------------------------------------------------------------------
DRIVER = Cell("DRIVER", "probe", [], [], devices=[
    Device("MN1", "sg13_hv_nmos", "G", "EN", "VSS", "VSS", 2 * HEIGHT, 0.4),
    Device("MP1", "sg13_hv_pmos", "G", "EN", "VDD", "VDD", 4 * HEIGHT, 0.4, fingers=4),
    Device("MN2", "sg13_hv_nmos", "FBB", "FB", "VSS", "VSS", 0.5, 0.45)])


def driver_gds(path, layers, pmos_drain="G"):
    """An NMOS row VSS G VSS, a PMOS row VDD G VDD G VDD and, above and to the
    right of both, an inverter whose drain FBB has no label."""
    shapes, labels = [], []
    for y, nets in ((0.0, ["VSS", "G", "VSS"]), (3.0, ["VDD", pmos_drain, "VDD", pmos_drain, "VDD"]),
                    (6.0, ["VSS", None])):
        for at, net in enumerate(nets):
            left = at * (DIFFUSION + GATE) + (6.0 if y == 6.0 else 0.0)
            more, words = diffusion_shapes(left, left + DIFFUSION, net)
            shapes += [(layer, x1, y1 + y, x2, y2 + y) for layer, x1, y1, x2, y2 in more]
            labels += [(layer, text, tx, ty + y) for layer, text, tx, ty in words]
            if at:
                shapes.append(("GatPoly", left - GATE, y - 0.3, left, y + HEIGHT + 0.3))
        start = 6.0 if y == 6.0 else 0.0
        shapes.append(("Activ", start, y, start + len(nets) * (DIFFUSION + GATE) - GATE, y + HEIGHT))
    return write_gds(path, layers, shapes, labels, cell="DRIVER")


def test_driver_rows(tmp_path, layers, cases):
    drawn, netlist = method.measure(DRIVER, driver_gds(tmp_path / "driver.gds", layers),
                                    cases / "method" / "two_models.spice", layers, drain_net="G")
    assert drawn.sequences == (("VSS", "G", "VSS"), ("VDD", "G", "VDD", "G", "VDD"))
    assert drawn.interleaved and len(drawn.drains) == 3
    assert drawn.area_um2 == pytest.approx(3 * DIFFUSION * HEIGHT)
    assert drawn.gate_edge_um == pytest.approx(6 * HEIGHT)
    assert netlist.drain_net == "G" and netlist.gate_res_kohm is None


def test_driver_row_without_label_refused(tmp_path, layers, cases):
    # the PMOS drains reach no label, so that row would drop out of the figures
    path = driver_gds(tmp_path / "driver.gds", layers, pmos_drain=None)
    with pytest.raises(VorsaError, match="4 um of gate edge beside G, but the circuit table has 12 um") as caught:
        method.measure(DRIVER, path, cases / "method" / "two_models.spice", layers, drain_net="G")
    assert str(path) in one_line(caught)


@pytest.mark.parametrize("edge, refused", [(12.001, False), (11.999, False), (12.002, True), (11.998, True)],
                         ids=["over-at", "under-at", "over-past", "under-past"])
def test_gate_edge_against_width(edge, refused):
    drawn = method.Layout(drain_net="G", drains=(), sequences=(), area_um2=0.0, perimeter_um=0.0, pitch_um=0.0,
                          spread_um=0.0, even=True, interleaved=True, contact_gate_um=0.0, gate_edge_um=edge)
    transistors = DRIVER.devices
    if refused:
        with pytest.raises(VorsaError, match="gate edge beside G"):
            method.drawn_width(drawn, transistors, "driver.gds")
    else:
        method.drawn_width(drawn, transistors, "driver.gds")


def test_drain_with_one_contact(tmp_path, layers):
    path = strip(tmp_path / "strip.gds", layers, [SOURCE, DRAIN, SOURCE], rows={1: (1.0,)})
    with pytest.raises(VorsaError, match=r"drain at \(1\.300, 1\.000\) um has 1 contact") as caught:
        measured(path, layers)
    one_line(caught)


def test_no_gate(tmp_path, layers):
    shapes, labels = diffusion_shapes(0.0, 0.6, DRAIN)
    path = write_gds(tmp_path / "bare.gds", layers, shapes + [("Activ", 0.0, 0.0, 0.6, HEIGHT)], labels)
    with pytest.raises(VorsaError, match="no gate"):
        measured(path, layers)


def test_missing_gds(tmp_path, layers):
    with pytest.raises(VorsaError) as caught:
        measured(tmp_path / "absent.gds", layers)
    assert one_line(caught) == f"GDS {tmp_path / 'absent.gds'} not found"


def test_wrong_cell(tmp_path, layers):
    path = strip(tmp_path / "strip.gds", layers, [SOURCE, DRAIN, SOURCE])
    with pytest.raises(VorsaError, match="no cell OTHER") as caught:
        measured(path, layers, cell="OTHER")
    one_line(caught)


# ----------------------------------------------------------------------
# Netlist cases
# ----------------------------------------------------------------------
def read(cases, name, cell="FINGER", drain=DRAIN, gates=("G", "GI")):
    return method.netlist(cases / "method" / name, cell, drain, gates)


def test_swapped_sides_counted_once_each(cases):
    found = read(cases, "swapped_sides.spice")
    # X0 drains with its d (ad, pd), X1 with its s (as, ps)
    assert found.junction_area_um2 == pytest.approx(0.25 + 0.35)
    assert found.junction_perimeter_um == pytest.approx(2.5 + 1.3)
    assert found.gate_edge_um == pytest.approx(2.0 + 1.0)
    sti = (2.5 - 2.0) + (1.3 - 1.0)
    assert found.junction_fF == pytest.approx(0.6 * PMOS_BOTTOM + sti * PMOS_STI + 3.0 * PMOS_GATE, rel=1e-4)
    # C0 and C1 only, as C2 is off VDDV and C3 has both ends on it
    assert found.wiring_fF == pytest.approx(1.0 + 2.5)


def test_each_model_its_own_junction(cases):
    found = read(cases, "two_models.spice", cell="DRIVER", drain="G", gates=None)
    nmos = 0.5 * NMOS_BOTTOM + (5 - 4) * NMOS_STI + 4 * NMOS_GATE
    pmos = 1.0 * PMOS_BOTTOM + (10.5 - 8) * PMOS_STI + 8 * PMOS_GATE
    assert found.junction_fF == pytest.approx(nmos + pmos, rel=1e-4)
    assert found.junction_area_um2 == pytest.approx(1.5)
    assert found.wiring_fF == pytest.approx(0.75)
    assert found.gate_res_kohm is None


def test_one_finger_junction(cases):
    # Under swjuncap = 3 the 2.6 um of ps hold 2.0 um of gate edge and 0.6 um of STI edge
    found = read(cases, "one_finger.spice")
    reference = 0.6 * PMOS_BOTTOM + (2.6 - 2.0) * PMOS_STI + 2.0 * PMOS_GATE
    assert found.junction_fF == pytest.approx(reference, rel=1e-4)
    double_count = 0.6 * PMOS_BOTTOM + 2.6 * PMOS_STI + 2.0 * PMOS_GATE
    assert double_count != pytest.approx(reference, rel=1e-4)


def test_perimeter_at_width_has_no_sti_edge(cases):
    found = read(cases, "edge_at_width.spice")
    assert found.junction_fF == pytest.approx(0.5 * PMOS_BOTTOM + 2.0 * PMOS_GATE, rel=1e-4)


@pytest.mark.parametrize("name, cell, drain, message", [
    ("edge_under_width.spice", "FINGER", DRAIN, r"line 3: X0 has ps 1\.99 um, shorter than its gate edge w 2 um$"),
    ("swapped.spice", "FINGER", DRAIN, r"line 3: X0 has pd 1\.1 um, shorter than its gate edge w 2 um$"),
    ("mixed.spice", "DRIVER", "G", r"line 3: X0 has pd 3 um, shorter than its gate edge w 4 um$"),
], ids=["source-side", "drain-side", "nmos"])
def test_perimeter_under_width_refused(cases, name, cell, drain, message):
    with pytest.raises(VorsaError, match=message) as caught:
        read(cases, name, cell=cell, drain=drain, gates=None)
    assert name in one_line(caught)


def test_series_gate_line_by_hand(cases):
    # rppd 0.5 by 4 um, 500 ohm written as 0.0005meg, rppd 1 by 2 um
    reference = (260 * 4 / (0.5 + 0.012) + 70 / 0.5) + 500 + (260 * 2 / (1.0 + 0.012) + 70 / 1.0)
    assert read(cases, "series.spice").gate_res_kohm == pytest.approx(reference / 1000, rel=1e-6)


def test_parallel_gate_line_by_hand(cases):
    # rppd 0.5 by 4 um beside two rppd 1 by 2 um (m=2)
    first = 260 * 4 / (0.5 + 0.012) + 70 / 0.5
    second = (260 * 2 / (1.0 + 0.012) + 70 / 1.0) / 2
    reference = first * second / (first + second)
    assert read(cases, "parallel.spice").gate_res_kohm == pytest.approx(reference / 1000, rel=1e-6)


def test_pieces_of_a_net_by_hand(cases):
    found = read(cases, "pieces.spice")
    # X0 drains with its d on one piece of VDDV, X1 with its s on another
    assert found.junction_area_um2 == pytest.approx(0.6 + 0.4)
    assert found.junction_perimeter_um == pytest.approx(2.6 + 2.4)
    assert found.gate_edge_um == pytest.approx(2.0 + 2.0)
    # Cw0 to Cw2 only, as Cw3 joins two pieces of VDDV and Cw4 lies on VDDVX
    assert found.wiring_fF == pytest.approx(1.0 + 2.0 + 0.5)
    # G's and GI's wires around an rppd whose heads lose two contacts of 4.5 ohm um
    rppd = 260 * 4 / (0.5 + 0.012) + (70 - 2 * 4.5) / 0.5
    assert found.gate_res_kohm == pytest.approx((10 + rppd + 20) / 1000, rel=1e-6)


@pytest.mark.parametrize("postsim, heads", [("postsim=1", 70 - 2 * 4.5), ("postsim=0", 70), ("", 70)],
                         ids=["postsim", "postsim-0", "none"])
def test_head_contacts_dropped_only_under_postsim(cases, tmp_path, postsim, heads):
    path = tmp_path / "pieces.spice"
    path.write_text((cases / "method" / "pieces.spice").read_text().replace("postsim=1", postsim))
    reference = 10 + 260 * 4 / (0.5 + 0.012) + heads / 0.5 + 20
    found = method.netlist(path, "FINGER", DRAIN, ("G", "GI"))
    assert found.gate_res_kohm == pytest.approx(reference / 1000, rel=1e-6)


def rppd_card(body, model="rppd"):
    return f".subckt {model} 1 2 bn\n.param w=0.5e-6 l=0.5e-6\n{body}\nNR1 1 bn 2 dt res_rppd\n.ends {model}\n"


def test_head_contact_of_the_kit():
    # rqrc = 4.5e-6 in the kit's rppd
    assert method.head_contacts() == pytest.approx(4.5)


def test_head_contact_of_rppd_alone():
    text = rppd_card("+rqrc=1.5e-6", "rsil") + rppd_card("+postsim=0\n+rqrc=4.5e-6")
    assert method.head_contact_ohm_um(text, "resistors_mod.lib") == pytest.approx(4.5)


@pytest.mark.parametrize("text", [
    rppd_card("+postsim=0"),
    rppd_card("+rqrc=4.5x-6"),
    rppd_card("+rqrc=0"),
    rppd_card("+rqrc=4.5e-6", "rsil"),
], ids=["missing", "garbled", "zero", "other-resistor"])
def test_head_contact_refused(text):
    with pytest.raises(VorsaError, match="resistors_mod.lib: .subckt rppd has no readable rqrc") as caught:
        method.head_contact_ohm_um(text, "resistors_mod.lib")
    one_line(caught)


def test_head_contact_without_kit_file(tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(VorsaError, match="resistors_mod.lib not found") as caught:
        method.head_contacts()
    one_line(caught)
    with pytest.raises(VorsaError, match="kit 'nokit' is not supported"):
        method.head_contacts("nokit")


@pytest.mark.parametrize("name, message", [
    ("garbled.spice", r"line 5: '1\.5\.2f' is not a number"),
    ("unknown_element.spice", "line 5: element D0"),
    ("unknown_model.spice", "line 4: X1 is a sg13_lv_pmos"),
    ("missing_ends.spice", "line 2 has no .ends"),
    ("no_drain.spice", "no drain net VDDV"),
    ("no_path.spice", "no resistive path between G and GI"),
    ("no_area.spice", "line 3: X0 has no ad$"),
    ("no_length.spice", "line 4: X1 has no l$"),
], ids=["garbled", "unknown-element", "unknown-model", "missing-ends", "no-drain", "no-path", "no-area",
        "no-length"])
def test_netlist_refused(cases, name, message):
    with pytest.raises(VorsaError, match=message) as caught:
        read(cases, name)
    assert name in one_line(caught)


def test_netlist_missing(tmp_path):
    with pytest.raises(VorsaError, match="not found") as caught:
        method.netlist(tmp_path / "absent.spice", "FINGER", DRAIN, ("G", "GI"))
    one_line(caught)


def test_netlist_wrong_cell(cases):
    with pytest.raises(VorsaError, match="no .subckt OTHER"):
        read(cases, "swapped_sides.spice", cell="OTHER")


@pytest.mark.parametrize("text, message", [
    ("cjorbot = 1e-3 cjorgat = 3e-11", "has no cjorsti"),
    ("cjorbot = '1e-3*unknown_factor' cjorsti = 1 cjorgat = 1", "cannot read"),
], ids=["missing", "unknown-factor"])
def test_kit_card_refused(text, message):
    with pytest.raises(VorsaError, match=message):
        method.card_values(f".model card psp103va type = -1\n+ {text}\n", "card", {}, "parm.lib")


def junction_card(mode):
    return f".model card psp103va type = -1\n+ cjorbot = 8e-4 cjorsti = 4e-11 cjorgat = 3e-11 {mode}\n"


@pytest.mark.parametrize("mode", ["swjuncap = 3", "swjuncap = 3.0"], ids=["3", "3.0"])
def test_junction_mode_read(mode):
    values = method.junction_values(junction_card(mode), "card", {}, "parm.lib")
    assert values == pytest.approx((8e-4, 4e-11, 3e-11))


@pytest.mark.parametrize("mode, message", [
    ("swjuncap = 2", "card has swjuncap = 2, but vorsa reads only swjuncap = 3"),
    ("swjuncap = 4", "card has swjuncap = 4, but vorsa reads only swjuncap = 3"),
    ("swjuncap = 2.9", "card has swjuncap = 2.9, but vorsa reads only swjuncap = 3"),
    ("", "card has no swjuncap"),
], ids=["2", "4", "2.9", "missing"])
def test_junction_mode_refused(mode, message):
    with pytest.raises(VorsaError, match=message) as caught:
        method.junction_values(junction_card(mode), "card", {}, "parm.lib")
    assert "parm.lib" in one_line(caught)


# ----------------------------------------------------------------------
# Circuit table
# ----------------------------------------------------------------------
def test_two_drain_nets_must_be_named(tmp_path, layers):
    cell = Cell("STRIP", "probe", [], [], devices=[
        Device("MN", "sg13_hv_nmos", "G", "EN", "VSS", "VSS", 4.0, 0.45),
        Device("MP", "sg13_hv_pmos", "ACK", "FB", "VDD", "VDD", 8.0, 0.4)])
    with pytest.raises(VorsaError, match="drain onto ACK, G, so the drain net must be named"):
        method.measure(cell, tmp_path / "a.gds", tmp_path / "a.spice", layers)


def test_one_gate_resistor(tmp_path, layers):
    resistor = Resistor("R1", "rppd", "G", "GI", "VSS", 0.5, 9.57)
    cell = replace(table.CELL, devices=table.CELL.devices + [replace(resistor, name="R2")])
    with pytest.raises(VorsaError, match="2 resistors"):
        method.measure(cell, tmp_path / "a.gds", tmp_path / "a.spice", layers)


# ----------------------------------------------------------------------
# HVHDR_X8 against hand calculations
# ----------------------------------------------------------------------
@pytest.fixture(scope="module")
def header(layers):
    return method.measure(table.CELL, built("gds", "HVHDR_X8.gds"), built("extracted", "HVHDR_X8.spice"), layers)


def test_header_drain_area(header):
    drawn, _ = header
    # 8 drains of 2.0 um fingers, each 0.22 um either side of a 0.16 um contact
    reference = 8 * 2.0 * (2 * 0.22 + 0.16)
    assert agrees(drawn.area_um2, reference, 0.01), f"{drawn.area_um2} um2 against {reference} um2"
    for wrong in (2 * drawn.area_um2, drawn.area_um2 / 2):
        assert not agrees(wrong, reference, 0.01)
    assert len(drawn.drains) == 8


def test_header_contact_pitch(header):
    drawn, _ = header
    assert drawn.pitch_um == pytest.approx(0.34, abs=0.005)
    assert drawn.spread_um <= method.EVEN_SPREAD_UM and drawn.even


def test_header_contact_to_gate(header):
    drawn, _ = header
    # Magic's gate_to_diffcont 0.30 reaches the contact centre
    assert drawn.contact_gate_um == pytest.approx(0.30 - 0.16 / 2, abs=0.001)
    assert drawn.contact_gate_um >= tech.rule("Cnt.f")


def test_header_interleaved(header):
    drawn, _ = header
    sequence, = drawn.sequences
    assert sequence == tuple([SOURCE, DRAIN] * 8 + [SOURCE])
    assert drawn.interleaved


def test_header_gate_resistance(header):
    _, extracted = header
    reference = (260 * 9.57 / (0.5 + 0.012) + 70 / 0.5) / 1000
    assert agrees(extracted.gate_res_kohm, reference, 0.02), f"{extracted.gate_res_kohm} kohm against {reference}"
    for wrong in (2 * extracted.gate_res_kohm, extracted.gate_res_kohm / 2):
        assert not agrees(wrong, reference, 0.02)


def test_header_junction_against_gds(header):
    drawn, extracted = header
    # Magic splits each shared drain between its two fingers, so both sides add up
    assert agrees(extracted.junction_area_um2, drawn.area_um2, 0.02)
    assert agrees(extracted.junction_perimeter_um, drawn.perimeter_um, 0.02)
    assert agrees(extracted.gate_edge_um, drawn.gate_edge_um, 0.02)
    for wrong in (2 * extracted.junction_area_um2, extracted.junction_area_um2 / 2):
        assert not agrees(wrong, drawn.area_um2, 0.02)


def test_header_junction_capacitance(header):
    drawn, extracted = header
    sti = drawn.perimeter_um - drawn.gate_edge_um
    reference = drawn.area_um2 * PMOS_BOTTOM + sti * PMOS_STI + drawn.gate_edge_um * PMOS_GATE
    tolerance = 0.02
    assert agrees(extracted.junction_fF, reference, tolerance), f"{extracted.junction_fF} fF against {reference:.4g} fF"

    # the gate edge counted again against cjorsti
    double_count = extracted.junction_fF + extracted.gate_edge_um * PMOS_STI
    for wrong in (2 * extracted.junction_fF, extracted.junction_fF / 2, double_count):
        assert not agrees(wrong, reference, tolerance)


def test_header_wiring(header):
    _, extracted = header
    total = wiring(built("extracted", "HVHDR_X8.spice"), "HVHDR_X8", DRAIN)
    assert extracted.wiring_fF == pytest.approx(total * 1e15, rel=1e-6)
    assert extracted.wiring_fF > 0


def test_header_in_pieces(header, layers):
    # signoff spreads the capacitors of the first extraction over the pieces
    # of each net, so the netlist with wire resistance holds the same drain
    _, whole = header
    _, netlist = signoff_run()
    assert any(method.PIECE in line for line in netlist.read_text().splitlines() if line.startswith("X"))
    _, pieces = method.measure(table.CELL, built("gds", "HVHDR_X8.gds"), netlist, layers)
    assert pieces.junction_fF == pytest.approx(whole.junction_fF, rel=1e-6)
    assert pieces.gate_edge_um == pytest.approx(whole.gate_edge_um, rel=1e-6)
    assert pieces.wiring_fF == pytest.approx(whole.wiring_fF, rel=1e-4)


# ----------------------------------------------------------------------
# SPICE numbers
# ----------------------------------------------------------------------
@pytest.mark.parametrize("text, value", [
    ("2u", 2e-6), ("0.6P", 0.6e-12), ("1.5m", 1.5e-3), ("0.0005meg", 500.0), ("7.29e-18", 7.29e-18),
    ("1.2fF", 1.2e-15), ("10uF", 1e-5), ("5v", 5.0), ("1kohm", 1e3), ("1megohm", 1e6), ("2.5MEG", 2.5e6),
    ("1m", 1e-3), ("1mil", 25.4e-6), ("1milohm", 25.4e-6),
], ids=["micro", "pico", "milli", "mega", "plain", "unit", "micro-unit", "volt", "kilo-unit", "mega-unit",
        "mega-upper", "milli-not-mega", "mil", "mil-unit"])
def test_spice_number(text, value):
    assert spice_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["1.5.2f", "f1", "1m5", ""], ids=["two-points", "letter-first", "digit-after", "empty"])
def test_garbled_spice_number(text):
    assert method.spice_number(text) is None
    with pytest.raises(AssertionError, match="is no SPICE number"):
        spice_value(text)
