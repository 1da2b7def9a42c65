# ----------------------------------------------------------------------
# test_header_liberty.py  Header leakage and energy against second sources
# ----------------------------------------------------------------------
import math
from dataclasses import replace

import numpy as np
import pytest

from vorsa import cells, corners, tech
from vorsa.char import flow, plan, spice
from vorsa.sheets import header

from conftest import ac_points, agrees, built, liberty_cell, run_case, signoff_run

CELL = "HVHDR_X8"
CORNERS = ("tt_27", "ss_125")
SWEPT = "tt_27"                 # corner of the AC runs
PF = PJ = 1e-12
LEAKAGE_FLOOR = 1e-3            # pW
BALANCE = 0.01                  # of the rise energy
STEP = 0.005                    # V between AC bias points
FREQUENCY = 1e6                 # Hz, far below the gate line's pole near 700 MHz
AC_VOLTS = 1.0                  # V at G in the AC runs


# ----------------------------------------------------------------------
# Built views
# ----------------------------------------------------------------------
def netlist(path=None):
    path = path or built("extracted", f"{CELL}.spice")
    assert plan.subcircuit_ports(path, CELL) == ("G", "GI", "VDD", "VDDV", "VSS")
    return path


def energy_tables(cell):
    """Rise and fall energy of G to GI in pJ, and the first load of the tables in F."""
    power, = cell.get_group("pin", "GI").get_groups("internal_power")
    assert power["related_pin"].value == "G"
    rise, fall = (power.get_group(kind) for kind in ("rise_power", "fall_power"))
    return rise.get_array("values"), fall.get_array("values"), rise.get_array("index_2")[0, 0] * PF


# ----------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------
def sweep(cases, tmp_path, vddv, load):
    """Bias of G, and the capacitance (F) from G to itself and to VDD plus VDDV at each bias."""
    corner = corners.get(SWEPT)
    count = round(corner.vdd / STEP)
    folder = tmp_path / f"gate_sweep_vddv_{vddv:g}"

    # The resistor body floats but for signoff's 1e15 ohm to ground. An operating point
    # that fails leaves a singular matrix or an aborted run in the log, and spice.run
    # raises on either.
    run_case(cases / "header" / "gate_sweep.sp", folder, corner, netlist=netlist(), vddv=spice.number(vddv),
             load=spice.number(load), ac=spice.number(AC_VOLTS), count=count, step=STEP,
             frequency=spice.number(FREQUENCY))

    rows = ac_points(folder, count, STEP, 2)
    gate, supplies = rows[:, 1:].T / (2 * math.pi * FREQUENCY * AC_VOLTS)

    # ngspice counts a source's current from its + node through the source, so
    # the drive at G reads negative and the supplies that take G's charge positive
    gate = -gate
    assert np.all(gate > 0) and np.all(supplies > 0)
    return rows[:, 0], gate, supplies


# ----------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------
def leakage_outside(figures):
    """Names of the leakage figures (pW) that lie further than the floor from zero."""
    return [name for name, value in figures.items() if not abs(value) <= LEAKAGE_FLOOR]


@pytest.mark.parametrize("corner", CORNERS)
def test_leakage_is_residue(corner):
    cell = liberty_cell(corner, CELL)
    figures = {f"when {group['when'].value}": group["value"] for group in cell.get_groups("leakage_power")}
    assert sorted(figures) == ["when !G", "when G"]
    figures["cell_leakage_power"] = cell["cell_leakage_power"]

    # Every terminal is at VDD or VSS with VDDV at VDD, and no DC path carries current
    assert not leakage_outside(figures), figures
    for wrong in (1.1e-3, -1.1e-3):
        assert leakage_outside(figures | {"when G": wrong}) == ["when G"]


