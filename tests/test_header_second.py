# ----------------------------------------------------------------------
# test_header_second.py Second sources for the header's datasheet figures
# ----------------------------------------------------------------------
import math
import re

import pytest

from vorsa import cells, corners, method, tech
from vorsa.char import spice
from vorsa.sheets import header

from conftest import agrees, built, liberty_cell, run_case, signoff_run, spice_value, subcircuit_lines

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

    # The extracted netlist carries no wire resistance (parasitics "c"), so both
    # read the same 16 fingers to within rounding. 2% would still hold with the
    # 1% that wire resistance added in the trial, and is far inside a factor of
    # 2 or a change of sign.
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
    # depletion terms move it by far less than 1%.
    rg, tolerance = figures["rg_kohm"], 0.01
    assert agrees(rg, reference, tolerance), f"{rg:.4g} kohm against {reference:.4g} kohm"
    for wrong in (2 * rg, rg / 2, -rg):
        assert not agrees(wrong, reference, tolerance)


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

