# ----------------------------------------------------------------------
# test_char_cli.py      Failures of vorsa char and its process pool
# ----------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from vorsa import corners
from vorsa.char import measure, plan, run
from vorsa.errors import VorsaError


@pytest.fixture
def built(root, tmp_path):
    """A build folder holding only the committed LEF views."""
    build = tmp_path / "build"
    shutil.copytree(root / "lef", build / "lef")
    return build


def test_unknown_corner(vorsa, one_line_failure, built):
    line = one_line_failure(vorsa("char", "--corner", "nocorner", "--build", built))
    assert "nocorner" in line


def test_unknown_kit(vorsa, one_line_failure, built):
    line = one_line_failure(vorsa("--kit", "nokit", "char", "--build", built))
    assert "nokit" in line


def test_kit_cells_take_no_corner(vorsa, one_line_failure, built):
    line = one_line_failure(vorsa("char", "--kit-cells", "--corner", "tt_27", "--build", built))
    assert "--corner" in line


def test_cell_not_built(vorsa, one_line_failure, tmp_path):
    line = one_line_failure(vorsa("char", "--build", tmp_path))
    assert "vorsa cell" in line and "HVINV_X1.lef" in line


def test_signoff_missing_keeps_views(vorsa, one_line_failure, built, tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    earlier = built / "lib" / "vorsa_hv_tt_27.lib"
    earlier.parent.mkdir()
    earlier.write_text("earlier\n")
    line = one_line_failure(vorsa("char", "--build", built, PATH=str(empty)))
    assert "signoff not found" in line
    assert earlier.read_text() == "earlier\n"
    assert not (built / "char" / "run.json").exists()


def test_cell_drops_char_record(vorsa, tmp_path):
    record = tmp_path / "build" / "char" / "run.json"
    record.parent.mkdir(parents=True)
    record.write_text("{}\n")
    done = vorsa("cell", "HVINV_X1", "--build", tmp_path / "build")
    assert done.returncode == 0, done.stderr
    assert not record.exists()


# ----------------------------------------------------------------------
# Pool
# ----------------------------------------------------------------------
def inverter(netlist):
    return plan.Target("HVINV_X1", Path(netlist), ("A", "Y", "VDD", "VSS"), ("A",), {"Y": "!A"},
                       9.6768, (0.1,), (0.01,))


def test_failed_deck_is_named(cases, tmp_path):
    target = inverter(cases / "char_cli" / "garbled_inverter.spice")
    jobs = plan.jobs(target, corners.get("tt_27"), tmp_path, measure.Thresholds(), "ihp-sg13g2")
    with pytest.raises(VorsaError, match=r"deck\.sp"):
        run.run_jobs(jobs, count=2)


def test_missing_netlist_is_named(tmp_path):
    target = inverter(tmp_path / "none.spice")
    jobs = plan.jobs(target, corners.get("tt_27"), tmp_path, measure.Thresholds(), "ihp-sg13g2")
    with pytest.raises(VorsaError, match=r"deck\.sp"):
        run.run_jobs(jobs[:1], count=1)

