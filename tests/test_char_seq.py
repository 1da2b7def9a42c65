# ----------------------------------------------------------------------
# test_char_seq.py      Flip-flop decks, searches and tables
# ----------------------------------------------------------------------
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from conftest import TYPICAL
from vorsa import tech
from vorsa.char import kit, plan, seq
from vorsa.char.measure import Thresholds
from vorsa.errors import VorsaError

NS, PF = 1e-9, 1e-12
THRESHOLDS = Thresholds()
STATE = seq.State(("IQ", "IQN"), "CLK", True, "D", (("RESET_B", 0, 0),))
CASES = Path(__file__).parent / "cases" / "char_seq"
FLOP = plan.Target("sg13g2_dfrbpq_1", CASES / "flop.spice", ("Q", "CLK", "D", "RESET_B", "VDD", "VSS"),
                   ("CLK", "D", "RESET_B"), {"Q": "IQ"}, 48.9888, (0.1,), (0.01,), state=STATE,
                   constraint_slews=(0.1,))
WHERE = "sg13g2_dfrbpq_1 setup_D_rise against CLK at typ, D slew 0.1 ns, CLK slew 0.1 ns"


# ----------------------------------------------------------------------
# The state element
# ----------------------------------------------------------------------
def test_kit_flip_flop():
    cell = kit.cells(["sg13g2_dfrbpq_1"], TYPICAL)["sg13g2_dfrbpq_1"]
    assert cell.state == STATE
    assert cell.constraint_slews == (0.0186, 0.51636, 1.263, 2.5074)
    assert kit.cells(["sg13g2_inv_1"], TYPICAL)["sg13g2_inv_1"].state is None


@pytest.mark.parametrize("fields, reason", [
    ({"clear": "!RESET_B", "preset": "!SET_B"}, "has both clear and preset"),
    ({"next_state": "!D"}, "next_state '!D' stores the inverted data"),
    ({"next_state": "D&SE"}, "next_state 'D&SE' is not one pin"),
    ({"clocked_on": "CLK&EN"}, "clocked_on 'CLK&EN' is not one pin"),
    ({"inputs": ("CLK", "D", "RESET_B", "SE")}, "input SE is not its clock, data or asynchronous pin"),
    ({"outputs": {"Q": "IQ&D"}}, "Q: output function 'IQ&D' is not a state variable"),
])
def test_state_refused(fields, reason):
    settings = {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B", "preset": "",
                "inputs": ("CLK", "D", "RESET_B"), "outputs": {"Q": "IQ"}} | fields
    with pytest.raises(VorsaError, match=f"^nokit_dff: {reason}.*does not handle yet"):
        seq.state("nokit_dff", ("IQ", "IQN"), **settings)


def test_state_naming_no_input():
    with pytest.raises(VorsaError, match="^nokit_dff: its ff names RESET_B, which is no input$"):
        seq.state("nokit_dff", ("IQ", "IQN"), "CLK", "D", clear="!RESET_B", inputs=("CLK", "D"), outputs={"Q": "IQ"})


def test_state_of_a_falling_clock_and_preset():
    found = seq.state("nokit_dff", ("IQ", "IQN"), "!CLK", "D", preset="SET", inputs=("D", "CLK", "SET"),
                      outputs={"QN": "IQN", "Q": "!IQN"})
    assert (found.clock, found.rising, found.asynchronous) == ("CLK", False, (("SET", 1, 1),))
    assert (found.inverted("IQN"), found.inverted("!IQN"), found.inverted("IQ")) == (True, False, False)


def test_combinational_cell_refused_with_state():
    target = plan.Target("nokit_dff", Path("x.spice"), ("Q", "CLK", "VDD", "VSS"), ("CLK",), {"Q": "IQ"}, 1.0,
                         (0.1,), (0.01,))
    with pytest.raises(VorsaError, match="^nokit_dff: function of Q names IQ, which are no inputs"):
        target.arcs()


# ----------------------------------------------------------------------
# Input waveforms
# ----------------------------------------------------------------------
def points(text):
    values = [float(word) for word in text.split()]
    return list(zip(values[::2], values[1::2]))


def test_pulse_shorter_than_its_ramp_is_a_triangle():
    edges = [seq.Edge("CLK", 1, 1e-9, 0.2e-9), seq.Edge("CLK", 0, 1.1e-9, 0.2e-9)]
    found = points(seq.pwl(0, edges, 1.2))
    assert found[:2] == [(0.0, 0.0), (0.9e-9, 0.0)]
    assert found[2] == pytest.approx((1.05e-9, 0.9), rel=1e-6)
    assert found[3] == pytest.approx((1.2e-9, 0.0), rel=1e-6)


