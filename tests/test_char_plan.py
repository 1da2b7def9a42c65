# ----------------------------------------------------------------------
# test_char_plan.py     Decks, figures and tables of the characteriser
# ----------------------------------------------------------------------
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from conftest import TYPICAL, inverter
from vorsa import tech
from vorsa.char import plan, run, spice
from vorsa.char.logic import Arc
from vorsa.char.measure import Thresholds
from vorsa.errors import VorsaError

FOLDER = Path("char")
PF = 1e-12

HEADER = plan.Target("HVHDR_X8", Path("header.spice"), ("G", "GI", "VDD", "VDDV", "VSS"), ("G",), {"GI": "G"},
                     10.0, (0.1, 0.2), (0.01, 0.02), bias=(("VDDV", 1.0),), capacitance_bias=(("VDDV", 0.0),),
                     passive=("GI",), settle=3.0)

# Five side states over its three arcs
GATED = plan.Target("HVOAI21_X1", Path("gated.spice"), ("A1", "A2", "B", "Y", "VDD", "VDDV", "VSS"),
                    ("A1", "A2", "B"), {"Y": "!((A1|A2)&B)"}, 10.0, (0.1, 0.2), (0.01, 0.02),
                    bias=(("VDDV", 1.0),), capacitance_bias=(("VDDV", 0.0),))


@pytest.fixture(autouse=True)
def no_models(monkeypatch):
    """Decks here are only read, so they go without the kit's model lines."""
    monkeypatch.setattr(spice, "model_lines", lambda corner, kit=tech.KIT: [])


def timing(target, slew_at=0, load_at=0):
    arc = target.arcs()[0]
    return plan.timing_job(target, TYPICAL, arc, arc.sides[0], slew_at, load_at, FOLDER, Thresholds(), tech.KIT)


def probes(job):
    line, = [line for line in job.text.splitlines() if line.startswith("wrdata")]
    return line.split()[2:]


# ----------------------------------------------------------------------
# Circuit
# ----------------------------------------------------------------------
@pytest.mark.parametrize("share, source", [(1.0, "vvddv vddv 0 1.2"), (0.5, "vvddv vddv 0 0.6")])
def test_bias_source(share, source):
    assert source in plan.circuit(replace(HEADER, bias=(("VDDV", share),)), 1.2, {"G": 0})


def test_stray_port_refused():
    with pytest.raises(VorsaError, match="HVHDR_X8: ports VDDV are no pins or supplies"):
        plan.circuit(replace(HEADER, bias=()), 1.2, {"G": 0})


# ----------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------
def test_leakage_volts():
    job = plan.leakage_job(HEADER, TYPICAL, {"G": 1}, FOLDER, tech.KIT)
    assert job.measure["volts"] == {"vdd": 1.2, "vss": 0.0, "vddv": 1.2, "g": 1.2}
    assert "print i(vvddv)" in job.text


def test_leakage_power():
    job = plan.leakage_job(HEADER, TYPICAL, {"G": 1}, FOLDER, tech.KIT)
    log = "i(vvdd) = -2.0e-09\ni(vvss) = 3.0e-09\ni(vvddv) = -5.0e-10\ni(vg) = 1.0e-12\n"
    expected = 1.2 * 2.0e-9 + 0.0 * -3.0e-9 + 1.2 * 5.0e-10 + 1.2 * -1.0e-12
    assert plan.leakage_figures(job, log, "deck.sp")["power"] == pytest.approx(expected, rel=1e-12, abs=0)


# ----------------------------------------------------------------------
# Timing decks
# ----------------------------------------------------------------------
def test_unbiased_supply_delivers_nothing():
    assert plan.supply_volts(HEADER, 1.2) == {"vdd": 1.2, "vddv": 1.2}
    assert plan.supply_volts(replace(HEADER, bias=(("VDDV", 0.0),)), 1.2) == {"vdd": 1.2}


@pytest.mark.parametrize("share, currents, supplies", [
    (0.5, ["i(vvdd)", "i(vvddv)"], [1.2, 0.6]),
    (0.0, ["i(vvdd)"],             [1.2]),
])
def test_probes_match_supplies(share, currents, supplies):
    job = timing(replace(HEADER, bias=(("VDDV", share),)))
    assert probes(job) == ["v(g)", "v(gi)", "i(vg)", *currents]
    assert job.measure["supplies"] == supplies


