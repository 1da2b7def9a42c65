# ----------------------------------------------------------------------
# test_char_second.py   Second sources for HVINV_X1 power and capacitance
# ----------------------------------------------------------------------
import math

import numpy as np

from vorsa import corners
from vorsa.char import plan, spice

from conftest import ac_points, built, liberty_cell, run_case, subcircuit_lines, wiring

CELL = "HVINV_X1"
CORNER = "tt_27"
PF = PJ = PW = 1e-12
STEP = 0.005                    # V between AC bias points
FREQUENCY = 1e6                 # Hz, far below the output pole at every bias


# ----------------------------------------------------------------------
# Built views
# ----------------------------------------------------------------------
def netlist():
    path = built("extracted", f"{CELL}.spice")
    assert plan.subcircuit_ports(path, CELL) == ("A", "Y", "VDD", "VSS")
    return path


def device_parameters(path, model):
    found = [words for words in subcircuit_lines(path, CELL) if model in words]
    assert len(found) == 1, f"{path}: {len(found)} instances of {model}"
    return " ".join(word for word in found[0] if "=" in word)


def energy(cell, kind, slew_at, load_at):
    """Table value in J and its load in F."""
    power, = cell.get_group("pin", "Y").get_groups("internal_power")
    assert power["related_pin"].value == "A"
    table = power.get_group(kind)
    return table.get_array("values")[slew_at, load_at] * PJ, table.get_array("index_2")[0, load_at] * PF


# ----------------------------------------------------------------------
# Second simulations
# ----------------------------------------------------------------------
def simulate(cases, tmp_path, name, **fields):
    """Run one deck of the cases in its own folder; return the folder and the log."""
    corner = corners.get(CORNER)
    folder = tmp_path / name.removesuffix(".sp")
    log = run_case(cases / "char_second" / name, folder, corner, count=round(corner.vdd / STEP), step=STEP,
                   frequency=spice.number(FREQUENCY), **fields)
    return folder, log


def sweep(folder, columns):
    """Bias and the capacitances (F) that the deck wrote, one row per bias point."""
    rows = ac_points(folder, round(corners.get(CORNER).vdd / STEP), STEP, columns)
    return rows[:, 0], -rows[:, 1:].T / (2 * math.pi * FREQUENCY)


# ----------------------------------------------------------------------
# Input capacitance
# ----------------------------------------------------------------------
def test_input_capacitance(cases, tmp_path):
    cell = liberty_cell(CORNER, CELL)
    folder, _ = simulate(cases, tmp_path, "input_capacitance.sp", netlist=netlist())
    bias, (capacitance,) = sweep(folder, 1)
    average = np.trapezoid(capacitance, bias) / corners.get(CORNER).vdd

    # The transient and the AC sweep agree to 0.1%, the rest is margin
    pin = cell.get_group("pin", "A")
    for kind in ("rise_capacitance", "fall_capacitance", "capacitance"):
        assert math.isclose(pin[kind] * PF, average, rel_tol=0.01), kind


# ----------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------
def test_leakage_with_input_low(cases, tmp_path):
    cell = liberty_cell(CORNER, CELL)
    corner = corners.get(CORNER)
    states = {group["when"].value: group["value"] for group in cell.get_groups("leakage_power")}
    _, log = simulate(cases, tmp_path, "off_nmos.sp", parameters=device_parameters(netlist(), "sg13_hv_nmos"))
    drain = spice.read_printed(log, ["i(vdrain)"], "off_nmos.sp")["i(vdrain)"]

    # The on PMOS has no drain bias and no gate current in these models, so it adds far less than 1%
    assert math.isclose(states["!A"] * PW, -drain * corner.vdd, rel_tol=0.01)


# ----------------------------------------------------------------------
# Switching energy
# ----------------------------------------------------------------------
def test_heavy_load_energy_against_wiring():
    cell = liberty_cell(CORNER, CELL)
    vdd = corners.get(CORNER).vdd
    rise, load = energy(cell, "rise_power", 0, -1)
    fall, _ = energy(cell, "fall_power", 0, -1)
    switched = (load + wiring(netlist(), CELL, "Y")) * vdd ** 2

    # Device charge on Y, about 4 fF or 2% here, is not in the wiring sum
    assert math.isclose(rise + load * vdd ** 2, switched, rel_tol=0.04)
    assert abs(fall) < 0.01 * switched


def test_heavy_load_energy_per_edge(cases, tmp_path):
    cell = liberty_cell(CORNER, CELL)
    vdd = corners.get(CORNER).vdd
    rise, _ = energy(cell, "rise_power", 0, -1)
    fall, _ = energy(cell, "fall_power", 0, -1)
    folder, _ = simulate(cases, tmp_path, "output_charge.sp", netlist=netlist())
    bias, (output_from_a, supply_from_a, output_from_y, supply_from_y) = sweep(folder, 4)

    # Charge gained by the cell's Y and VDD terminals as A falls and Y rises
    output = np.trapezoid(output_from_y, bias) - np.trapezoid(output_from_a, bias)
    supply = np.trapezoid(supply_from_y, bias) - np.trapezoid(supply_from_a, bias)

    # A fast edge into 0.2 pF leaves almost no crowbar current or overshoot of Y, so each edge
    # draws just its change of stored charge from VDD. Both edges agree within 1% of V times the
    # charge on Y.
    allowance = 0.05 * output * vdd
    assert abs(rise - (output + supply) * vdd) < allowance
    assert abs(fall + supply * vdd) < allowance
