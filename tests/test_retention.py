# ----------------------------------------------------------------------
# test_retention.py     HVRETDFF_X1 across a power-down of VDD
# ----------------------------------------------------------------------
import dataclasses
import json
import math
import os
import re
import time
from concurrent.futures import ThreadPoolExecutor

import pytest

from vorsa import cells, corners, retention
from vorsa.char import plan, spice
from vorsa.errors import VorsaError

from conftest import ROOT, built, run_case

CELL = "HVRETDFF_X1"
PASS = 0.1                      # Q within this fraction of VDD of its expected rail
CORNERS = ("tt_27", "ss_150")
FIGURES = ROOT / "build" / "retention" / "figures.json"

# What a deck prints when every measure worked
LOG = """\
q_saved             =  3.300000e+00
q_saved = 3.300000e+00
q_opposite = 2.104000e-08
q_restored = 3.299999e+00
q_end = 3.300000e+00
vddr_hold = -2.500000e-10
vddr_late = 1.200000e-10
"""


@dataclasses.dataclass(frozen=True)
class Run:
    corner: corners.Corner
    stored: int
    restored: bool
    levels: dict
    currents: dict
    seconds: float


def netlist():
    return built("extracted", f"{CELL}.spice")


def conditions():
    """tt at 3.3 V 27 C, and the ss models at 3.0 V taken to 150 C."""
    slow = dataclasses.replace(corners.get("ss_125"), name="ss_150", temp=150.0)
    return {corner.name: corner for corner in (corners.get("tt_27"), slow)}


def simulate(deck, folder, path, corner, stored, restored):
    vdd = spice.number(corner.vdd)
    kind = "restore" if restored else "control"
    run_folder = folder / f"{corner.name}_{stored}_{kind}"

    start = time.perf_counter()
    log = run_case(deck, run_folder, corner, netlist=path, level=stored, case=kind,
                   stored=vdd if stored else "0", opposite="0" if stored else vdd,
                   restore=vdd if restored else "0")
    seconds = time.perf_counter() - start

    levels, currents = retention.read(log, run_folder / "deck.sp")
    return Run(corner, stored, restored, levels, currents, seconds)


def record(path, runs):
    rows = [{"corner": run.corner.name, "vdd_v": run.corner.vdd, "temp_c": run.corner.temp,
             "stored": run.stored, "restore": "pulsed" if run.restored else "held low",
             **{f"{name}_v": value for name, value in run.levels.items()},
             **{f"{name}_na": value * 1e9 for name, value in run.currents.items()}, "seconds": round(run.seconds, 2)} for run in runs]
    FIGURES.parent.mkdir(parents=True, exist_ok=True)
    FIGURES.write_text(json.dumps({"cell": CELL, "netlist": str(path), "pass_fraction": PASS, "runs": rows},
                                  indent=2) + "\n")


# ----------------------------------------------------------------------
# Bench runs
# ----------------------------------------------------------------------
@pytest.fixture(scope="module")
def bench(cases, tmp_path_factory):
    """Every run of the deck, by (corner, stored level, RESTORE pulsed)."""
    FIGURES.unlink(missing_ok=True)
    path = netlist()
    assert plan.subcircuit_ports(path, CELL) == tuple(cells.get(CELL).ports)

    folder = tmp_path_factory.mktemp("retention")
    jobs = [(corner, stored, restored) for corner in conditions().values()
            for stored in (0, 1) for restored in (True, False)]
    with ThreadPoolExecutor(len(os.sched_getaffinity(0))) as pool:
        runs = list(pool.map(lambda job: simulate(cases / "retention.sp", folder, path, *job), jobs))

    record(path, runs)
    for run in runs:
        print(f"retention: {run.corner.name} stored {run.stored} "
              f"{'restore' if run.restored else 'control'}: "
              + " ".join(f"{name} {value:.4g} V" for name, value in run.levels.items())
              + f", VDDR {run.currents['vddr_hold'] * 1e9:.3f} nA over the hold, "
              f"{run.currents['vddr_late'] * 1e9:.3f} nA over its last 20 ns, {run.seconds:.1f} s")
    return {(run.corner.name, run.stored, run.restored): run for run in runs}