@pytest.mark.parametrize("passive, supplied", [(("GI",), 0.0), ((), 0.02 * PF)])
def test_supplied_load(passive, supplied):
    assert timing(replace(HEADER, passive=passive), load_at=1).measure["supplied_load"] == supplied


def tran_step(job):
    line, = [line for line in job.text.splitlines() if line.startswith("tran ")]
    return float(line.split()[-1])


@pytest.mark.parametrize("slews, loads, step", [
    ((0.03,), (0.001,), 1e-12),          # a fiftieth of the 50 ps ramp
    ((0.03,), (0.02,), 2e-12),           # 100 ohm times the load
    ((0.003,), (0.001,), 0.5e-12),       # at least 0.5 ps
    ((0.3,), (0.02,), 5e-12),            # a fiftieth of the ramp, at most 5 ps
    ((0.3,), (0.3,), 30e-12),            # 100 ohm times the load, past 5 ps
])
def test_largest_time_step(slews, loads, step):
    assert tran_step(timing(replace(HEADER, slews=slews, loads=loads))) == pytest.approx(step, rel=1e-9)


def test_settle_moves_second_edge():
    short, long = (timing(replace(HEADER, settle=settle)).measure["starts"] for settle in (1.0, 3.5))
    assert long[0] == short[0]
    assert long[1] - short[1] == pytest.approx(2.5e-9, rel=1e-9, abs=0)


# ----------------------------------------------------------------------
# Timing figures
# ----------------------------------------------------------------------
# Per supply: standing current, and the peak of a triangular pulse at each edge (A)
STANDING = (-2.0e-6, -5.0e-7)
PEAKS = ((-1.0e-3, -2.0e-4), (-3.0e-4, -4.0e-5))


def write_waveform(job, second=1.0):
    """out.txt of a run whose output follows the input one ramp later; second scales the second supply."""
    starts, end, vdd = job.measure["starts"], job.measure["end"], job.vdd
    ramp = 2 * (job.measure["middles"][0] - starts[0])
    first, last = starts
    breaks = {
        "input":  ([0, first, first + ramp, last, last + ramp, end], [0, 0, vdd, vdd, 0, 0]),
        "output": ([0, first + ramp, first + 2 * ramp, last + ramp, last + 2 * ramp, end], [0, 0, vdd, vdd, 0, 0]),
        "drive":  ([0, end], [0, 0]),
    }
    for supply, (standing, peaks) in enumerate(zip(STANDING, PEAKS)):
        scale = second if supply else 1.0
        levels = [standing, standing, standing + peaks[0], standing, standing, standing + peaks[1], standing, standing]
        moments = [0, first, first + ramp, first + 2 * ramp, last, last + ramp, last + 2 * ramp, end]
        breaks[supply] = (moments, [scale * level for level in levels])
    times = sorted({time for moments, _ in breaks.values() for time in moments})
    columns = [times, *(np.interp(times, moments, values) for moments, values in breaks.values())]
    job.folder.mkdir(parents=True)
    (job.folder / "out.txt").write_text("".join(" ".join(f"{value:.17g}" for value in row) + "\n"
                                                for row in zip(*columns)))
    return ramp


@pytest.mark.parametrize("passive", [("GI",), ()])
def test_energy_of_two_supplies(tmp_path, passive):
    job = replace(timing(replace(HEADER, bias=(("VDDV", 0.5),), passive=passive)), folder=tmp_path / "run")
    ramp = write_waveform(job)
    edges = plan.timing_figures(job, "deck.sp")["edges"]

    ends = [job.measure["starts"][1], job.measure["end"]]
    for at, (start, end) in enumerate(zip(job.measure["starts"], ends)):
        window = end - start
        hand = 0.0
        for volts, standing, peaks in zip((1.2, 0.6), STANDING, PEAKS):
            charge = -(standing * window + peaks[at] * ramp)
            standing_charge = -standing * window
            hand += volts * (charge - standing_charge)
        load = 0.0 if passive or at == 1 else 0.01 * PF * 1.2 ** 2
        assert edges[at]["energy"] == pytest.approx(hand - load, rel=1e-6, abs=0)


def test_second_supply_is_read(tmp_path):
    energies = []
    for second in (1.0, 0.5):
        job = replace(timing(HEADER), folder=tmp_path / f"run{second}")
        ramp = write_waveform(job, second)
        energies.append(plan.timing_figures(job, "deck.sp")["edges"][0]["energy"])
    assert energies[0] - energies[1] == pytest.approx(1.2 * 0.5 * -PEAKS[1][0] * ramp, rel=1e-6, abs=0)