def test_edge_to_the_level_held_refused():
    with pytest.raises(VorsaError, match="input D moves to 1, the level it holds"):
        seq.pwl(1, [seq.Edge("D", 1, 1e-9, 0.1e-9)], 1.2)


# ----------------------------------------------------------------------
# Searches
# ----------------------------------------------------------------------
def linear(edge):
    """A margin that passes from edge on, and the list of values it was asked at."""
    asked = []

    def margin(value):
        asked.append(value)
        return float(np.clip((value - edge) / (0.1 * NS), -0.5, 0.5))
    return margin, asked


@pytest.mark.parametrize("steps", [1, 3, 6])
def test_search_stops_at_its_step_count(steps):
    margin, asked = linear(0.123 * NS)
    value, runs = seq.search(margin, 0.0, 0.025 * NS, WHERE, steps=steps)
    bracket = len(asked) - steps
    assert runs == len(asked) and bracket >= 2
    assert value >= 0.123 * NS and margin(value) >= 0


def test_search_takes_two_steps_unless_told():
    # a guess that fails and one step up that passes make the bracket, then two steps
    margin, asked = linear(0.01 * NS)
    _, runs = seq.search(margin, 0.0, 0.025 * NS, WHERE)
    assert seq.STEPS == 2 and runs == len(asked) == 2 + 2


@pytest.mark.parametrize("edge, within", [(0.05, 0.001), (-0.2, 0.001), (0.6, 0.05), (3.0, 0.2)])
def test_search_finds_the_least_passing_value(edge, within):
    # a far start leaves a wide bracket, which the fixed step count narrows only so far
    margin, _ = linear(edge * NS)
    value, _ = seq.search(margin, 0.0, 0.025 * NS, WHERE)
    assert edge * NS <= value < (edge + within) * NS


@pytest.mark.parametrize("result, outcome", [(0.5, "passes"), (-0.5, "fails")])
def test_search_with_no_change_across_its_bracket(result, outcome):
    with pytest.raises(VorsaError) as caught:
        seq.search(lambda value: result, 0.0, 0.025 * NS, WHERE)
    assert str(caught.value) == f"{WHERE}: the cell {outcome} across the whole bracket, so the search finds no value"


def test_search_with_no_margin():
    with pytest.raises(VorsaError, match=f"^{WHERE}: the run at 0 ns gives no margin"):
        seq.search(lambda value: float("nan"), 0.0, 0.025 * NS, WHERE)


# ----------------------------------------------------------------------
# The pass criterion
# ----------------------------------------------------------------------
def output_waves(crossing, rises, reference=1 * NS, end=3 * NS, vdd=1.2):
    """An output that moves from one rail to the other in 20 ps, through 50 % at crossing."""
    low, high = (0.0, vdd) if rises else (vdd, 0.0)
    times = np.array([0.0, crossing - 10e-12, crossing + 10e-12, end])
    return {"time": times, "v(Q)": np.array([low, low, high, high])}


@pytest.mark.parametrize("rises", [True, False])
@pytest.mark.parametrize("late, passes", [(-1e-12, True), (1e-12, False)])
def test_push_out_limit(rises, late, passes):
    delay, reference = 0.2 * NS, 1 * NS
    deadline = reference + (1 + seq.PUSH_OUT) * delay
    waves = output_waves(deadline + late, rises)
    found = seq.margin(FLOP, waves, 1.2, reference, int(rises), True, deadline, 3 * NS, 0.5, "deck.sp")
    assert (found >= 0) == passes


@pytest.mark.parametrize("peak, passes", [(0.59, True), (0.61, False)])
def test_removal_keeps_the_forced_state(peak, passes):
    times = np.array([0.0, 1.5 * NS, 1.6 * NS, 1.7 * NS, 3 * NS])
    waves = {"time": times, "v(Q)": np.array([0.0, 0.0, peak, 0.0, 0.0])}
    found = seq.margin(FLOP, waves, 1.2, 1 * NS, 0, False, None, 3 * NS, 0.5, "deck.sp")
    assert (found >= 0) == passes