def judge(run):
    rails = retention.expected(run.stored, run.restored)
    name, distance = retention.worst_level(run.levels, rails, run.corner.vdd)
    assert retention.passes(run.levels, rails, run.corner.vdd, PASS), \
        f"{name} is {distance:.3f} V from its rail at {run.corner.name}, stored {run.stored}"


@pytest.mark.parametrize("stored", [0, 1])
@pytest.mark.parametrize("corner", CORNERS)
def test_restore_brings_back_stored_level(bench, corner, stored):
    judge(bench[corner, stored, True])


@pytest.mark.parametrize("stored", [0, 1])
@pytest.mark.parametrize("corner", CORNERS)
def test_control_keeps_opposite_level(bench, corner, stored):
    judge(bench[corner, stored, False])


def test_vddr_current_over_hold(bench):
    written = json.loads(FIGURES.read_text())["runs"]
    for stored in (0, 1):
        run = bench["ss_150", stored, True]
        print(f"retention: VDDR current drawn at ss_150, stored {stored}: "
              f"{run.currents['vddr_hold'] * 1e9:.3f} nA over the 200 ns hold, "
              f"{run.currents['vddr_late'] * 1e9:.3f} nA over its last 20 ns")
        row, = [row for row in written
                if (row["corner"], row["stored"], row["restore"]) == ("ss_150", stored, "pulsed")]
        for name, value in run.currents.items():
            assert math.isclose(row[f"{name}_na"], value * 1e9)


def test_vddr_current_against_a_known_load(bench, cases, tmp_path):
    # A second source of the current's scale and sense: 1 Mohm more from
    # VDDR to ground draws VDD / 1 Mohm more from the source
    text = (cases / "retention.sp").read_text()
    line = "vvddr vddr 0 {vdd}\n"
    assert text.count(line) == 1
    deck = tmp_path / "retention_load.sp"
    deck.write_text(text.replace(line, line + "rload vddr 0 1meg\n"))
    corner = conditions()["ss_150"]
    loaded = simulate(deck, tmp_path, netlist(), corner, 1, True)
    base = bench["ss_150", 1, True]
    for name in retention.CURRENTS:
        added = loaded.currents[name] - base.currents[name]
        assert added == pytest.approx(corner.vdd / 1e6, rel=0.01), name


# A listed miss: with the balloon side moved from VDDR onto VDD, the
# latch still rebuilds its level from the charge left on its nodes when
# VDD returns after the 200 ns hold (and on the schematic after 2 us), so
# this bench cannot tell the two supplies apart. LVS catches that fault
# (retention_from_vdd).
@pytest.mark.xfail(reason="listed miss: a balloon latch on VDD keeps its level through the hold on charge alone")
@pytest.mark.parametrize("stored", [0, 1])
def test_balloon_on_vdd_loses_level(cases, tmp_path, stored):
    lines = netlist().read_text().splitlines()
    moved = [line if line.lower().startswith(".subckt") else re.sub(r"\bVDDR\b", "VDD", line) for line in lines]
    assert moved != lines
    variant = tmp_path / f"{CELL}.spice"
    variant.write_text("\n".join(moved) + "\n")
    corner = conditions()["ss_150"]
    run = simulate(cases / "retention.sp", tmp_path, variant, corner, stored, True)
    assert not retention.passes(run.levels, retention.expected(stored, True), corner.vdd, PASS)


# ----------------------------------------------------------------------
# Reading of the log
# ----------------------------------------------------------------------
def test_read_levels_and_drawn_current():
    levels, currents = retention.read(LOG, "deck.sp")
    assert levels == {"q_saved": 3.3, "q_opposite": 2.104e-08, "q_restored": 3.299999, "q_end": 3.3}
    assert currents == {"vddr_hold": 2.5e-10, "vddr_late": -1.2e-10}


@pytest.mark.parametrize("name", [*retention.LEVELS, *retention.CURRENTS])
def test_read_missing_measure(name):
    text = "\n".join(line for line in LOG.splitlines() if not line.startswith(name))
    with pytest.raises(VorsaError, match=f"printed no {name}"):
        retention.read(text, "deck.sp")


