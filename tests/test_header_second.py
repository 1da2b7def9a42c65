# ----------------------------------------------------------------------
# test_header_second.py Second sources for the header's datasheet figures
# ----------------------------------------------------------------------
import math
import re

import klayout.db as db
import pytest

from vorsa import cells, corners, method, tech
from vorsa.char import spice
from vorsa.sheets import header

from conftest import ROOT, agrees, built, liberty_cell, run_case, signoff_run, spice_value, subcircuit_lines

CELL = "HVHDR_X8"
CORNER = "tt_27"
FINGERS = 16
FINGER_W = 2.0                  # um
LENGTH = 0.40                   # um
DROP = 0.1                      # V across the on finger, as in header_dc
EPSILON_0 = 8.8541878e-12       # F/m
FREQUENCY = 1e6                 # Hz of the drain AC run
AC_VOLTS = 1.0                  # V at VDDV in the drain AC run

# header_dc figures and the spec rows that hold them
ROWS = {
    "ron_ohm": "hdr_ron",
    "rg_kohm": "hdr_gate_res",
    "leak_pa": "hdr_leak_27",
}


# ----------------------------------------------------------------------
# Signoff figures, built files and kit cards
# ----------------------------------------------------------------------
def corner():
    return corners.get(CORNER, "analog")


@pytest.fixture(scope="module")
def signed():
    """The spec figures of the signoff run and the netlist that it extracted."""
    return signoff_run(CELL)


@pytest.fixture(scope="module")
def figures(signed):
    """The header_dc figures of the signoff run at tt_27 and 27 C."""
    spec, _ = signed
    return {name: header.figure(spec, row, CORNER, corner().temp) for name, row in ROWS.items()}


def sizes(path):
    """w and l in um of each instance in an extracted netlist, by model."""
    lines = subcircuit_lines(path, CELL)
    found = {}
    for model in ("sg13_hv_pmos", "rppd"):
        found[model] = [{key: round(spice_value(value) / 1e-6, 6) for key, value in
                         (word.split("=") for word in words if word.startswith(("w=", "l=")))}
                        for words in lines if model in words]
        assert found[model], f"{path}: no {model}"
    return found


@pytest.fixture(scope="module")
def devices(signed):
    """Device sizes of the netlist that header_dc ran on."""
    _, netlist = signed
    return sizes(netlist)


def card_number(text, pattern, source):
    match = re.search(pattern, text, re.M | re.S)
    assert match, f"{source}: no match for {pattern!r}"
    return float(match.group(1))


def oxide():
    """Oxide capacitance in F/m2 and overlap capacitance of one gate edge in F/m.

    From sg13g2_hv_pmos_psp: toxo and toxovo (times the tt factors
    sg13g2_hv_pmos_toxo and _toxovo), epsroxo, and lov at pre_layout=0, as
    extracted.
    """
    models = tech.kit_file(spice.MODELS)
    card_path, corner_path = models / method.PSP_CARDS, models / method.CORNERS
    cards = card_path.read_text()
    typical = method.section(corner_path.read_text(), method.TYPICAL, corner_path)
    found = method.card_values(cards, "sg13g2_hv_pmos_psp", typical, card_path, keys=("toxo", "toxovo", "epsroxo"))
    permittivity = EPSILON_0 * found["epsroxo"]

    # lov holds a pre_layout term that card_values does not read
    card = r"^\.model sg13g2_hv_pmos_psp\b(?:(?!^\.model).)*?\blov\s*=\s*'"
    lov = card_number(cards, card + r"([-+0-9.e]+)", card_path)
    lov -= card_number(cards, card + r"[^']*\(1-pre_layout\)\*([-+0-9.e]+)", card_path)
    return permittivity / found["toxo"], lov * permittivity / found["toxovo"]


# ----------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------
def case(cases, folder, name, **fields):
    """Run one deck of tests/cases/header at the corner; return what it printed."""
    return run_case(cases / "header" / name, folder / name.removesuffix(".sp"), corner(), **fields)


