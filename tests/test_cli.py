# ----------------------------------------------------------------------
# test_cli.py           Failures and rebuilds of vorsa cell
# ----------------------------------------------------------------------
import re

import pytest

from conftest import ROOT
from vorsa import cells


def view_files(folder):
    """Bytes and change time of every file in a build folder but Magic's scratch files."""
    return {path.relative_to(folder): (path.read_bytes(), path.stat().st_mtime_ns)
            for path in sorted(folder.rglob("*"))
            if path.is_file() and "devices" not in path.relative_to(folder).parts}


def test_unknown_cell(vorsa, one_line_failure, tmp_path):
    line = one_line_failure(vorsa("cell", "NOPE", "--build", tmp_path))
    assert "NOPE" in line


def test_unknown_kit(vorsa, one_line_failure, tmp_path):
    line = one_line_failure(vorsa("--kit", "nokit", "cell", "HVINV_X1", "--build", tmp_path))
    assert "nokit" in line


def test_magic_missing(vorsa, one_line_failure, tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    line = one_line_failure(vorsa("cell", "HVINV_X1", "--build", tmp_path / "build", PATH=str(empty)))
    assert "magic not found" in line


def test_kit_missing(vorsa, one_line_failure, tmp_path):
    empty = tmp_path / "pdk"
    empty.mkdir()
    line = one_line_failure(vorsa("cell", "HVINV_X1", "--build", tmp_path / "build", PDK_ROOT=str(empty)))
    assert "ihp-sg13g2" in line


def test_failed_run_keeps_views(vorsa, one_line_failure, tmp_path):
    build = tmp_path / "build"
    first = vorsa("cell", "HVINV_X1", "--build", build)
    assert first.returncode == 0, first.stderr
    lef = build / "lef" / "HVINV_X1.lef"
    lef_bytes = lef.read_bytes()
    views = view_files(build)

    empty = tmp_path / "bin"
    empty.mkdir()
    one_line_failure(vorsa("cell", "HVINV_X1", "--build", build, PATH=str(empty)))

    assert lef.read_bytes() == lef_bytes
    assert view_files(build) == views


def test_same_drawing_same_bytes(vorsa, tmp_path):
    """A rebuilt cell keeps its digest, so the signoff record still names it."""
    for folder in ("first", "second"):
        run = vorsa("cell", "HVTAP", "--build", tmp_path / folder)
        assert run.returncode == 0, run.stderr
    first, second = (tmp_path / folder / "gds" / "HVTAP.gds" for folder in ("first", "second"))
    assert first.read_bytes() == second.read_bytes()


# ----------------------------------------------------------------------
# File-system errors, each of which holds for root too
# ----------------------------------------------------------------------
def test_build_folder_under_proc(vorsa, one_line_failure):
    line = one_line_failure(vorsa("cell", "HVINV_X1", "--build", "/proc/vorsa-build"))
    assert "/proc/vorsa-build" in line


def test_build_folder_is_a_plain_file(vorsa, one_line_failure, tmp_path):
    plain = tmp_path / "build"
    plain.write_text("not a folder\n")
    line = one_line_failure(vorsa("cell", "HVINV_X1", "--build", plain))
    assert str(plain) in line
    assert plain.read_text() == "not a folder\n"


@pytest.mark.parametrize("output", ["gds/HVINV_X1.gds", "lef/HVINV_X1.lef", "lib/vorsa_hv_tt_27.lib"])
def test_output_is_a_folder(vorsa, one_line_failure, tmp_path, output):
    build = tmp_path / "build"
    first = vorsa("cell", "HVTAP", "--build", build)
    assert first.returncode == 0, first.stderr
    (build / output).unlink(missing_ok=True)
    (build / output).mkdir()
    views = view_files(build)

    line = one_line_failure(vorsa("cell", "HVINV_X1", "HVTAP", "--build", build))

    assert str(build / output) in line
    assert view_files(build) == views


# ----------------------------------------------------------------------
# Makefile
# ----------------------------------------------------------------------
def make_variable(name):
    text = (ROOT / "Makefile").read_text()
    found = re.findall(rf"^{name}\s*:=\s*(.*)$", text, re.M)
    assert len(found) == 1, f"Makefile sets {name} {len(found)} times"
    return found[0].split()


def test_make_builds_every_library_cell():
    assert make_variable("CELLS") == list(cells.BUILT)


def test_make_builds_every_variant():
    assert make_variable("VARIANTS") == list(cells.VARIANTS)
