# ----------------------------------------------------------------------
# test_char_seq_second.py  Second sources for the kit flip-flop
# ----------------------------------------------------------------------
import math

import numpy as np
from liberty.parser import parse_liberty

from vorsa import tech
from vorsa.char import flow, kit, plan, seq, spice

from conftest import TYPICAL, ac_points, built, run_case, subcircuit_lines

CELL = "sg13g2_dfrbpq_1"
PF = PW = 1e-12
STEP = 0.005                    # V between AC bias points
FREQUENCY = 1e6                 # Hz
STATE = {"CLK": 0, "D": 0, "RESET_B": 1}


def liberty_cell():
    library = parse_liberty(built("kitref", "vorsa_kitref_typ.lib").read_text())
    assert str(library["leakage_power_unit"].value) == "1pW"
    return library.get_group("cell", CELL)


def netlist():
    return built("kitref", "extracted", f"{CELL}.spice")


def report(figure, table, second):
    print(f"second source: {CELL} {TYPICAL.name} {figure}: Liberty {table}, second source {second}")


# ----------------------------------------------------------------------
# Clock capacitance
# ----------------------------------------------------------------------
def test_clock_capacitance(cases, tmp_path):
    pin = liberty_cell().get_group("pin", "CLK")
    count = round(TYPICAL.vdd / STEP)
    run_case(cases / "char_seq" / "clock_capacitance.sp", tmp_path / "ac", TYPICAL, netlist=netlist(),
             count=count, step=STEP, frequency=spice.number(FREQUENCY))
    rows = ac_points(tmp_path / "ac", count, STEP, 1)
    capacitance = -rows[:, 1] / (2 * math.pi * FREQUENCY)
    average = np.trapezoid(capacitance, rows[:, 0]) / TYPICAL.vdd

    # The transient takes the larger charge of its edges, the AC sweep one path of DC states
    report("capacitance of CLK", f"{pin['capacitance'] * 1e3:.3f} fF", f"{average / PF * 1e3:.3f} fF")
    assert math.isclose(pin["capacitance"] * PF, average, rel_tol=0.02)


# ----------------------------------------------------------------------
# Leakage of one stored state
# ----------------------------------------------------------------------
def held_devices(levels):
    """Device lines of the cell with every net at a rail tied to that rail; nets between
    two off devices stay free."""
    ports = plan.subcircuit_ports(netlist(), CELL)
    lines = []
    for words in subcircuit_lines(netlist(), CELL):
        if words[0][0].lower() != "x":
            continue
        nets = ["vdd" if levels.get(net.lower()) == 1 else "0" if levels.get(net.lower()) == 0
                else f"free_{net.lower()}" for net in words[1:5]]
        lines.append(" ".join([words[0], *nets, *words[5:]]))
    assert ports == ("Q", "CLK", "D", "RESET_B", "VDD", "VSS") and lines
    return "\n".join(lines)


def test_leakage_of_a_stored_state(cases, tmp_path):
    cell = liberty_cell()
    states = {str(group["when"]).strip('"'): group["value"] for group in cell.get_groups("leakage_power")}
    condition = "!CLK&!D&RESET_B&!Q"

    # The characteriser's own state deck gives the node levels, read as rails
    found = kit.cells([CELL], TYPICAL)[CELL]
    target = plan.Target(CELL, netlist(), plan.subcircuit_ports(netlist(), CELL), found.inputs, found.outputs,
                         found.area, (0.1,), (0.01,), state=found.state, constraint_slews=(0.1,))
    job = seq.state_job(target, TYPICAL, STATE, 0, tmp_path, flow.THRESHOLDS, tech.KIT)
    log = spice.run(spice.prepare(job.folder, job.text))
    names = job.measure["nodes"]
    printed = spice.read_printed(log, [seq.held(name) for name in names], "state deck")
    levels = {name: 1 if printed[seq.held(name)] > 0.9 * TYPICAL.vdd else 0 if printed[seq.held(name)] <
              0.1 * TYPICAL.vdd else None for name in names}
    levels.update({"vdd": 1, "vss": 0, "q": 0, "clk": 0, "d": 0, "reset_b": 1})

    text = run_case(cases / "char_seq" / "held_state.sp", tmp_path / "held", TYPICAL, devices=held_devices(levels))
    drawn = -spice.read_printed(text, ["i(vvdd)"], "held_state.sp")["i(vvdd)"] * TYPICAL.vdd
    report(f"leakage with {condition}", f"{states[condition]:.2f} pW", f"{drawn / PW:.2f} pW")
    assert math.isclose(states[condition] * PW, drawn, rel_tol=0.01)
