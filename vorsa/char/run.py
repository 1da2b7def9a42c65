# ----------------------------------------------------------------------
# run.py                Characterise cells through a process pool
# ----------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from concurrent.futures import FIRST_EXCEPTION, ProcessPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import click

from .. import tech
from ..errors import VorsaError
from ..template import ROOT
from . import plan, seq
from .measure import worst
from .plan import NS, PF

PJ = 1e-12


@dataclass
class Result:
    """Liberty figures of one cell at one corner: ns, pF, pJ and W."""
    target: plan.Target
    corner: object
    arcs: dict                    # Arc: {table name: [[value per load] per slew]}
    capacitance: dict             # input pin: (rise, fall)
    leakage: list                 # [(((pin, level), ...), watts)]
    sequential: object = None     # seq.Tables of a flip-flop


def workers():
    return len(os.sched_getaffinity(0))


def extract(config, names, to, out, variables=()):
    """Write CELL.spice for each name with signoff extract; variables are NAME=VALUE entries of [vars]."""
    if shutil.which("signoff") is None:
        raise VorsaError("signoff not found on the path")
    command = ["signoff", "extract", str(config), *names, "--to", str(Path(to).resolve()),
               "--out", str(Path(out).resolve()), "-j", str(workers())]
    for variable in variables:
        command += ["-D", variable]

    # signoff reads a configuration's paths from the folder it runs in
    done = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL, cwd=ROOT)
    if done.returncode != 0:
        last = (done.stderr or done.stdout).strip().splitlines()[-1:] or [f"exit code {done.returncode}"]
        raise VorsaError(f"signoff extract {' '.join(names)} failed: {last[0][:200]}")
    paths = {name: Path(to) / f"{name}.spice" for name in names}
    for name, path in paths.items():
        if not path.exists():
            raise VorsaError(f"signoff extract wrote no {path}")
    return paths


def execute(job, kit):
    return seq.execute(job, kit) if job.kind in seq.KINDS else plan.execute(job, kit)


def run_jobs(jobs, kit=tech.KIT, count=None, label="ngspice"):
    """Figures of every job, in order. The first failure stops the pool."""
    figures = [None] * len(jobs)
    with ProcessPoolExecutor(max_workers=count or workers()) as pool:
        pending = {pool.submit(execute, job, kit): at for at, job in enumerate(jobs)}
        with click.progressbar(length=len(jobs), label=label, file=sys.stderr) as bar:
            while pending:
                done, _ = wait(pending, return_when=FIRST_EXCEPTION)
                for future in done:
                    at = pending.pop(future)
                    error = future.exception()
                    if error is not None:
                        for other in pending:
                            other.cancel()
                        raise error if isinstance(error, VorsaError) else VorsaError(
                            f"{jobs[at].folder}: {type(error).__name__}: {error}")
                    figures[at] = future.result()
                    bar.update(1)
    return figures


def assemble(target, corner, jobs, figures):
    """Tables of a cell from its jobs' figures. A table takes the slowest side state at each point."""
    if target.state is not None:
        tables, capacitance, leakage = seq.assemble(target, corner, jobs, figures)
        return Result(target, corner, {}, capacitance, leakage, tables)

    # input charge of the first table point, or of runs of its own under the capacitance bias
    charging = "charge" if target.capacitance_bias else "timing"
    points, starts = {}, {}
    leakage = []
    charges = {pin: ([], []) for pin in target.inputs}
    for job, found in zip(jobs, figures):
        if (job.cell, job.corner) != (target.name, corner.name):
            continue
        if job.kind == "leakage":
            leakage.append((job.key, found["power"]))
            continue
        if job.kind not in ("timing", "start", "charge"):
            raise VorsaError(f"{target.name} at {corner.name}: a run of unknown kind {job.kind}")
        arc, side, slew_at, load_at = job.key
        if job.kind == "timing":
            points.setdefault(arc, {}).setdefault((slew_at, load_at), []).append((side, found["edges"]))
        if job.kind == "start":
            starts.setdefault((arc, slew_at, load_at, side), []).extend(found["edges"])
        if job.kind == charging and (slew_at, load_at) == (0, 0):
            for edge in found["edges"]:
                charges[arc.related][0 if edge["input_rises"] else 1].append(edge["input_charge"] / corner.vdd / PF)
    if not leakage:
        raise VorsaError(f"{target.name} at {corner.name}: no leakage run")

    arcs = {}
    for arc, grid in points.items():
        tables = {name: [[None] * len(target.loads) for _ in target.slews]
                  for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
        restarted = target.stacked if plan.second_start(target, arc)[1] else frozenset()
        for (slew_at, load_at), sides in grid.items():
            for edge in ("rise", "fall"):
                figures_ = []
                for side, edges in sides:
                    second = [found for found in starts.get((arc, slew_at, load_at, side), [])
                              if found["rises"] == (edge == "rise")]
                    if edge in restarted and not second:
                        raise VorsaError(f"{target.name} at {corner.name}: {arc.related} to {arc.pin} has no "
                                         f"second start of its {edge} at slew {slew_at}, load {load_at}")
                    figures_ += [slower(found, second) for found in edges if found["rises"] == (edge == "rise")]
                slowest = worst(figures_, key=lambda found: found["delay"])
                tables[f"cell_{edge}"][slew_at][load_at] = slowest["delay"] / NS
                tables[f"{edge}_transition"][slew_at][load_at] = slowest["slew"] / NS
                tables[f"{edge}_power"][slew_at][load_at] = slowest["energy"] / PJ
        missing = [name for name, table in tables.items() if any(value is None for line in table for value in line)]
        if missing:
            raise VorsaError(f"{target.name} at {corner.name}: {arc.related} to {arc.pin} lacks points of {missing[0]}")
        arcs[arc] = tables
    capacitance = {}
    for pin, (rises, falls) in charges.items():
        if not rises or not falls:
            raise VorsaError(f"{target.name} at {corner.name}: no run moves input {pin}")
        capacitance[pin] = (worst(rises), worst(falls))
    return Result(target, corner, arcs, capacitance, sorted(leakage))


def slower(edge, seconds):
    """The deck's edge with the larger delay and the larger slew of it and its second starts.

    Energy stays the deck's, whose edges each start from the level the other left."""
    found = dict(edge)
    for second in seconds:
        found["delay"] = max(found["delay"], second["delay"])
        found["slew"] = max(found["slew"], second["slew"])
    return found


def characterise(targets, corners, folder, thresholds, kit=tech.KIT, label="characterising"):
    """({corner name: [Result per target]}, run count) from one pool of runs over every corner."""
    jobs = []
    for corner in corners:
        for target in targets:
            planner = plan.jobs if target.state is None else seq.jobs
            jobs += planner(target, corner, Path(folder) / target.name / corner.name, thresholds, kit)
    figures = run_jobs(jobs, kit, label=label)
    count = sum(found.get("runs", 1) for found in figures)
    return {corner.name: [assemble(target, corner, jobs, figures) for target in targets] for corner in corners}, count