# ----------------------------------------------------------------------
# On-resistance
# ----------------------------------------------------------------------
def test_on_resistance_against_one_finger(cases, figures, devices, tmp_path):
    fingers = devices["sg13_hv_pmos"]
    assert [(one["w"], one["l"]) for one in fingers] == [(FINGER_W, LENGTH)] * FINGERS

    log = case(cases, tmp_path, "one_finger.sp", width=FINGER_W, length=LENGTH,
               drain=spice.number(corner().vdd - DROP))
    current = spice.read_printed(log, ["i(vdrain)"], "one_finger.sp")["i(vdrain)"]
    reference = DROP / current / FINGERS

    # The run holds the extracted wiring as well, which puts it 1.2 % above the
    # bare fingers (test_wire_resistance_against_hand_count checks that part).
    # 2 % holds that and is far inside a factor of 2 or a change of sign.
    ron, tolerance = figures["ron_ohm"], 0.02
    assert agrees(ron, reference, tolerance), f"{ron:.4g} ohm against {reference:.4g} ohm"
    for wrong in (2 * ron, ron / 2, -ron):
        assert not agrees(wrong, reference, tolerance)


# ----------------------------------------------------------------------
# Gate resistance
# ----------------------------------------------------------------------
def test_gate_resistance_against_sheet_formula(figures, devices):
    resistor, = devices["rppd"]
    reference = tech.rppd_kohm(resistor["w"], resistor["l"])

    # The formula holds the model's own sheet resistance, width gain and heads,
    # and the deck reads the resistor at 0.1 V, where the model's field and
    # depletion terms move it by far less than 1%. The extracted wires add
    # 30 ohm at the heads and the model then drops 18 ohm of head contacts, so
    # the run reads 0.25 % above the formula.
    rg, tolerance = figures["rg_kohm"], 0.01
    assert agrees(rg, reference, tolerance), f"{rg:.4g} kohm against {reference:.4g} kohm"
    for wrong in (2 * rg, rg / 2, -rg):
        assert not agrees(wrong, reference, tolerance)


def test_gate_network_against_bench(signed, figures, devices, layers):
    _, netlist = signed
    _, extracted = method.measure(cells.get(CELL), built("gds", f"{CELL}.gds"), netlist, layers)
    network = extracted.gate_res_kohm

    # The bench reads the same network in ngspice at 0.1 V. The head contacts
    # that the model drops under postsim (18 ohm) or the wires left out (30 ohm)
    # would each move the network by more than 0.1 %.
    resistor, = devices["rppd"]
    contacts = 2 * method.head_contacts() / resistor["w"] / 1000
    wires = network - tech.rppd_kohm(resistor["w"], resistor["l"]) + contacts
    rg, tolerance = figures["rg_kohm"], 0.001
    print(f"gate network {network:.5f} kohm, bench {rg:.5f} kohm, wires {1000 * wires:.1f} ohm")
    assert agrees(network, rg, tolerance), f"{network:.6g} kohm against {rg:.6g} kohm"
    assert wires > 0
    for wrong in (2 * network, network / 2, network + contacts, network - wires):
        assert not agrees(wrong, rg, tolerance), f"{wrong:.6g} kohm"


# ----------------------------------------------------------------------
# Off leakage
# ----------------------------------------------------------------------
def test_off_leakage_against_bare_device(cases, figures, tmp_path):
    log = case(cases, tmp_path, "off_device.sp", width=FINGERS * FINGER_W, length=LENGTH,
               fingers=FINGERS)
    reference = 1e12 * spice.read_printed(log, ["i(vdrain)"], "off_device.sp")["i(vdrain)"]

    # The drawn drain diffusion differs from the kit's formula for a bare
    # device, which moves the junction share of the leakage by about 1%.
    leak, tolerance = figures["leak_pa"], 0.05
    assert agrees(leak, reference, tolerance), f"{leak:.4g} pA against {reference:.4g} pA"
    for wrong in (2 * leak, leak / 2, -leak):
        assert not agrees(wrong, reference, tolerance)


# ----------------------------------------------------------------------
# Gate capacitance
# ----------------------------------------------------------------------
def oxide_estimate(fingers):
    """Gate area times the oxide capacitance, plus overlap at both edges, in F."""
    per_area, per_edge = oxide()
    area = sum(one["w"] * one["l"] for one in fingers) * 1e-12
    width = sum(one["w"] for one in fingers) * 1e-6
    return area * per_area + width * 2 * per_edge


