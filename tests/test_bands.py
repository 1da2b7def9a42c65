# ----------------------------------------------------------------------
# test_bands.py         Band budget of the template
# ----------------------------------------------------------------------
import pytest

from vorsa import bands, cells, template
from vorsa.cells import Cell, Device, Resistor, Supply
from vorsa.errors import VorsaError

# Edges computed here from hv.toml and the rule values
TIE = 0.30 / 2
EDGES = {
    "nmos.bottom_min": TIE + 0.18 + 0.40,                  # tie pSD, pSD.j1
    "nmos.top_max":    min(3.36 - 0.31, 3.27 - 0.40),      # NW.d1.dig, pSD.j1
    "pmos.bottom_min": max(3.36 + 0.31, 3.27 + 0.40),      # NW.c1.dig, pSD.i1
    "pmos.top_max":    min(6.72 - TIE - 0.21, 6.54 - 0.40), # Act.b, pSD.i1
    "rppd.bottom_min": TIE + 0.18 + 0.31 + 0.18,           # tie pSD, EXTB.c, Rppd.d
    "rppd.top_max":    3.27 - 0.31 - 0.18,                 # P+ band, EXTB.c, Rppd.d
    "psd.top_max":     6.72 - TIE - 0.03,                  # pSD.d1
    "nwell.top_min":   6.72 + TIE + 0.24,                  # NW.e1.dig
}
NMOS_BOTTOM = EDGES["nmos.bottom_min"]
PMOS_TOP = EDGES["pmos.top_max"]
RPPD_BOTTOM = EDGES["rppd.bottom_min"]
RPPD_TOP = EDGES["rppd.top_max"]
PSD_TOP = EDGES["psd.top_max"]
NWELL_OVERHANG = EDGES["nwell.top_min"] - 6.72
STEP = 0.005


def probe_cell(device):
    return Cell(
        name="PROBE",
        description="band probe",
        pins=[],
        supplies=[Supply("VDD", "primary_power"), Supply("VSS", "primary_ground")],
        devices=[device],
    )


def test_derived_edges_match_hand_calculation():
    edges = bands.derived_edges(template.load())
    assert edges == pytest.approx(EDGES, abs=1e-9)


def test_template_within_its_bands():
    assert bands.template_faults(template.load()) == []


@pytest.mark.parametrize("cell", cells.built(), ids=lambda cell: cell.name)
def test_built_cells_within_bands(cell):
    assert bands.device_faults(cell, template.load()) == []


# ----------------------------------------------------------------------
# Template edges at and past the limit
# ----------------------------------------------------------------------
@pytest.mark.parametrize("top, faults", [(PMOS_TOP, 0), (PMOS_TOP + STEP, 1)], ids=["at", "past"])
def test_pmos_band_top(edited_template, top, faults):
    path = edited_template(r"^top_um\s*=\s*6\.14$", f"top_um = {round(top, 6)}")
    assert len(bands.template_faults(template.load(path))) == faults


@pytest.mark.parametrize("bottom, faults", [(NMOS_BOTTOM, 0), (NMOS_BOTTOM - STEP, 1)], ids=["at", "past"])
def test_nmos_band_bottom(edited_template, bottom, faults):
    path = edited_template(r"^bottom_um\s*=\s*0\.73$", f"bottom_um = {round(bottom, 6)}")
    assert len(bands.template_faults(template.load(path))) == faults


@pytest.mark.parametrize("bottom, faults", [(RPPD_BOTTOM, 0), (RPPD_BOTTOM - STEP, 1)], ids=["at", "past"])
def test_rppd_band_bottom(edited_template, bottom, faults):
    path = edited_template(r"^bottom_um\s*=\s*0\.82$", f"bottom_um = {round(bottom, 6)}")
    assert len(bands.template_faults(template.load(path))) == faults


@pytest.mark.parametrize("top, faults", [(RPPD_TOP, 0), (RPPD_TOP + STEP, 1)], ids=["at", "past"])
def test_rppd_band_top(edited_template, top, faults):
    path = edited_template(r"^top_um\s*=\s*2\.78$", f"top_um = {round(top, 6)}")
    assert len(bands.template_faults(template.load(path))) == faults


@pytest.mark.parametrize("top, faults", [(PSD_TOP, 0), (PSD_TOP + STEP, 1)], ids=["at", "past"])
def test_psd_band_top(edited_template, top, faults):
    path = edited_template(r"^pmos_top_um\s*=\s*6\.54$", f"pmos_top_um = {round(top, 6)}")
    found = bands.template_faults(template.load(path))
    assert len(found) == faults
    assert all(fault.startswith("P+ pSD band ends at") for fault in found)


@pytest.mark.parametrize("overhang, faults", [(NWELL_OVERHANG, 0), (NWELL_OVERHANG - STEP, 1)], ids=["at", "past"])
def test_nwell_top(edited_template, overhang, faults):
    path = edited_template(r"^top_overhang_um\s*=\s*0\.39$", f"top_overhang_um = {round(overhang, 6)}")
    found = bands.template_faults(template.load(path))
    assert len(found) == faults
    assert all(fault.startswith("NWell ends at") for fault in found)


def test_nan_band_edge_is_refused(edited_template):
    path = edited_template(r"^bottom_um\s*=\s*0\.73$", "bottom_um = nan")
    with pytest.raises(VorsaError):
        template.load(path)


# ----------------------------------------------------------------------
# Device fingers against the band height
# ----------------------------------------------------------------------
@pytest.mark.parametrize("extra, faults", [(0.0, 0), (STEP, 1)], ids=["at", "past"])
@pytest.mark.parametrize("model", ["sg13_hv_nmos", "sg13_hv_pmos"])
def test_finger_width(model, extra, faults):
    loaded = template.load()
    band = loaded.band(model)
    width = round(band.top_um - band.bottom_um + extra, 6)
    finger = Device("M1", model, "VDD", "VSS", "VSS", "VSS", w_um=width, l_um=0.45)
    assert len(bands.device_faults(probe_cell(finger), loaded)) == faults


@pytest.mark.parametrize("extra, faults", [(0.0, 0), (STEP, 1)], ids=["at", "past"])
def test_resistor_width(extra, faults):
    loaded = template.load()
    width = round(loaded.band("rppd").height_um + extra, 6)
    resistor = Resistor("R1", "rppd", "VDD", "VSS", "VSS", w_um=width, l_um=9.57)
    assert len(bands.device_faults(probe_cell(resistor), loaded)) == faults


def test_device_without_band():
    device = Device("M1", "nomodel", "VDD", "VSS", "VSS", "VSS", w_um=1.0, l_um=0.45)
    assert len(bands.device_faults(probe_cell(device), template.load())) == 1
