# ----------------------------------------------------------------------
# test_hvswdrv.py       Enable driver: G stage sizes and one column stage
# ----------------------------------------------------------------------
from dataclasses import replace

import pytest

from conftest import TYPICAL, built, liberty_arc, liberty_cell, pin_capacitance
from vorsa import cells, corners, stage
from vorsa.cells import hvswdrv as table
from vorsa.errors import VorsaError
from vorsa.layout import hvswdrv as layout


def with_width(monkeypatch, name, width):
    devices = [replace(entry, w_um=width) if entry.name == name else entry for entry in table.CELL.devices]
    monkeypatch.setattr(table, "CELL", replace(table.CELL, devices=devices))


# ----------------------------------------------------------------------
# G stage sizes
# ----------------------------------------------------------------------
@pytest.mark.parametrize("name, width", [("MN1", 4.0), ("MP1", 8.0)])
def test_stage_at_its_least(monkeypatch, name, width):
    with_width(monkeypatch, name, width)
    assert layout.devices(table.METHOD, None)


@pytest.mark.parametrize("name, width", [("MN1", 3.96), ("MP1", 7.96)])
def test_stage_under_its_least(monkeypatch, name, width):
    with_width(monkeypatch, name, width)
    with pytest.raises(VorsaError, match=f"HVSWDRV: G stage {name} is {width:g} um wide, under the"):
        layout.devices(table.METHOD, None)


def test_circuit_table_stage_sizes():
    stage_devices = {entry.model: entry for entry in table.CELL.devices if entry.drain == "G"}
    for model, least in table.G_STAGE_LEAST.items():
        assert stage_devices[model].w_um >= least
        assert stage_devices[model].gate == "EN" and stage_devices[model].fingers >= 2


def test_functions():
    functions = {pin.name: pin.function for pin in cells.get("HVSWDRV").pins if pin.direction == "output"}
    assert functions == {"G": "!EN", "ACK": "!FB"}


# ----------------------------------------------------------------------
# One stage of a column
# ----------------------------------------------------------------------
NETLISTS = {"HVSWDRV": "HVSWDRV.spice", "HVHDR_X8": "HVHDR_X8.spice"}


@pytest.fixture(scope="module")
def stages(tmp_path_factory):
    netlists = {name: built("extracted", path) for name, path in NETLISTS.items()}
    found = stage.measure(netlists, tmp_path_factory.mktemp("stage"))
    for corner, events in found.items():
        print(f"stage at {corner}: " + ", ".join(f"{name} {ns:.3f} ns" for name, ns in events.items()))
    return found


def test_stage_at_every_analog_corner(stages):
    assert list(stages) == [corner.name for corner in corners.load("analog")]


def test_least_stage_delay(stages):
    assert stage.LEAST_NS == 0.5
    assert min(events["ack"] for events in stages.values()) >= stage.LEAST_NS
    assert stages["ff_m40"]["ack"] == min(events["ack"] for events in stages.values())


# The stage from the Liberty arcs in turn: EN to G of the driver, G to GI of
# the finger and FB to ACK of the driver, each at the slew the one before
# gives and the load the next one takes
def test_stage_against_liberty(stages):
    driver, header = liberty_cell("tt_27", "HVSWDRV"), liberty_cell("tt_27", "HVHDR_X8")

    slew = stage.EN_RAMP_NS * 0.6
    load = pin_capacitance(header, "G")
    total = liberty_arc(driver, "EN", "G", "cell_fall", slew, load)
    slew = liberty_arc(driver, "EN", "G", "fall_transition", slew, load)
    total += liberty_arc(header, "G", "GI", "cell_fall", slew, pin_capacitance(driver, "FB"))
    slew = liberty_arc(header, "G", "GI", "fall_transition", slew, pin_capacitance(driver, "FB"))
    total += liberty_arc(driver, "FB", "ACK", "cell_rise", slew, pin_capacitance(driver, "EN"))
    print(f"stage at tt_27 from the Liberty arcs {total:.3f} ns, from the bench {stages['tt_27']['ack']:.3f} ns")
    assert total == pytest.approx(stages["tt_27"]["ack"], rel=0.15)


def test_stage_events_out_of_order(tmp_path):
    text = "en_at = 1e-10\ng_at = 2e-10\ngi_at = 1.5e-10\nack_at = 9e-10\n"
    with pytest.raises(VorsaError, match="G, GI and ACK do not follow EN in turn"):
        stage.times(text, tmp_path / "deck.sp")


def test_stage_event_missing(tmp_path):
    with pytest.raises(VorsaError, match="ngspice printed no ack_at"):
        stage.times("en_at = 1e-10\ng_at = 2e-10\ngi_at = 3e-10\n", tmp_path / "deck.sp")


def test_stage_netlist_missing():
    with pytest.raises(VorsaError, match="needs the netlist of HVHDR_X8"):
        stage.deck(TYPICAL, {"HVSWDRV": "HVSWDRV.spice"})