def test_gate_capacitance_against_gate_area():
    # the Liberty was characterised on the netlist of vorsa char
    capacitance = liberty_cell(CORNER, CELL).get_group("pin", "G")["capacitance"] * 1e-12
    estimate = oxide_estimate(sizes(built("extracted", f"{CELL}.spice"))["sg13_hv_pmos"])

    # With VDDV at 0 V the channel is pinched off at the drain, so it holds
    # about two thirds of the gate area, and it is cut off over the top |Vt| of
    # the swing. Charge over swing is then near 0.55 of the estimate (67 fF),
    # and the GI wiring adds a few percent. The window is narrower than a factor
    # of 2, so a doubled or a halved figure falls outside it.
    def within(farads):
        return 0.45 <= farads / estimate <= 0.85

    assert within(capacitance), f"{capacitance * 1e15:.3g} fF against {estimate * 1e15:.3g} fF"
    for wrong in (2 * capacitance, capacitance / 2):
        assert not within(wrong)


# ----------------------------------------------------------------------
# Drain capacitance
# ----------------------------------------------------------------------
def test_drain_capacitance_against_ac(cases, signed, layers, tmp_path):
    _, netlist = signed
    _, extracted = method.measure(cells.get(CELL), built("gds", f"{CELL}.gds"), netlist, layers)
    _, per_edge = oxide()
    overlap = extracted.gate_edge_um * 1e-6 * per_edge
    figure = (extracted.junction_fF + extracted.wiring_fF) * 1e-15 + overlap

    log = case(cases, tmp_path, "drain_ac.sp", netlist=netlist, ac=spice.number(AC_VOLTS),
               frequency=spice.number(FREQUENCY))
    current = spice.read_printed(log, ["drain"], "drain_ac.sp")["drain"]

    # ngspice counts the source's current from its + node, so the charging current reads negative
    reference = -current / (2 * math.pi * FREQUENCY * AC_VOLTS)

    # At 27 C the model's zero-bias junction reads 2.0 % above the cjor values
    # of the cards (cjsbot, cjssti and cjsgat of one finger at its operating
    # point), which puts the figure 0.19 fF, or 1.2 %, below the run. 2 % holds
    # that with 0.8 % to spare and still catches half the wiring, a missing
    # overlap or the gate edge counted again against cjorsti.
    tolerance = 0.02
    assert agrees(figure, reference, tolerance), f"{figure * 1e15:.4g} fF against {reference * 1e15:.4g} fF"
    _, sti, _ = method.junction_cards(["sg13_hv_pmos"])["sg13_hv_pmos"]
    wiring = extracted.wiring_fF * 1e-15
    double_count = figure + extracted.gate_edge_um * 1e-6 * sti
    for wrong in (2 * figure, figure / 2, -figure, figure - wiring / 2, figure - overlap, double_count):
        assert not agrees(wrong, reference, tolerance), f"{wrong * 1e15:.4g} fF"


# ----------------------------------------------------------------------
# Wire part of the on-resistance
# ----------------------------------------------------------------------
# Inputs of the hand count. The sheet and cut resistances are the targets
# of the SG13G2 Process Specification, Rev. 1.2, sections 2.13 (Resistances)
# and 2.14 (Contact & Via Resistances). The layout figures are those of
# build/gds/HVHDR_X8.gds, whose cut counts test_hand_count_cuts_in_layout
# holds to these.
METAL1_OHM     = 0.110          # per square, RSMET1
METAL2_OHM     = 0.088          # per square, RSMET2
CONTACT_OHM    = 17.0           # per Cont on pSD-Activ, RCM1PSD
VIA1_OHM       = 9.0            # per Via1, RVIA1
SOURCES        = 9              # diffusions on VDD, one at each end of the device
DRAINS         = 8              # diffusions on VDDV, each shared by two fingers
CONTACTS       = 5              # Cont on each diffusion, 0.34 um apart
VIAS           = 4              # Via1 on each drain
STRIP_PITCH_UM = 2.0            # strap to strap of one net
RAIL_UM        = 0.44           # VDD rail, template/hv.toml
SPINE_UM       = 0.42           # VDDV spine, one track
STRAP_UM       = 0.26           # source strap and drain tooth, wide as the strip's Metal1
STRAP_UM_ALONG = (0.68, 0.34, 0.34, 0.34, 0.34)    # rail to the top contact, then contact to contact
TOOTH_UM_ALONG = (0.0, 0.25, 0.52, 0.525)          # top Via1 in the spine, then down the tooth
# VDD and VDDV are labelled at the middle of the cell, over the middle
# source strap and between the fourth and fifth drains


def line(along_um, width_um, sheet_ohm, taps):
    """Resistance of a strap fed at one end and tapped in turn along it, each
    segment weighted by the square of the share of current that it carries."""
    return sum(sheet_ohm * length / width_um * sum(taps[at:]) ** 2 for at, length in enumerate(along_um))


