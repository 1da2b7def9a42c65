# ----------------------------------------------------------------------
# test_template.py      Row template loader and template show
# ----------------------------------------------------------------------
import re

from click.testing import CliRunner

from vorsa.cli import main


def test_show_prints_grid():
    result = CliRunner().invoke(main, ["template", "show"])
    assert result.exit_code == 0, result.output
    tracks = [line for line in result.stdout.splitlines() if "tracks" in line]
    assert tracks and re.search(r"\b16\b", tracks[0])
    assert "6.72" in result.stdout


def test_garbled_template(vorsa, one_line_failure, cases):
    line = one_line_failure(vorsa("--template", cases / "garbled_template.toml", "template", "show"))
    assert "garbled_template.toml" in line


def test_missing_template(vorsa, one_line_failure, tmp_path):
    line = one_line_failure(vorsa("--template", tmp_path / "none.toml", "template", "show"))
    assert "none.toml" in line


def test_template_missing_key(vorsa, one_line_failure, cases):
    line = one_line_failure(vorsa("--template", cases / "template_missing_key.toml", "template", "show"))
    assert "rails.width_um" in line


def test_string_for_number(vorsa, one_line_failure, edited_template):
    path = edited_template(r"^track_pitch_um\s*=\s*0\.42$", 'track_pitch_um = "0.42"')
    line = one_line_failure(vorsa("--template", path, "template", "show"))
    assert "grid.track_pitch_um" in line


def test_string_for_band_edge(vorsa, one_line_failure, edited_template):
    path = edited_template(r"^bottom_um\s*=\s*0\.73$", 'bottom_um = "0.73"')
    one_line_failure(vorsa("--template", path, "template", "show"))


def test_template_not_utf8(vorsa, one_line_failure, tmp_path):
    path = tmp_path / "binary.toml"
    path.write_bytes(b"[grid]\ntrack_pitch_um = 0.42 \xff\xfe\n")
    one_line_failure(vorsa("--template", path, "template", "show", PYTHONUTF8="1"))
