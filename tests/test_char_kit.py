# ----------------------------------------------------------------------
# test_char_kit.py      Kit Liberty and the kit-cell configuration
# ----------------------------------------------------------------------
from pathlib import Path

import pytest

from conftest import TYPICAL, one_line
from vorsa.char import flow, kit, plan
from vorsa.corners import Corner
from vorsa.errors import VorsaError

SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)


@pytest.fixture(scope="module")
def kit_cells():
    return kit.cells(["sg13g2_inv_1", "sg13g2_nand2_1"], TYPICAL)


# ----------------------------------------------------------------------
# Kit Liberty
# ----------------------------------------------------------------------
def test_typical_library_path():
    assert kit.library_path(TYPICAL).name == "sg13g2_stdcell_typ_1p20V_25C.lib"


@pytest.mark.parametrize("name, inputs, function, area", [
    ("sg13g2_inv_1", ("A",), "!(A)", 5.4432),
    ("sg13g2_nand2_1", ("A", "B"), "!(A*B)", 7.2576),
])
def test_kit_cell(kit_cells, name, inputs, function, area):
    cell = kit_cells[name]
    assert (cell.inputs, cell.outputs, cell.area) == (inputs, {"Y": function}, area)
    assert (cell.slews, cell.loads) == (SLEWS, LOADS)


def test_small_library(cases):
    cell = kit.cells(["sg13g2_inv_1"], TYPICAL, path=cases / "char" / "inv.lib")["sg13g2_inv_1"]
    assert (cell.inputs, cell.outputs, cell.area, cell.slews, cell.loads) == \
        (("A",), {"Y": "!A"}, 5.4432, (0.1, 0.2), (0.01, 0.02))


def test_cell_not_in_library(cases):
    with pytest.raises(VorsaError, match="inv.lib: no cell sg13g2_nand2_1"):
        kit.cells(["sg13g2_inv_1", "sg13g2_nand2_1"], TYPICAL, path=cases / "char" / "inv.lib")


@pytest.mark.parametrize("name", ["garbled.lib", "no_area.lib"])
def test_garbled_library(cases, name):
    with pytest.raises(VorsaError, match=name):
        kit.cells(["sg13g2_inv_1"], TYPICAL, path=cases / "char" / name)


@pytest.mark.parametrize("text", ["", "/* nothing */\n"])
def test_empty_library(tmp_path, text):
    path = tmp_path / "empty.lib"
    path.write_text(text)
    with pytest.raises(VorsaError, match="empty.lib: not Liberty"):
        kit.cells(["sg13g2_inv_1"], TYPICAL, path=path)


def test_library_missing(tmp_path):
    with pytest.raises(VorsaError, match="none.lib not found"):
        kit.cells(["sg13g2_inv_1"], TYPICAL, path=tmp_path / "none.lib")


def test_corner_without_library():
    with pytest.raises(VorsaError, match="sg13g2_stdcell_typ_2p00V_25C.lib not found"):
        kit.cells(["sg13g2_inv_1"], Corner("typ", "tt", 2.0, 25.0))


def test_process_without_library():
    with pytest.raises(VorsaError, match="process sf"):
        kit.library_path(Corner("sf", "sf", 1.2, 25.0))


# ----------------------------------------------------------------------
# Kit-cell configuration
# ----------------------------------------------------------------------
def test_reference_setup(root, monkeypatch):
    monkeypatch.chdir(root)
    corner, names, path, variable = flow.reference_setup()
    assert corner == TYPICAL
    assert names == ["sg13g2_inv_1", "sg13g2_nand3_1", "sg13g2_nor3_1", "sg13g2_dfrbpq_1"]
    assert path == root / "build" / "kitref" / "vorsa_kitref_typ.lib"
    assert variable == f"build={root / 'build'}"


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"^\[\[corner\]\]$", "[typical]", "needs one"),
    (r"^\[library\]$", '[[corner]]\nname = "slow"\nprocess = "ss"\nvdd = 1.08\ntemp = 125\n'
                       'lib = ["build/kitref/slow.lib"]\n\n[library]', "needs one"),
    (r"^lib .*$", 'lib = ["build/kitref/one.lib", "build/kitref/two.lib"]', "needs one"),
    (r"^lib .*$", "lib = []", "needs one"),
    (r"^vdd .*$", 'vdd = "high"', r"\[\[corner\]\] 1: vdd must be a finite number, not 'high'"),
    (r"^cells .*$", "cells = []", "cells must be a list"),
    (r"^cells .*$", 'cells = "sg13g2_inv_1"', "cells must be a list"),
])
def test_reference_setup_faulty(edited_template, root, pattern, replacement, message):
    path = edited_template(pattern, replacement, source=root / "signoff" / "kitref.toml")
    with pytest.raises(VorsaError, match=f"kitref.toml: .*{message}"):
        flow.reference_setup(path)


def test_reference_setup_garbled(cases):
    with pytest.raises(VorsaError, match="garbled_kitref.toml: not valid TOML"):
        flow.reference_setup(cases / "char" / "garbled_kitref.toml")


def test_reference_setup_missing(tmp_path):
    with pytest.raises(VorsaError, match="none.toml not found"):
        flow.reference_setup(tmp_path / "none.toml")


# ----------------------------------------------------------------------
# Kit cells the characteriser cannot take
# ----------------------------------------------------------------------
@pytest.mark.parametrize("name, message", [
    ("sg13g2_sdfrbpq_1", "sg13g2_sdfrbpq_1: next_state"),
    ("sg13g2_sdfbbp_1", "sg13g2_sdfbbp_1: its ff has clear_preset_var1, which the characteriser does not handle yet"),
    ("sg13g2_dlhq_1", "sg13g2_dlhq_1: has a latch group, which the characteriser does not handle yet"),
    ("sg13g2_xor2_1", "sg13g2_xor2_1: A to X is not unate"),
    ("sg13g2_mux2_1", "sg13g2_mux2_1: S to X is not unate"),
    ("sg13g2_ebufn_2", "sg13g2_ebufn_2: output Z is three-state"),
])
def test_cell_it_cannot_take_is_named(name, message):
    def targets():
        cell = kit.cells([name], TYPICAL)[name]
        return plan.Target(name, Path("none.spice"), (), cell.inputs, cell.outputs, cell.area,
                           cell.slews, cell.loads).arcs()
    with pytest.raises(VorsaError) as caught:
        targets()
    assert one_line(caught).startswith(message)
