# ----------------------------------------------------------------------
# test_column_second.py The column bench's figures against second sources
# ----------------------------------------------------------------------
import re

import pytest

from conftest import ROOT, liberty_arc as arc, liberty_cell, pin_capacitance as capacitance, signoff_run
from vorsa import corners, stage
from vorsa.sheets.header import corner_temps

RUNS = ROOT / "build" / "signoff" / "pgdom" / "spec" / "column_on"
ANALOG = [corner.name for corner in corners.load("analog")]


def printed(path, name):
    """The value a run's log printed under name, once."""
    assert path.is_file(), f"{path} is missing, so signoff run signoff/pgdom.toml must run before these tests"
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", path.read_text(), re.M)
    assert len(found) == 1, f"{path}: {name} printed {len(found)} times"
    return float(found[0])


@pytest.fixture(scope="module")
def spec():
    return signoff_run()[0]


def figure(spec, row, corner):
    return spec.values[(row, corner, float(corner_temps()[corner]))]


# The post script's ratio against ngspice's own measure of the two supply
# currents in the same run, and the row's figure against both
@pytest.mark.parametrize("corner", ANALOG)
def test_peak_ratio_against_measure(spec, corner):
    post = printed(RUNS / corner / "post.log", "peak_ratio")
    measured = printed(RUNS / corner / "run.log", "meas_peak_ratio")
    print(f"peak_ratio at {corner}: post {post:.4f}, ngspice measure {measured:.4f}")
    assert post == pytest.approx(measured, rel=0.01)
    assert figure(spec, "col_peak_ratio", corner) == pytest.approx(post, rel=1e-4)


# 2.2 RC of the gate line, with R from header_dc and C the G capacitance of
# HVHDR_X8's Liberty, plus the driver's own fall into that load
def test_gi_fall_against_rc(spec):
    header, driver = liberty_cell("tt_27", "HVHDR_X8"), liberty_cell("tt_27", "HVSWDRV")
    kohm = figure(spec, "hdr_gate_res", "tt_27")
    load = capacitance(header, "G")
    own = arc(driver, "EN", "G", "fall_transition", stage.EN_RAMP_NS * 0.6, load)
    hand = 2.2 * kohm * load + own
    bench = figure(spec, "col_gi_fall", "tt_27")
    print(f"GI fall at tt_27: 2.2 x {kohm:.3f} kohm x {load * 1e3:.2f} fF + {own:.3f} ns = {hand:.3f} ns, "
          f"bench {bench:.3f} ns")
    assert bench == pytest.approx(hand, rel=0.2)


# The least stage is the last one, whose ACK drives no next EN: the two
# driver arcs and the gate line from the Liberty in turn
def test_stage_min_against_liberty(spec):
    header, driver = liberty_cell("tt_27", "HVHDR_X8"), liberty_cell("tt_27", "HVSWDRV")
    slew = printed(RUNS / "tt_27" / "post.log", "stage_min_ns")
    en_slew = arc(driver, "FB", "ACK", "rise_transition", 0.3, capacitance(driver, "EN"))
    load = capacitance(header, "G")
    total = arc(driver, "EN", "G", "cell_fall", en_slew, load)
    g_slew = arc(driver, "EN", "G", "fall_transition", en_slew, load)
    total += arc(header, "G", "GI", "cell_fall", g_slew, capacitance(driver, "FB"))
    gi_slew = arc(header, "G", "GI", "fall_transition", g_slew, capacitance(driver, "FB"))
    total += arc(driver, "FB", "ACK", "cell_rise", gi_slew, 0.002)
    bench = figure(spec, "col_stage", "tt_27")
    print(f"least stage at tt_27: Liberty arcs {total:.3f} ns, bench {bench:.3f} ns")
    assert bench == pytest.approx(slew, rel=1e-4)
    assert bench == pytest.approx(total, rel=0.15)