# Q and QN of a two-output flip-flop, one in time and one late: the late one decides
@pytest.mark.parametrize("late_output", ["Q", "QN"])
def test_latest_output_decides(late_output):
    flop = replace(FLOP, outputs={"Q": "IQ", "QN": "IQN"}, ports=FLOP.ports + ("QN",))
    delay, reference = 0.2 * NS, 1 * NS
    deadline = reference + (1 + seq.PUSH_OUT) * delay
    early, late = output_waves(deadline - 50e-12, True), output_waves(deadline + 50e-12, True)
    times = np.union1d(early["time"], late["time"])
    waves = {"time": times}
    for output, rises in (("Q", True), ("QN", False)):
        source = late if output == late_output else early
        rising = np.interp(times, source["time"], source["v(Q)"])
        waves[f"v({output})"] = rising if rises else 1.2 - rising
    found = seq.margin(flop, waves, 1.2, reference, 1, True, deadline, 3 * NS, 0.5, "deck.sp")
    assert found < 0


@pytest.mark.parametrize("guess", [0.0, -0.025 * NS])
def test_zero_margin_passes(guess):
    # the guess, or the first step from it, sits exactly on the edge, so it passes and is kept
    margin, _ = linear(0.0)
    value, _ = seq.search(margin, guess, 0.025 * NS, WHERE)
    assert value == 0.0


def test_output_not_at_its_old_level_refused():
    waves = output_waves(0.5 * NS, True)
    with pytest.raises(VorsaError, match="deck.sp: Q is 1.2 V before the tested edge, not 0 V"):
        seq.margin(FLOP, waves, 1.2, 1 * NS, 1, True, 1.5 * NS, 3 * NS, 0.5, "deck.sp")


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------
def fake_figures(jobs, delays=(0.1, 0.4, 0.2, 0.3), energies=(1.0, 2.0), charges=(1.0, 2.0)):
    """Figures of every job: the four edges of RESET_B that clear Q take delays in turn, the quiet
    falls of CLK energies in turn, and the rises of D charges in turn (fF at 1.2 V)."""
    figures = []
    turns = {"delay": iter(delays * 4), "energy": iter(energies * 8), "charge": iter(charges * 4)}
    for job in jobs:
        if job.kind == "state":
            figures.append({"power": 1e-9, "runs": 2})
        elif job.kind == "search":
            figures.append({"values": {0: [0.1]}, "runs": 5})
        else:
            found = []
            for event in job.measure["events"]:
                figure = {"pin": event["pin"], "rises": event["rises"], "label": event["label"], "outputs": {},
                          "energy": 0.5 * PF, "charge": 1.2e-15}
                if event["before"] != event["after"] and not event["label"]:
                    delay = next(turns["delay"]) if event["pin"] == "RESET_B" else 0.3
                    figure["outputs"]["Q"] = {"rises": bool(event["after"]), "delay": delay * NS, "slew": 0.05 * NS}
                elif event["pin"] == "CLK" and not event["rises"]:
                    figure["energy"] = next(turns["energy"]) * PF
                if event["pin"] == "D" and event["rises"]:
                    figure["charge"] = next(turns["charge"]) * 1.2e-15
                found.append(figure)
            figures.append({"events": found})
    return figures


@pytest.fixture(scope="module")
def flop_jobs():
    return seq.jobs(FLOP, TYPICAL, Path("/nonexistent"), THRESHOLDS, tech.KIT)


@pytest.mark.parametrize("delays", [(0.1, 0.4, 0.2, 0.3), (0.3, 0.2, 0.4, 0.1), (0.4, 0.1, 0.2, 0.3)])
def test_slowest_clear_either_order(flop_jobs, delays):
    tables, _, _ = seq.assemble(FLOP, TYPICAL, flop_jobs, fake_figures(flop_jobs, delays=delays))
    (output, related, timing_type, sense, found), clear = tables.delays
    assert (output, related, timing_type, sense) == ("Q", "CLK", "rising_edge", "non_unate")
    assert found["cell_rise"] == [[pytest.approx(0.3)]]
    assert clear[:4] == ("Q", "RESET_B", "clear", "positive_unate")
    assert clear[4] == {"cell_fall": [[pytest.approx(0.4)]], "fall_transition": [[pytest.approx(0.05)]]}


def test_clear_from_every_clock_and_data_level(flop_jobs):
    job = next(job for job in flop_jobs if job.kind == "sequence")
    levels = {"CLK": 0, "D": 0}
    found = []
    for event in job.measure["events"]:
        if event["pin"] in levels:
            levels[event["pin"]] = int(event["rises"])
        if event["pin"] == "RESET_B" and not event["rises"] and event["before"] == 1:
            found.append((levels["CLK"], levels["D"]))
    assert found == [(0, 0), (0, 1), (1, 0), (1, 1)]