# ----------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------
def test_charge_jobs():
    found = plan.jobs(GATED, TYPICAL, FOLDER, Thresholds(), tech.KIT)
    charged = [job for job in found if job.kind == "charge"]
    timed = [job for job in found if job.kind == "timing"]
    assert len(charged) == 5
    assert len(timed) == 5 * 2 * 2
    assert all(job.key[2:] == (0, 0) and job.folder.parent == FOLDER / "capacitance" for job in charged)
    assert all("vvddv vddv 0 0\n" in job.text for job in charged)
    assert all("vvddv vddv 0 1.2\n" in job.text for job in timed)


@pytest.mark.parametrize("target, load", [(HEADER, "cload gi 0 0\n"), (GATED, "cload y 0 1e-14\n")])
def test_charge_job_load(target, load):
    charged = [job for job in plan.jobs(target, TYPICAL, FOLDER, Thresholds(), tech.KIT) if job.kind == "charge"]
    assert charged and all(load in job.text for job in charged)


def test_no_charge_jobs_without_capacitance_bias():
    found = plan.jobs(replace(GATED, capacitance_bias=()), TYPICAL, FOLDER, Thresholds(), tech.KIT)
    assert {job.kind for job in found} == {"timing", "leakage"}


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------
INVERTER = inverter()

# Two side states, made up, so that one point holds two runs
LOW, HIGH = (("S", 0),), (("S", 1),)
ARC = Arc("Y", "A", "negative_unate", (LOW, HIGH))
LEAKAGE = (plan.Job("leakage", "HVINV_X1", "typ", FOLDER, "", 1.2, (("A", 0),)), {"power": 1e-9})


def ran(kind, side, delay=1e-9, charges=(1.2e-15, 1.2e-15), point=(0, 0)):
    """A job and its figures: input rise then fall, the output rise twice as slow as its fall."""
    job = plan.Job(kind, "HVINV_X1", "typ", FOLDER, "", 1.2, (ARC, side, *point))
    edges = []
    for rises, charge in zip((False, True), charges):
        late = delay * (2 if rises else 1)
        edges.append({"input_rises": not rises, "rises": rises, "delay": late, "slew": 2 * late,
                      "energy": late * 1e-3, "input_charge": charge})
    return job, {"edges": edges}


def assemble(target, *runs):
    jobs, figures = zip(*runs)
    return run.assemble(target, TYPICAL, list(jobs), list(figures))