def hand_count():
    """Wire part of the on-resistance in ohm, by part.

    The wiring is about 1 % of the channel, so the 16 fingers carry equal
    currents, and each part adds its resistance times the square of the
    share of the current that it carries.
    """
    finger = 1 / FINGERS
    sources = [finger] + [2 * finger] * (SOURCES - 2) + [finger]
    drains = [2 * finger] * DRAINS
    half = DRAINS // 2
    strap = line(STRAP_UM_ALONG, STRAP_UM, METAL1_OHM, [1 / CONTACTS] * CONTACTS)
    tooth = line(TOOTH_UM_ALONG, STRAP_UM, METAL2_OHM, [1 / VIAS] * VIAS)
    return {
        "VDD rail": 2 * line([STRIP_PITCH_UM] * half, RAIL_UM, METAL1_OHM, sources[half + 1:]),
        "source straps": sum(strap * share ** 2 for share in sources),
        "contacts": sum(CONTACT_OHM / CONTACTS * share ** 2 for share in sources + drains),
        "Via1": sum(VIA1_OHM / VIAS * share ** 2 for share in drains),
        "drain teeth": sum(tooth * share ** 2 for share in drains),
        "VDDV spine": 2 * line([STRIP_PITCH_UM / 2] + [STRIP_PITCH_UM] * (half - 1), SPINE_UM, METAL2_OHM,
                               drains[half:]),
    }


def bench_on(netlist, folder):
    """ron_ohm of benches/header_dc.sp run on a netlist at tt_27 and 27 C, as signoff runs it."""
    title, body = (ROOT / "benches" / "header_dc.sp").read_text().split("\n", 1)
    text = "\n".join([title, *spice.model_lines(corner()), f".temp {spice.number(corner().temp)}",
                      f".param vdd={spice.number(corner().vdd)}", f'.include "{netlist}"', body])
    log = spice.run(spice.prepare(folder, text))
    return spice.read_printed(log, ["ron_ohm"], "header_dc.sp")["ron_ohm"]


def test_hand_count_cuts_in_layout(layers):
    gds = db.Layout()
    gds.read(str(built("gds", f"{CELL}.gds")))
    top = gds.cell(CELL)
    top.flatten(True)

    def region(name):
        return db.Region(top.shapes(gds.layer(*layers[name])))

    device = region("Activ").interacting(region("GatPoly") & region("Activ"))
    assert region("Cont").inside(device).count() == (SOURCES + DRAINS) * CONTACTS
    assert region("Via1").count() == DRAINS * VIAS
    middle = device.bbox().center().x * gds.dbu
    labels = {shape.text_string: shape.text_dpos.x for name in ("Metal1.text", "Metal2.text")
              for shape in top.shapes(gds.layer(*layers[name])).each() if shape.is_text()}
    assert labels["VDD"] == pytest.approx(middle) and labels["VDDV"] == pytest.approx(middle)


def test_wire_resistance_against_hand_count(signed, figures, tmp_path):
    _, netlist = signed
    channel_netlist = built("extracted", f"{CELL}.spice")

    # build/extracted holds the capacitance-only netlist of the same layout
    with_wires, without = (method.netlist(path, CELL, "VDDV", None) for path in (netlist, channel_netlist))
    assert with_wires.junction_fF == without.junction_fF and with_wires.gate_edge_um == without.gate_edge_um
    assert not [words for words in subcircuit_lines(channel_netlist, CELL)
                if words[0][0] in "Rr" and not words[0].lower().startswith("rfloat")]

    channel = bench_on(channel_netlist, tmp_path / "channel")
    wire = figures["ron_ohm"] - channel
    parts = hand_count()
    reference = sum(parts.values())
    print(f"hdr_ron {figures['ron_ohm']:.4f} ohm, channel {channel:.4f} ohm, wire part {wire:.4f} ohm")
    print("hand count " + ", ".join(f"{name} {ohm:.3f}" for name, ohm in parts.items()) + f", {reference:.3f} ohm")

    # Magic's network of the drawn shapes reads 2.7 % under the hand count,
    # which feeds each strap at a point. 10 % holds that and is far inside a
    # factor of 2, or the contacts, the largest part, left out.
    tolerance = 0.10
    assert agrees(wire, reference, tolerance), f"{wire:.4g} ohm against {reference:.4g} ohm"
    for wrong in (2 * wire, wire / 2, wire - parts["contacts"]):
        assert not agrees(wrong, reference, tolerance), f"{wrong:.4g} ohm"