@pytest.mark.parametrize("energies", [(1.0, 2.0), (2.0, 1.0)])
def test_largest_quiet_energy_either_order(flop_jobs, energies):
    tables, _, _ = seq.assemble(FLOP, TYPICAL, flop_jobs, fake_figures(flop_jobs, energies=energies))
    assert tables.passive["CLK"]["fall_power"] == [pytest.approx(2.0)]


@pytest.mark.parametrize("charges", [(1.0, 2.0), (2.0, 1.0)])
def test_largest_capacitance_either_order(flop_jobs, charges):
    _, capacitance, _ = seq.assemble(FLOP, TYPICAL, flop_jobs, fake_figures(flop_jobs, charges=charges))
    assert capacitance["D"] == (pytest.approx(0.002), pytest.approx(0.001))


def test_tables_and_runs(flop_jobs):
    tables, _, leakage = seq.assemble(FLOP, TYPICAL, flop_jobs, fake_figures(flop_jobs))
    assert [(item.timing_type, item.table) for item, _ in tables.constraints] == [
        ("setup_rising", "rise_constraint"), ("hold_rising", "rise_constraint"),
        ("setup_rising", "fall_constraint"), ("hold_rising", "fall_constraint"),
        ("recovery_rising", "rise_constraint"), ("removal_rising", "rise_constraint")]
    assert [(item.pin, item.table) for item, _ in tables.pulses] == [
        ("CLK", "rise_constraint"), ("CLK", "fall_constraint"), ("RESET_B", "fall_constraint")]
    assert tables.runs == {"delay": 1, "leakage": 24, "setup": 10, "hold": 10, "recovery": 5, "removal": 5,
                           "pulse": 15}
    assert len(leakage) == 12 and ("Q", 1) not in [key[-1] for key, _ in leakage if ("RESET_B", 0) in key]


def test_search_start_from_neighbours():
    assert seq.start([], 0.2 * NS, 0.025 * NS) == (None, 0.025 * NS)
    guess, step = seq.start([(0.1 * NS, 0.05 * NS)], 0.3 * NS, 0.025 * NS)
    assert (guess, step) == (0.05 * NS, pytest.approx((seq.NEAR_STEP + 0.02) * NS))
    guess, _ = seq.start([(0.1 * NS, 0.05 * NS), (0.2 * NS, 0.07 * NS)], 0.4 * NS, 0.025 * NS)
    assert guess == pytest.approx(0.11 * NS)


def test_missing_search_refused(flop_jobs):
    jobs = [job for job in flop_jobs if not (job.kind == "search" and job.key.kind == "hold")]
    with pytest.raises(VorsaError, match="sg13g2_dfrbpq_1 at typ: hold_D_rise lacks a search"):
        seq.assemble(FLOP, TYPICAL, jobs, fake_figures(jobs))


# ----------------------------------------------------------------------
# ngspice results
# ----------------------------------------------------------------------
@pytest.mark.parametrize("text, message", [
    (None, "ngspice wrote no out.txt"),
    ("0 0 0 0\n1e-9 nan 0 0\n", "line 1 has 4 values, not"),
    ("0 0 0 0 0 0 0 0 0\n1e-9 0 x 0 0 0 0 0 0\n", "line 2 is not numbers"),
])
def test_missing_or_garbled_waveform(flop_jobs, tmp_path, text, message):
    job = replace(next(job for job in flop_jobs if job.kind == "sequence"), folder=tmp_path / "run")
    job.folder.mkdir()
    if text is not None:
        (job.folder / "out.txt").write_text(text)
    with pytest.raises(VorsaError, match=message):
        seq.sequence_figures(job, "deck.sp")


def test_state_nodes(flop_jobs):
    job = next(job for job in flop_jobs if job.kind == "state")
    assert job.measure["nodes"] == ["net10"]
    assert "let held_net10 = v(xdut.net10)[last]\nprint held_net10" in job.text


@pytest.mark.parametrize("log, message", [
    ("", "deck.sp: ngspice printed no held_net10"),
    ("held_net10 = x\n", "deck.sp: held_net10 is 'x', not a number"),
])
def test_missing_or_garbled_state(flop_jobs, log, message):
    job = next(job for job in flop_jobs if job.kind == "state")
    with pytest.raises(VorsaError, match=message):
        seq.state_figures(job, log, "deck.sp", tech.KIT)


