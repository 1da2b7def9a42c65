# ----------------------------------------------------------------------
# test_char_second.py   Second sources for HVINV_X1 power and capacitance
# ----------------------------------------------------------------------
import math
import re

import numpy as np
import pytest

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


def report(figure, table, second):
    """A line of the figures that the README quotes; pytest -rP prints it."""
    print(f"second source: {CELL} {CORNER} {figure}: Liberty {table}, second source {second}")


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
    report("capacitance of A", f"{pin['capacitance'] * 1e3:.3f} fF", f"{average / PF * 1e3:.3f} fF")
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
    report("leakage with A = 0", f"{states['!A']:.4f} pW", f"{-drain * corner.vdd / PW:.4f} pW")
    assert math.isclose(states["!A"] * PW, -drain * corner.vdd, rel_tol=0.01)


# ----------------------------------------------------------------------
# Switching energy
# ----------------------------------------------------------------------
@pytest.fixture(scope="module")
def heavy_load(cases, tmp_path_factory):
    """Liberty energies at the fastest slew into the largest load, with the charges of the AC sweep."""
    cell = liberty_cell(CORNER, CELL)
    vdd = corners.get(CORNER).vdd
    rise, load = energy(cell, "rise_power", 0, -1)
    fall, _ = energy(cell, "fall_power", 0, -1)
    folder, _ = simulate(cases, tmp_path_factory.mktemp("heavy_load"), "output_charge.sp", netlist=netlist())
    bias, (output_from_a, supply_from_a, output_from_y, supply_from_y) = sweep(folder, 4)

    # Charge gained by the cell's Y and VDD terminals as A falls and Y rises
    output = np.trapezoid(output_from_y, bias) - np.trapezoid(output_from_a, bias)
    supply = np.trapezoid(supply_from_y, bias) - np.trapezoid(supply_from_a, bias)
    return {"rise": rise, "fall": fall, "load": load, "wired": wiring(netlist(), CELL, "Y"),
            "output": output, "supply": supply, "vdd": vdd}


def energy_misses(rise, fall, load, wired, output, supply, vdd):
    """Names of the failing checks of the edge energies; load and wired are in F."""
    # A fast edge into 0.2 pF leaves almost no crowbar current or overshoot of Y, so each edge
    # draws just its change of stored charge from VDD. Both edges must agree within 5% of V times
    # the charge on Y, which is about 2 fJ against the 52 fJ of the rise.
    allowance = 0.05 * output * vdd

    # Device charge on Y, about 4 fF or 2% of the switched energy, is not in the wiring sum
    switched = (load + wired) * vdd ** 2
    checks = {
        "rise":                        abs(rise - (output + supply) * vdd) < allowance,
        "fall":                        abs(fall + supply * vdd) < allowance,
        "rise beside load and wiring": math.isclose(rise + load * vdd ** 2, switched, rel_tol=0.04),
        "fall beside load and wiring": abs(fall) < 0.01 * switched,
    }
    return [name for name, passed in checks.items() if not passed]


def test_heavy_load_energy_per_edge(heavy_load):
    figures = heavy_load
    vdd = figures["vdd"]
    report("Y rising at the first slew into the last load, with the load's C V^2",
           f"{(figures['rise'] + figures['load'] * vdd ** 2) / PJ:.3f} pJ",
           f"{(figures['load'] + figures['wired']) * vdd ** 2 / PJ:.3f} pJ")
    report("rise_power and fall_power there", f"{figures['rise'] / PJ:.4f}, {figures['fall'] / PJ:.4f} pJ",
           f"{(figures['output'] + figures['supply']) * vdd / PJ:.4f}, {-figures['supply'] * vdd / PJ:.4f} pJ")
    assert energy_misses(**heavy_load) == []


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("factor", [0.0, 0.5, 2.0])
def test_scaled_energy_refused(heavy_load, edge, factor):
    assert edge in energy_misses(**(heavy_load | {edge: factor * heavy_load[edge]}))


def test_wiring_without_capacitor(cases):
    path = cases / "char_second" / "no_wiring_on_y.spice"
    with pytest.raises(pytest.fail.Exception, match=re.escape(f"{path}: no capacitor of {CELL} has a plate on Y,")):
        wiring(path, CELL, "Y")