@pytest.mark.parametrize("value", ["3.3e+0x", "nan", "inf"])
def test_read_garbled_measure(value):
    with pytest.raises(VorsaError, match="q_end"):
        retention.read(LOG.replace("q_end = 3.300000e+00", f"q_end = {value}"), "deck.sp")


def test_read_empty_measure():
    with pytest.raises(VorsaError, match="printed no q_restored"):
        retention.read(LOG.replace("q_restored = 3.299999e+00", "q_restored ="), "deck.sp")


# ----------------------------------------------------------------------
# Expected rails and the pass level
# ----------------------------------------------------------------------
def test_expected_rails():
    assert retention.expected(1, True) == {"q_saved": 1, "q_opposite": 0, "q_restored": 1, "q_end": 1}
    assert retention.expected(0, True) == {"q_saved": 0, "q_opposite": 1, "q_restored": 0, "q_end": 0}
    assert retention.expected(1, False) == {"q_saved": 1, "q_opposite": 0, "q_restored": 0, "q_end": 0}
    assert retention.expected(0, False) == {"q_saved": 0, "q_opposite": 1, "q_restored": 1, "q_end": 1}


def test_expected_of_no_level():
    with pytest.raises(VorsaError, match="0 or 1"):
        retention.expected(0.5, True)


def levels_with(name, value, vdd=3.3, stored=1):
    rails = retention.expected(stored, True)
    levels = {key: rail * vdd for key, rail in rails.items()}
    levels[name] = value
    return levels, rails


@pytest.mark.parametrize("stored, rail_value", [(1, 3.3), (0, 0.0)])
@pytest.mark.parametrize("offset, passed", [(-1e-6, True), (1e-6, False)])
def test_pass_level_on_each_rail(stored, rail_value, offset, passed):
    # Towards the middle from either rail, just inside and just past the pass level
    inward = -1 if rail_value else 1
    levels, rails = levels_with("q_restored", rail_value + inward * (PASS * 3.3 + offset), stored=stored)
    assert retention.passes(levels, rails, 3.3, PASS) is passed


@pytest.mark.parametrize("offset, passed", [(-1e-6, True), (1e-6, False)])
def test_pass_level_beyond_rail(offset, passed):
    levels, rails = levels_with("q_end", 3.3 + PASS * 3.3 + offset)
    assert retention.passes(levels, rails, 3.3, PASS) is passed


@pytest.mark.parametrize("order", [("q_saved", "q_end"), ("q_end", "q_saved")])
def test_worst_level_in_both_orders(order):
    levels, rails = levels_with("q_saved", 3.0)
    levels["q_end"] = 2.5
    levels = {name: levels[name] for name in (*order, "q_opposite", "q_restored")}
    rails = {name: rails[name] for name in levels}
    name, distance = retention.worst_level(levels, rails, 3.3)
    assert name == "q_end"
    assert distance == pytest.approx(0.8, abs=1e-12)


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_level_not_finite(value):
    levels, rails = levels_with("q_opposite", value)
    with pytest.raises(VorsaError, match="not finite"):
        retention.passes(levels, rails, 3.3, PASS)


def test_level_missing():
    levels, rails = levels_with("q_opposite", 0.0)
    del levels["q_opposite"]
    with pytest.raises(VorsaError, match="do not match"):
        retention.passes(levels, rails, 3.3, PASS)


@pytest.mark.parametrize("vdd", [0.0, -3.3, float("nan")])
def test_supply_not_positive(vdd):
    levels, rails = levels_with("q_end", 3.3)
    with pytest.raises(VorsaError, match="positive"):
        retention.worst_level(levels, rails, vdd)


@pytest.mark.parametrize("fraction", [0.0, 0.5, float("nan")])
def test_pass_fraction_out_of_range(fraction):
    levels, rails = levels_with("q_end", 3.3)
    with pytest.raises(VorsaError, match="pass fraction"):
        retention.passes(levels, rails, 3.3, fraction)
