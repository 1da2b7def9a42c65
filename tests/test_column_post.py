# ----------------------------------------------------------------------
# test_column_post.py   The column_on bench's post script
# ----------------------------------------------------------------------
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT

SCRIPT = ROOT / "benches" / "column_on.py"
CASES = Path(__file__).parent / "cases" / "column_on"
spec = importlib.util.spec_from_file_location("column_on", SCRIPT)
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

VDD = 3.3
NS = 1e-9
STEP = 0.01 * NS
END = 60 * NS
EN_AT = 1.05 * NS


def ramp(times, start, length, rising):
    """A straight edge from start over length, rising or falling over the swing."""
    share = np.clip((times - start) / length, 0.0, 1.0)
    return VDD * (share if rising else 1.0 - share)


def column(stages=None, falls=None, broken=None, stuck=None, peaks=(10e-3, 80e-3)):
    """Vectors of a made-up column: stage delays and GI fall times in ns per finger;
    ACK stops at finger broken, GI of finger stuck stops at 20 % of VDD."""
    stages = stages or [0.8] * post.FINGERS
    falls = falls or [0.5] * post.FINGERS
    times = np.arange(0.0, END + STEP / 2, STEP)
    vectors = {"time": times, "v(en)": ramp(times, 1.0 * NS, 0.1 * NS, True),
               "v(vddvs)": np.where(times < 2 * NS, 0.0, VDD), "v(vddvu)": np.where(times < 2 * NS, 0.0, VDD)}
    for name, peak in zip(("i(vvdds)", "i(vvddu)"), peaks):
        vectors[name] = -peak * np.exp(-((times - 3 * NS) / NS) ** 2)
    start = EN_AT
    for finger in range(1, post.FINGERS + 1):
        done = broken is None or finger < broken
        fall = falls[finger - 1] * NS / 0.8
        gi = ramp(times, start + 0.05 * NS, fall, False) if done else np.full(times.shape, VDD)
        if finger == stuck:
            gi = np.maximum(gi, 0.2 * VDD)
        vectors[f"v(gi{finger})"] = gi
        # ACK crosses half of VDD one stage delay after its EN did
        ack = ramp(times, start + stages[finger - 1] * NS - 0.05 * NS, 0.1 * NS, True) if done \
            else np.zeros(times.shape)
        vectors[f"v(ack{finger})"] = ack
        start += stages[finger - 1] * NS
    return vectors


def write(vectors, path):
    names = list(vectors)
    rows = np.array([vectors[name] for name in names]).T
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))
    return path


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------
def test_healthy_column():
    found = post.figures(column(), VDD)
    assert found["fingers_fell"] == 24 and found["stages_done"] == 24
    assert found["gi_fall_min_ns"] == pytest.approx(0.5, rel=1e-3)
    assert found["stage_min_ns"] == pytest.approx(0.8, rel=1e-3)
    assert found["t_ack_ns"] == pytest.approx(24 * 0.8, rel=1e-3)
    assert found["peak_ratio"] == pytest.approx(10 / 80, rel=1e-6)
    assert found["vddv_start_v"] == 0.0


def test_ack_that_never_rises():
    found = post.figures(column(broken=13), VDD)
    assert found["stages_done"] == 12 and found["fingers_fell"] == 12
    assert found["t_ack_ns"] == pytest.approx((END - EN_AT) / NS, rel=1e-6)
    assert found["stage_min_ns"] == pytest.approx(0.8, rel=1e-3)


# A stage whose ACK never rises ends the chain: the next stage has no EN
# edge, so a later ACK that rises anyway is no stage
def test_later_ack_after_a_missing_one_is_no_stage():
    vectors = column()
    vectors["v(ack13)"] = vectors["v(ack13)"] * 0.0
    found = post.figures(vectors, VDD)
    assert found["stages_done"] == 12
    assert found["t_ack_ns"] == pytest.approx((END - EN_AT) / NS, rel=1e-6)


def test_chain_broken_at_the_first_stage():
    found = post.figures(column(broken=1), VDD)
    assert found["fingers_fell"] == 0 and found["gi_fall_min_ns"] == 0.0
    assert found["stage_min_ns"] == pytest.approx((END - EN_AT) / NS, rel=1e-6)


def test_gi_that_stops_short_has_not_fallen():
    falls = [0.5] * 24
    falls[6] = 0.4
    found = post.figures(column(falls=falls, stuck=7), VDD)
    assert found["fingers_fell"] == 23
    assert found["gi_fall_min_ns"] == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("first, last", [(0.45, 0.6), (0.6, 0.45)])
def test_least_fall_in_both_orders(first, last):
    falls = [0.55] * 24
    falls[0], falls[23] = first, last
    assert post.figures(column(falls=falls), VDD)["gi_fall_min_ns"] == pytest.approx(0.45, rel=1e-3)


@pytest.mark.parametrize("first, last", [(0.62, 0.9), (0.9, 0.62)])
def test_least_stage_in_both_orders(first, last):
    stages = [0.8] * 24
    stages[0], stages[23] = first, last
    assert post.figures(column(stages=stages), VDD)["stage_min_ns"] == pytest.approx(0.62, rel=1e-3)


@pytest.mark.parametrize("peaks, ratio", [((10e-3, 80e-3), 0.125), ((80e-3, 10e-3), 8.0)])
def test_peak_ratio_is_staged_over_unstaged(peaks, ratio):
    assert post.figures(column(peaks=peaks), VDD)["peak_ratio"] == pytest.approx(ratio, rel=1e-6)


def test_en_that_never_rises():
    vectors = column()
    vectors["v(en)"] = np.zeros(vectors["time"].shape)
    with pytest.raises(post.BenchError, match="EN never rises"):
        post.figures(vectors, VDD)


# ----------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------
def test_read_back(tmp_path):
    vectors = column()
    found = post.read(write(vectors, tmp_path / "column_on.txt"))
    assert set(post.VECTORS) <= set(found)
    assert np.allclose(found["v(gi12)"], vectors["v(gi12)"])


def test_missing_vector(tmp_path):
    vectors = column()
    del vectors["v(ack24)"]
    with pytest.raises(post.BenchError, match=r"no vector v\(ack24\)"):
        post.read(write(vectors, tmp_path / "column_on.txt"))


@pytest.mark.parametrize("case, message", [("garbled.txt", "no vector"), ("none.txt", "not found")])
def test_garbled_or_missing_file(case, message):
    with pytest.raises(post.BenchError, match=message):
        post.read(CASES / case)


def test_garbled_line(tmp_path):
    path = write(column(), tmp_path / "column_on.txt")
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(lines[5].split()[3], "nan", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(post.BenchError, match="line 6 has"):
        post.read(path)


def test_script_prints_every_figure(tmp_path):
    write(column(broken=13), tmp_path / post.DATA)
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD)))
    assert done.returncode == 0, done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    assert names == ["vddv_start_v", "peak_ratio", "gi_fall_min_ns", "fingers_fell", "stage_min_ns",
                     "stages_done", "t_ack_ns"]


def test_script_fails_on_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD)))
    assert done.returncode != 0 and "column_on.txt not found" in done.stderr
