# ----------------------------------------------------------------------
# test_template.py      Row template loader and template show
# ----------------------------------------------------------------------
import re

import pytest
from click.testing import CliRunner

from conftest import one_line
from vorsa import template
from vorsa.cli import main
from vorsa.errors import VorsaError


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
    assert "template_missing_key.toml: [rails] has no width_um" in line


def test_string_for_number(vorsa, one_line_failure, edited_template):
    path = edited_template(r"^track_pitch_um\s*=\s*0\.42$", 'track_pitch_um = "0.42"')
    line = one_line_failure(vorsa("--template", path, "template", "show"))
    assert "hv.toml: [grid]: track_pitch_um must be a finite number, not '0.42'" in line


def test_string_for_band_edge(vorsa, one_line_failure, edited_template):
    path = edited_template(r"^bottom_um\s*=\s*0\.73$", 'bottom_um = "0.73"')
    line = one_line_failure(vorsa("--template", path, "template", "show"))
    assert "hv.toml: [[band]] 1: bottom_um must be a finite number, not '0.73'" in line


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"^tracks_per_row\s*=\s*16$", "tracks_per_row = 16.0", "[grid]: tracks_per_row must be an integer, not 16.0"),
    (r"^tracks_per_row\s*=\s*16$", "tracks_per_row = true", "[grid]: tracks_per_row must be an integer, not True"),
    (r"^track_pitch_um\s*=\s*0\.42$", "track_pitch_um = nan", "[grid]: track_pitch_um must be a finite number, not nan"),
    (r'^name\s*=\s*"vorsa_hv"$', "name = 1", "[site]: name must be a string, not 1"),
    (r'^name\s*=\s*"pmos"$', "", "[[band]] 2 has no name"),
    (r"^\[vddr\]$", "[unused]", "[vddr] has no layer"),
], ids=["float-for-integer", "bool-for-integer", "nan", "number-for-string", "band-name", "section"])
def test_garbled_field(edited_template, pattern, replacement, message):
    path = edited_template(pattern, replacement)
    with pytest.raises(VorsaError) as caught:
        template.load(path)
    assert f"{path}: {message}" == one_line(caught)


def test_template_not_utf8(vorsa, one_line_failure, tmp_path):
    path = tmp_path / "binary.toml"
    path.write_bytes(b"[grid]\ntrack_pitch_um = 0.42 \xff\xfe\n")
    one_line_failure(vorsa("--template", path, "template", "show", PYTHONUTF8="1"))


# A layer with no number would fail in the frame, after the devices are drawn
@pytest.mark.parametrize("pattern, section, name", [
    (r'^layer                = "Metal1"\n(width_um)', "rails", "layer"),
    (r'^track_layer          = "Metal2"', "pins", "track_layer"),
    (r'^layer                = "Metal3"', "vddr", "layer"),
])
def test_layer_without_number(edited_template, pattern, section, name):
    replacement = f'{name} = "Metal9"' + ("\n\\1" if "(width_um)" in pattern else "")
    path = edited_template(pattern, replacement)
    with pytest.raises(VorsaError) as caught:
        template.load(path)
    assert one_line(caught) == f"{path}: [{section}] {name} Metal9 has no number in vorsa/tech.py"
