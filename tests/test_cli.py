# ----------------------------------------------------------------------
# test_cli.py           Failures of vorsa cell
# ----------------------------------------------------------------------


def view_files(folder):
    """Bytes of every view in a build folder, leaving out Magic's scratch files."""
    return {path.relative_to(folder): path.read_bytes()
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
