# ----------------------------------------------------------------------
# test_corners.py       Corners read from the specifications
# ----------------------------------------------------------------------
import pytest

from vorsa import corners
from vorsa.errors import VorsaError

from conftest import one_line

CELLS = corners.LIMITS["cells"]


@pytest.fixture
def limits(monkeypatch):
    """Point the cell specification at another file."""

    def use(path):
        monkeypatch.setitem(corners.LIMITS, "cells", path)
        return path

    return use


def failure(path, call=lambda: corners.load("cells")):
    with pytest.raises(VorsaError) as caught:
        call()
    text = one_line(caught)
    assert str(path) in text
    return text


# ----------------------------------------------------------------------
# Committed specifications
# ----------------------------------------------------------------------
def test_cell_corners():
    assert corners.load("cells") == [
        corners.Corner("tt_27", "tt", 3.3, 27.0),
        corners.Corner("ss_125", "ss", 3.0, 125.0, "wcs", "wcs"),
    ]
    # the file gives temp as an integer
    assert {type(corner.temp) for corner in corners.load("cells")} == {float}


def test_analog_corners():
    assert [corner.name for corner in corners.load("analog")] == ["tt_27", "ss_125", "ff_m40"]
    assert corners.get("ff_m40", "analog") == corners.Corner("ff_m40", "ff", 3.6, -40.0, "bcs", "bcs")


def test_get_known():
    assert corners.get("ss_125").vdd == 3.0


# ----------------------------------------------------------------------
# Missing and garbled specifications
# ----------------------------------------------------------------------
def test_missing_file(limits, tmp_path):
    path = limits(tmp_path / "absent.toml")
    assert "not found" in failure(path)


@pytest.mark.parametrize("text", ["[[corner]\nname = \"tt_27\"\n", "vdd = = 3.3\n"], ids=["table", "value"])
def test_not_toml(limits, tmp_path, text):
    path = tmp_path / "vorsa.limits.toml"
    path.write_text(text)
    assert "not valid TOML" in failure(limits(path))


def test_not_text(limits, tmp_path):
    path = tmp_path / "vorsa.limits.toml"
    path.write_bytes(b"\xff\xfe[[corner]]\n\x80\n")
    assert "not UTF-8 text" in failure(limits(path))


def test_folder(limits, tmp_path):
    assert "cannot read" in failure(limits(tmp_path))


@pytest.mark.parametrize("text", ['kind = "cells"\n', "corner = []\n"], ids=["absent", "empty"])
def test_no_corners(limits, tmp_path, text):
    path = tmp_path / "vorsa.limits.toml"
    path.write_text(text)
    assert "no corners" in failure(limits(path))


@pytest.mark.parametrize("text, message", [
    ("corner = 5\n", "corner must be [[corner]] tables"),
    ('corner = "tt_27"\n', "corner must be [[corner]] tables"),
    ("corner = [1, 2]\n", "[[corner]] 1 must be a table, not 1"),
], ids=["number", "string", "numbers"])
def test_corner_not_tables(limits, tmp_path, text, message):
    path = tmp_path / "vorsa.limits.toml"
    path.write_text(text)
    assert message in failure(limits(path))


@pytest.mark.parametrize("key, pattern", [
    ("name", r'^name\s*=\s*"ss_125"\n'),
    ("process", r'^process\s*=\s*"ss"\n'),
    ("vdd", r"^vdd\s*=\s*3\.0\n"),
    ("temp", r"^temp\s*=\s*125\n"),
])
def test_missing_key(limits, edited_template, key, pattern):
    path = limits(edited_template(pattern, "", source=CELLS))
    assert f"[[corner]] 2 has no {key}" in failure(path)


GARBLED = ['"abc"', "[3.3]", '"3.3"', "true", "nan", "inf", "{volts = 3.3}", '"""3.3\nV"""']


@pytest.mark.parametrize("value", GARBLED)
def test_garbled_vdd(limits, edited_template, value):
    path = limits(edited_template(r"^vdd\s*=\s*3\.3$", f"vdd = {value}", source=CELLS))
    assert "[[corner]] 1: vdd must be a finite number" in failure(path)


@pytest.mark.parametrize("pattern, replacement, message", [
    (r'^name\s*=\s*"tt_27"$', "name = 27", "[[corner]] 1: name must be a string, not 27"),
    (r'^name\s*=\s*"tt_27"$', 'name = ""', "[[corner]] 1: name must be a name, not ''"),
    (r'^name\s*=\s*"tt_27"$', r'name = "tt\\n27"', "[[corner]] 1: name must be a name, not 'tt\\n27'"),
    (r'^process\s*=\s*"tt"$', "process = ['tt']", "[[corner]] 1: process must be a string, not ['tt']"),
    (r'^temp\s*=\s*27$', 'temp = "27"', "[[corner]] 1: temp must be a finite number, not '27'"),
    (r'^res\s*=\s*"wcs"$', "res = 1", "[[corner]] 2: res must be a string, not 1"),
    (r'^name\s*=\s*"ss_125"$', 'name = "tt_27"', "corner tt_27 is given twice"),
], ids=["name-number", "name-empty", "name-newline", "process-list", "temp-string", "res-number", "name-twice"])
def test_garbled_row(limits, edited_template, pattern, replacement, message):
    assert message in failure(limits(edited_template(pattern, replacement, source=CELLS)))


def test_get_unknown():
    text = failure(CELLS, lambda: corners.get("xx_0"))
    assert "unknown corner 'xx_0' (it has tt_27, ss_125)" in text