def test_off_leakage_against_header_dc(tmp_path):
    spec, signed = signoff_run(CELL)
    corner = corners.get(SWEPT)
    assert corner == corners.get(SWEPT, "analog")
    leak = header.figure(spec, "hdr_leak_27", SWEPT, corner.temp) * 1e-12

    # The characteriser's own leakage run, on the netlist that header_dc ran on,
    # with VDDV at 0 V as in a domain that is off, so the finger holds all of VDD
    target = flow.target(cells.get(CELL), netlist(signed), liberty_cell(SWEPT, CELL)["area"])
    job = plan.leakage_job(replace(target, bias=(("VDDV", 0.0),)), corner, {"G": 1}, tmp_path, tech.KIT)
    power = plan.execute(job, tech.KIT)["power"]
    reference = leak * corner.vdd

    # Both runs count the same channel, junction and gate currents into VDDV,
    # and agree to 0.01 % here. 5 % is margin, far inside a factor of 2.
    tolerance = 0.05
    assert agrees(power, reference, tolerance), f"{power * 1e12:.4g} pW against {reference * 1e12:.4g} pW"
    for wrong in (0.0, 2 * power, power / 2, -power):
        assert not agrees(wrong, reference, tolerance)


# ----------------------------------------------------------------------
# Switching energy
# ----------------------------------------------------------------------
def balanced(rise, fall):
    """True if rise and fall energy cancel at every point, with the sense of G's charge."""
    worst = np.max(np.abs(rise + fall) / np.abs(rise))
    return bool(np.all(rise < 0) and np.all(fall > 0) and worst < BALANCE)


@pytest.mark.parametrize("corner", CORNERS)
def test_energy_sum(corner):
    rise, fall, _ = energy_tables(liberty_cell(corner, CELL))
    assert rise.shape == fall.shape and rise.size > 1

    # A rising G pushes the gate line's charge into VDD and VDDV, so rise_power is
    # negative, and the falling edge draws the same charge back
    assert balanced(rise, fall), f"worst sum {np.max(np.abs(rise + fall)) * 1e3:.3g} fJ"

    one_point = fall.copy()
    one_point[-1, -1] /= 2
    for wrong_rise, wrong_fall in ((rise, fall / 2), (fall, rise), (rise, one_point)):
        assert not balanced(wrong_rise, wrong_fall)


def test_rise_energy_against_coupled_charge(cases, tmp_path):
    cell = liberty_cell(SWEPT, CELL)
    vdd = corners.get(SWEPT).vdd
    rise, _, load = energy_tables(cell)
    bias, _, coupled = sweep(cases, tmp_path, vdd, load)
    reference = -vdd * np.trapezoid(coupled, bias)
    energy = rise[0, 0] * PJ

    # Charge is a function of the bias alone, so the transient and the AC sweep
    # agree to 0.01% here. 1% is margin, and far inside a factor of 2.
    tolerance = 0.01
    assert agrees(energy, reference, tolerance), f"{energy / PJ:.4g} pJ against {reference / PJ:.4g} pJ"
    for wrong in (2 * energy, energy / 2):
        assert not agrees(wrong, reference, tolerance)


# ----------------------------------------------------------------------
# Input capacitance
# ----------------------------------------------------------------------
def test_gate_capacitance_against_ac(cases, tmp_path):
    cell = liberty_cell(SWEPT, CELL)
    vdd = corners.get(SWEPT).vdd
    capacitance = cell.get_group("pin", "G")["capacitance"] * PF

    # GI carries no load, which G would charge through the resistor
    bias, gate, _ = sweep(cases, tmp_path, 0.0, 0.0)
    reference = np.trapezoid(gate, bias) / vdd

    # The two agree to 0.01% here, and 1% is margin that a factor of 2 far exceeds
    tolerance = 0.01
    assert agrees(capacitance, reference, tolerance), \
        f"{capacitance * 1e15:.4g} fF against {reference * 1e15:.4g} fF"
    for wrong in (2 * capacitance, capacitance / 2):
        assert not agrees(wrong, reference, tolerance)