@pytest.mark.parametrize("order", [1, -1])
def test_capacitance_from_charge_runs(order):
    target = replace(INVERTER, capacitance_bias=(("VDDV", 0.0),))
    charges = [ran("charge", LOW, charges=(1.2e-15, 3.6e-15)), ran("charge", HIGH, charges=(2.4e-15, 2.4e-15))]
    result = assemble(target, ran("timing", LOW, charges=(6e-15, 6e-15)), *charges[::order], LEAKAGE)
    assert result.capacitance["A"] == pytest.approx((0.002, 0.003), rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_capacitance_from_first_point(order):
    # the second point draws more charge than either side state of the first, and is not taken
    target = replace(INVERTER, slews=(0.1, 0.2))
    timings = [ran("timing", LOW, charges=(1.2e-15, 3.6e-15)), ran("timing", HIGH, charges=(2.4e-15, 2.4e-15)),
               ran("timing", LOW, charges=(9.6e-15, 9.6e-15), point=(1, 0))]
    result = assemble(target, *timings[::order], LEAKAGE)
    assert result.capacitance["A"] == pytest.approx((0.002, 0.003), rel=1e-9)


# Output rise then fall as (delay ns, slew ns, energy pJ), per side state and point. The slower
# side state has the faster slew and the smaller energy, and which side is slower changes with
# the edge and the point.
SLOW = ((3.0, 0.5, 0.2), (1.5, 0.3, 0.1))
FAST = ((2.0, 0.7, 0.6), (1.0, 4.0, 0.9))
CROSSED = {
    (LOW, (0, 0)):  (SLOW[0], FAST[1]),
    (HIGH, (0, 0)): (FAST[0], SLOW[1]),
    (LOW, (1, 0)):  (FAST[0], SLOW[1]),
    (HIGH, (1, 0)): (SLOW[0], FAST[1]),
}


def crossed(side, point):
    job = plan.Job("timing", "HVINV_X1", "typ", FOLDER, "", 1.2, (ARC, side, *point))
    rise, fall = CROSSED[side, point]
    edges = [{"input_rises": not rises, "rises": rises, "delay": delay * 1e-9, "slew": slew * 1e-9,
              "energy": energy * 1e-12, "input_charge": 1.2e-15}
             for rises, (delay, slew, energy) in ((False, fall), (True, rise))]
    return job, {"edges": edges}


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_side_state(order):
    timings = [crossed(side, point) for side, point in CROSSED]
    tables = assemble(replace(INVERTER, slews=(0.1, 0.2)), *timings[::order], LEAKAGE).arcs[ARC]
    for edge, (delay, slew, energy) in zip(("rise", "fall"), SLOW):
        for name, value in [(f"cell_{edge}", delay), (f"{edge}_transition", slew), (f"{edge}_power", energy)]:
            assert tables[name] == [[pytest.approx(value, rel=1e-9)]] * 2, name


def test_leakage_run_missing():
    with pytest.raises(VorsaError, match="HVINV_X1 at typ: no leakage run"):
        assemble(INVERTER, ran("timing", LOW))


def test_table_point_missing():
    with pytest.raises(VorsaError, match="A to Y lacks points of cell_rise"):
        assemble(replace(INVERTER, loads=(0.01, 0.02)), ran("timing", LOW), LEAKAGE)


@pytest.mark.parametrize("target, pin", [
    (replace(INVERTER, inputs=("A", "B")),                     "B"),
    (replace(INVERTER, capacitance_bias=(("VDDV", 0.0),)),     "A"),
])
def test_input_not_moved(target, pin):
    with pytest.raises(VorsaError, match=f"no run moves input {pin}$"):
        assemble(target, ran("timing", LOW), LEAKAGE)


def test_run_of_unknown_kind():
    with pytest.raises(VorsaError, match="HVINV_X1 at typ: a run of unknown kind noise"):
        assemble(INVERTER, ran("timing", LOW), ran("noise", LOW), LEAKAGE)


# ----------------------------------------------------------------------
# Second start of an edge through a stack
# ----------------------------------------------------------------------
NAND = plan.Target("NAND3", Path("nand3.spice"), ("Y", "A", "B", "C", "VDD", "VSS"), ("A", "B", "C"),
                   {"Y": "!(A&B&C)"}, 5.0, (0.1, 0.2), (0.01, 0.02), stacked=frozenset({"fall"}))
AND = plan.Target("AND2", Path("and2.spice"), ("A", "B", "X", "VDD", "VSS"), ("A", "B"),
                  {"X": "A&B"}, 5.0, (0.1,), (0.01,), stacked=frozenset({"rise"}))


@pytest.mark.parametrize("target, stacked, expected", [
    (NAND, set(),             (True, None)),          # no stack: rise then fall, nothing more
    (NAND, {"fall"},          (False, (True, 1))),    # the output falls as A rises, so A rises second
    (NAND, {"rise"},          (True, (False, 1))),
    (AND,  {"rise"},          (False, (True, 1))),    # positive unate: the output rises as A rises
    (AND,  {"fall"},          (True, (False, 1))),
    (NAND, {"rise", "fall"},  (True, (False, 2))),    # both: the deck in the other order
])
def test_second_start_order(target, stacked, expected):
    target = replace(target, stacked=frozenset(stacked))
    assert plan.second_start(target, target.arcs()[0]) == expected


def test_stacked_edge_comes_second_in_the_deck():
    job = next(job for job in plan.jobs(NAND, TYPICAL, FOLDER, Thresholds(), tech.KIT) if job.kind == "timing")
    assert job.measure["inputs"] == [False, True] and job.measure["rises"] == [True, False]
    source, = [line for line in job.text.splitlines() if line.startswith("va ")]
    assert source.startswith("va a 0 pwl(0 1.2 ")


def test_second_start_is_one_edge_from_dc():
    arc = NAND.arcs()[0]
    job = plan.timing_job(NAND, TYPICAL, arc, arc.sides[0], 1, 0, FOLDER, Thresholds(), tech.KIT,
                          first_rises=True, edges=1)
    assert job.measure["inputs"] == [True] and job.measure["rises"] == [False]
    assert len(job.measure["starts"]) == 1 and job.folder.name == "A_Y_B1_C1_s1_l0_dc_rise"
    source, = [line for line in job.text.splitlines() if line.startswith("va ")]
    assert len(source.split("pwl(")[1].split()) == 2 * 3 and source.startswith("va a 0 pwl(0 0 ")


@pytest.mark.parametrize("target, starts", [(NAND, 3 * 4), (replace(NAND, stacked=frozenset()), 0),
                                            (replace(NAND, stacked=frozenset({"rise", "fall"})), 3 * 4)])
def test_second_start_jobs(target, starts):
    found = plan.jobs(target, TYPICAL, FOLDER, Thresholds(), tech.KIT)
    assert sum(job.kind == "start" for job in found) == starts
    assert sum(job.kind == "timing" for job in found) == 3 * 4
    edges = {len(job.measure["starts"]) for job in found if job.kind == "start"}
    assert edges == (set() if not starts else {2} if len(target.stacked) == 2 else {1})


def write_edge(job, moves=True):
    """out.txt of a run whose output follows each input edge one ramp later."""
    starts, end, vdd = job.measure["starts"], job.measure["end"], job.vdd
    ramp = 2 * (job.measure["middles"][0] - starts[0])
    level = {True: vdd, False: 0.0}
    first_in, first_out = job.measure["inputs"][0], job.measure["rises"][0]
    moments, inputs, outputs = [0.0], [level[not first_in]], [level[not first_out]]
    for start, input_rises, rises in zip(starts, job.measure["inputs"], job.measure["rises"]):
        moments += [start, start + ramp, start + 2 * ramp]
        inputs += [inputs[-1], level[input_rises], level[input_rises]]
        outputs += [outputs[-1], outputs[-1], level[rises] if moves else outputs[-1]]
    moments.append(end)
    inputs.append(inputs[-1])
    outputs.append(outputs[-1])
    columns = [moments, inputs, outputs, [0.0] * len(moments), [0.0] * len(moments)]
    job.folder.mkdir(parents=True)
    (job.folder / "out.txt").write_text("".join(" ".join(f"{value:.17g}" for value in row) + "\n"
                                                for row in zip(*columns)))
    return ramp


def test_fall_first_deck_figures(tmp_path):
    job = next(job for job in plan.jobs(replace(NAND, loads=(0.0,)), TYPICAL, tmp_path, Thresholds(), tech.KIT)
               if job.kind == "timing")
    ramp = write_edge(job)
    edges = plan.timing_figures(job, "deck.sp")["edges"]
    assert [(edge["input_rises"], edge["rises"]) for edge in edges] == [(False, True), (True, False)]
    assert [edge["delay"] for edge in edges] == [pytest.approx(ramp, rel=1e-9)] * 2


def test_second_start_figures(tmp_path):
    arc = NAND.arcs()[0]
    job = plan.timing_job(NAND, TYPICAL, arc, arc.sides[0], 0, 0, tmp_path / "run", Thresholds(), tech.KIT,
                          first_rises=True, edges=1)
    ramp = write_edge(job)
    edge, = plan.timing_figures(job, "deck.sp")["edges"]
    assert (edge["input_rises"], edge["rises"]) == (True, False)
    assert edge["delay"] == pytest.approx(ramp, rel=1e-9)


@pytest.mark.parametrize("edges", [0, 3])
def test_deck_of_other_edge_counts_refused(edges):
    arc = NAND.arcs()[0]
    with pytest.raises(VorsaError, match=f"NAND3: a deck of {edges} input edges is no order"):
        plan.timing_job(NAND, TYPICAL, arc, arc.sides[0], 0, 0, FOLDER, Thresholds(), tech.KIT, edges=edges)


@pytest.mark.parametrize("edges, first_rises, suffix", [(2, True, ""), (2, False, "_fall_first"),
                                                         (1, True, "_dc_rise"), (1, False, "_dc_fall")])
def test_deck_folder_names_its_order(edges, first_rises, suffix):
    arc = NAND.arcs()[0]
    job = plan.timing_job(NAND, TYPICAL, arc, arc.sides[0], 0, 1, FOLDER, Thresholds(), tech.KIT,
                          first_rises=first_rises, edges=edges)
    assert job.folder.name == f"A_Y_B1_C1_s0_l1{suffix}"


def test_second_start_that_never_moves(tmp_path):
    arc = NAND.arcs()[0]
    job = plan.timing_job(NAND, TYPICAL, arc, arc.sides[0], 0, 0, tmp_path / "run", Thresholds(), tech.KIT,
                          first_rises=True, edges=1)
    write_edge(job, moves=False)
    with pytest.raises(VorsaError, match="input edge 1: output does not fall"):
        plan.timing_figures(job, "deck.sp")


def test_second_start_garbled(tmp_path):
    arc = NAND.arcs()[0]
    job = plan.timing_job(NAND, TYPICAL, arc, arc.sides[0], 0, 0, tmp_path / "run", Thresholds(), tech.KIT,
                          first_rises=True, edges=1)
    job.folder.mkdir(parents=True)
    (job.folder / "out.txt").write_text("0 0 1.2 0 0\n1e-9 0.6 nan 0 0\n")
    with pytest.raises(VorsaError, match="out.txt: line 2"):
        plan.timing_figures(job, "deck.sp")


# The deck of a NAND3 arc gives the output rise (A falls first) and the fall after it;
# its second start gives the fall again from a DC operating point.
NAND_ARC = NAND.arcs()[0]
NAND_STACKED = replace(NAND, slews=(0.1,), loads=(0.01,), inputs=("A",))


def nand_runs(deck_fall, start_fall, deck_slew=0.2e-9, start_slew=0.1e-9):
    side = NAND_ARC.sides[0]
    deck = plan.Job("timing", "NAND3", "typ", FOLDER, "", 1.2, (NAND_ARC, side, 0, 0))
    start = plan.Job("start", "NAND3", "typ", FOLDER, "", 1.2, (NAND_ARC, side, 0, 0))
    edges = [{"input_rises": False, "rises": True, "delay": 0.5e-9, "slew": 0.4e-9, "energy": 2e-15,
              "input_charge": 1.2e-15},
             {"input_rises": True, "rises": False, "delay": deck_fall, "slew": deck_slew, "energy": 1e-15,
              "input_charge": 2.4e-15}]
    second = [{"input_rises": True, "rises": False, "delay": start_fall, "slew": start_slew, "energy": 9e-15,
               "input_charge": 9.6e-15}]
    leakage = plan.Job("leakage", "NAND3", "typ", FOLDER, "", 1.2, (("A", 0),))
    return [(deck, {"edges": edges}), (start, {"edges": second}), (leakage, {"power": 1e-9})]


@pytest.mark.parametrize("deck_fall, start_fall", [(146.0e-12, 152.3e-12), (152.3e-12, 146.0e-12)])
@pytest.mark.parametrize("order", [1, -1])
def test_slower_of_two_starts(deck_fall, start_fall, order):
    tables = assemble(NAND_STACKED, *nand_runs(deck_fall, start_fall)[::order]).arcs[NAND_ARC]
    assert tables["cell_fall"] == [[pytest.approx(0.1523, rel=1e-9)]]
    assert tables["cell_rise"] == [[pytest.approx(0.5, rel=1e-9)]]


@pytest.mark.parametrize("deck_slew, start_slew", [(0.2e-9, 0.3e-9), (0.3e-9, 0.2e-9)])
def test_slower_slew_of_two_starts(deck_slew, start_slew):
    tables = assemble(NAND_STACKED, *nand_runs(150e-12, 140e-12, deck_slew, start_slew)).arcs[NAND_ARC]
    assert tables["fall_transition"] == [[pytest.approx(0.3, rel=1e-9)]]


def test_energy_and_charge_stay_the_decks():
    result = assemble(NAND_STACKED, *nand_runs(146.0e-12, 152.3e-12))
    assert result.arcs[NAND_ARC]["fall_power"] == [[pytest.approx(1e-3, rel=1e-9)]]
    assert result.capacitance["A"] == pytest.approx((0.002, 0.001), rel=1e-9)


def test_second_start_missing():
    runs = nand_runs(146.0e-12, 152.3e-12)
    with pytest.raises(VorsaError, match="NAND3 at typ: A to Y has no second start of its fall at slew 0, load 0"):
        assemble(NAND_STACKED, runs[0], runs[2])


def test_unstacked_edge_takes_no_second_start():
    runs = nand_runs(146.0e-12, 152.3e-12)
    tables = assemble(replace(NAND_STACKED, stacked=frozenset()), runs[0], runs[2]).arcs[NAND_ARC]
    assert tables["cell_fall"] == [[pytest.approx(0.146, rel=1e-9)]]
