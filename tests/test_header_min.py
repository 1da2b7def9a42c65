# ----------------------------------------------------------------------
# test_header_min.py    The header finger variant at Cnt.f
# ----------------------------------------------------------------------
import tomllib

import pytest

from vorsa import build, cells, tech
from vorsa.cells import hvhdr_x8
from vorsa.errors import VorsaError

from conftest import ROOT, built

VARIANT = "HVHDR_X8_MIN"


def load(name):
    return tomllib.loads((ROOT / "signoff" / name).read_text())


# ----------------------------------------------------------------------
# Circuit table
# ----------------------------------------------------------------------
def test_variant_differs_only_in_method():
    library, variant = cells.get("HVHDR_X8"), cells.get(VARIANT)
    assert variant.name == VARIANT
    assert variant.method.drain_contact_gate_um == tech.rule("Cnt.f")
    assert library.method.drain_contact_gate_um == 0.22
    assert (variant.pins, variant.supplies, variant.devices) == (library.pins, library.supplies, library.devices)
    assert VARIANT not in cells.BUILT
    assert VARIANT not in [cell.name for cell in cells.built()]


def test_variant_built_apart(tmp_path):
    assert build.folder(VARIANT, tmp_path) == tmp_path / "variants"
    assert build.folder("HVHDR_X8", tmp_path) == tmp_path


def test_unknown_variant_named():
    with pytest.raises(VorsaError, match="variants HVHDR_X8_MIN"):
        cells.get("HVHDR_X8_NOKIT")


def test_variant_run_keeps_the_library(vorsa, tmp_path):
    """A run of the variant alone writes no Liberty stub and keeps the characterisation record."""
    record = tmp_path / "char" / "run.json"
    record.parent.mkdir()
    record.write_text("{}")
    run = vorsa("cell", VARIANT, "--build", tmp_path)
    assert run.returncode == 0, run.stderr
    assert (tmp_path / "variants" / "gds" / f"{VARIANT}.gds").exists()
    assert (tmp_path / "variants" / "cdl" / f"{VARIANT}.cdl").read_text().splitlines()[1].startswith(
        f".SUBCKT {VARIANT} G GI VDD VDDV VSS")
    assert not (tmp_path / "lib").exists()
    assert not (tmp_path / "gds").exists()
    assert record.exists()


# ----------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------
def header_rows(limits):
    return {row["name"]: row for row in limits["spec"] if row["name"].startswith("hdr_")}


def test_rows_at_the_specification_limits():
    specification, variant = load("pgdom.limits.toml"), load("hdr_min.toml")
    assert variant["corner"] == specification["corner"]
    wanted, found = header_rows(specification), header_rows(variant)
    assert sorted(found) == sorted(wanted)
    for name, row in wanted.items():
        assert found[name] == {**row, "cell": VARIANT}, name
    assert [row["name"] for row in variant["spec"]] == list(found)


def test_deck_names_the_variant():
    deck = built("variants", "header_dc.sp").read_text()
    source = (ROOT / "benches" / "header_dc.sp").read_text()
    instances = [line for line in deck.splitlines() if line.startswith("x")]
    assert len(instances) == 3
    assert all(line.split()[-1] == VARIANT for line in instances)
    assert deck.replace(VARIANT, "HVHDR_X8") == source


# ----------------------------------------------------------------------
# Built variant
# ----------------------------------------------------------------------
def test_variant_sites_and_area():
    text = built("variants", "lef", f"{VARIANT}.lef").read_text()
    width, height = build.lef_size(VARIANT, text)
    assert round(width / 0.48) == 28
    assert hvhdr_x8.METHOD_MIN.drain_area_um2 == pytest.approx(8 * 2.0 * (2 * 0.11 + 0.16))