def test_result_with_a_stuck_output(flop_jobs, tmp_path):
    job = replace(next(job for job in flop_jobs if job.kind == "sequence"), folder=tmp_path / "run")
    job.folder.mkdir()
    end = job.measure["events"][-1]["end"]
    times = np.linspace(0, end, 20001)
    columns = [times]
    for pin in FLOP.inputs:
        edges = [seq.Edge(pin, int(event["rises"]), event["middle"], 2 * (event["middle"] - event["start"]))
                 for event in job.measure["events"] if event["pin"] == pin]
        first = seq.idle(STATE)[pin]
        pwl = np.array([float(word) for word in seq.pwl(first, edges, 1.2).split()]) if edges else None
        columns.append(np.interp(times, pwl[::2], pwl[1::2]) if edges else np.full_like(times, first * 1.2))
    columns += [np.zeros_like(times)] * (1 + len(FLOP.inputs) + 1)
    (job.folder / "out.txt").write_text("".join(" ".join(f"{value:.12g}" for value in row) + "\n"
                                                for row in zip(*columns)))
    with pytest.raises(VorsaError, match="input edge 4 .CLK.: output does not rise through 50% of the swing"):
        seq.sequence_figures(job, "deck.sp")


# ----------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------
def test_flip_flop_liberty(flop_jobs):
    from liberty.parser import parse_liberty

    from vorsa.char import run
    from vorsa.views import liberty

    tables, capacitance, leakage = seq.assemble(FLOP, TYPICAL, flop_jobs, fake_figures(flop_jobs))
    result = run.Result(FLOP, TYPICAL, {}, capacitance, leakage, tables)
    text = liberty.characterised("nokit_typ", TYPICAL, [result], [], THRESHOLDS, "nokit_typ.lib", seq.PUSH_OUT)
    library = parse_liberty(text)
    assert "within 10 % more than the unhindered clock-to-output delay" in str(library["comment"])
    cell = library.get_group("cell", "sg13g2_dfrbpq_1")
    ff = cell.get_group("ff")
    assert [str(arg) for arg in ff.args] == ["IQ", "IQN"]
    assert (str(ff["clocked_on"]), str(ff["next_state"]), str(ff["clear"])) == ('"CLK"', '"D"', '"!RESET_B"')
    types = {(pin.args[0], str(timing["related_pin"]).strip('"'), str(timing["timing_type"]))
             for pin in cell.get_groups("pin") for timing in pin.get_groups("timing")}
    assert types == {("Q", "CLK", "rising_edge"), ("Q", "RESET_B", "clear"), ("D", "CLK", "setup_rising"),
                     ("D", "CLK", "hold_rising"), ("RESET_B", "CLK", "recovery_rising"),
                     ("RESET_B", "CLK", "removal_rising"), ("CLK", "CLK", "min_pulse_width"),
                     ("RESET_B", "RESET_B", "min_pulse_width")}
    whens = [str(group["when"]) for group in cell.get_groups("leakage_power")]
    assert len(whens) == 12 and '"CLK&D&RESET_B&Q"' in whens
    assert str(cell.get_group("pin", "CLK")["clock"]) == "true"


# ----------------------------------------------------------------------
# Circuit tables
# ----------------------------------------------------------------------
def table_cell(**fields):
    from vorsa.cells import Cell, Pin, Supply
    pins = [Pin("Q", "output", "IQ"), Pin("CLK", "input"), Pin("D", "input"), Pin("RESET_B", "input")]
    return Cell("sg13g2_dfrbpq_1", "a flip-flop", pins, [Supply("VDD", "primary_power"),
                                                         Supply("VSS", "primary_ground")],
                slews=(0.1,), loads=(0.01,), **fields)


def test_circuit_table_flip_flop():
    from vorsa.char import flow
    cell = table_cell(clocked_on="CLK", next_state="D", clear="!RESET_B", constraint_slews=(0.1, 0.3))
    target = flow.target(cell, CASES / "flop.spice", 48.9888)
    assert (target.state, target.constraint_slews) == (STATE, (0.1, 0.3))
    assert flow.target(table_cell(), CASES / "flop.spice", 48.9888).state is None


def test_circuit_table_constraint_index_refused():
    from vorsa.char import flow
    cell = table_cell(clocked_on="CLK", next_state="D", clear="!RESET_B", constraint_slews=(0.1, 0.5))
    with pytest.raises(VorsaError, match="sg13g2_dfrbpq_1 constraint index: the step from 0.1 to 0.5"):
        flow.target(cell, CASES / "flop.spice", 48.9888)
