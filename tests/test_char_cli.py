# ----------------------------------------------------------------------
# test_char_cli.py      Failures of vorsa char and its process pool
# ----------------------------------------------------------------------
import json
import re
import shutil
from dataclasses import replace
from types import SimpleNamespace
from pathlib import Path

import pytest
from click.testing import CliRunner

from conftest import built, inverter, one_line
from vorsa import cells, cli, corners
from vorsa.char import flow, grid, kit, measure, plan, run
from vorsa.errors import VorsaError
from vorsa.views import liberty


@pytest.fixture
def lef_build(root, tmp_path):
    """A build folder holding only the committed LEF views."""
    build = tmp_path / "build"
    shutil.copytree(root / "lef", build / "lef")
    return build


def test_unknown_corner(vorsa, one_line_failure, lef_build):
    line = one_line_failure(vorsa("char", "--corner", "nocorner", "--build", lef_build))
    assert "nocorner" in line


def test_unknown_kit(vorsa, one_line_failure, lef_build):
    line = one_line_failure(vorsa("--kit", "nokit", "char", "--build", lef_build))
    assert "nokit" in line


def test_kit_cells_take_no_corner(vorsa, one_line_failure, lef_build):
    line = one_line_failure(vorsa("char", "--kit-cells", "--corner", "tt_27", "--build", lef_build))
    assert "--corner" in line


def test_cell_not_built(vorsa, one_line_failure, tmp_path):
    line = one_line_failure(vorsa("char", "--build", tmp_path))
    assert "vorsa cell" in line and "HVINV_X1.lef" in line


def test_signoff_missing_keeps_views(vorsa, one_line_failure, lef_build, tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    earlier = lef_build / "lib" / "vorsa_hv_tt_27.lib"
    earlier.parent.mkdir()
    earlier.write_text("earlier\n")
    line = one_line_failure(vorsa("char", "--build", lef_build, PATH=str(empty)))
    assert "signoff not found" in line
    assert earlier.read_text() == "earlier\n"
    assert not (lef_build / "char" / "run.json").exists()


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



# ----------------------------------------------------------------------
# Build folder
# ----------------------------------------------------------------------
class Stop(Exception):
    pass


def stop_at_characterise(found):
    def characterise(targets, *arguments, **options):
        found.extend(target.netlist for target in targets)
        raise Stop
    return characterise


@pytest.fixture
def gds_build(lef_build):
    """The build folder with the layouts of the logic cells."""
    (lef_build / "gds").mkdir()
    for cell in cells.built():
        if cell.has_logic:
            shutil.copy(built("gds", f"{cell.name}.gds"), lef_build / "gds")
    return lef_build


def test_build_folder_layouts_are_extracted(gds_build, monkeypatch):
    netlists = []
    monkeypatch.setattr(run, "characterise", stop_at_characterise(netlists))
    with pytest.raises(Stop):
        flow.library(["tt_27"], gds_build, "vorsa char")
    assert netlists and all(path.parent == gds_build / "extracted" and path.exists() for path in netlists)


def test_build_folder_layout_garbled(gds_build, monkeypatch):
    # the checkout's build/gds holds a good layout of the same cell, which must not be read
    (gds_build / "gds" / "HVHDR_X8.gds").write_bytes(b"not a layout\n")
    monkeypatch.setattr(run, "characterise", stop_at_characterise([]))
    with pytest.raises(VorsaError, match="signoff extract .*failed"):
        flow.library(["tt_27"], gds_build, "vorsa char")


def test_kit_cells_written_into_build_folder(root, tmp_path, monkeypatch):
    build = tmp_path / "elsewhere"
    checkout = root / "build" / "kitref" / "vorsa_kitref_typ.lib"
    before = checkout.stat().st_mtime_ns if checkout.exists() else None
    indices, stacks = {}, {}

    def characterise(targets, chosen, *rest, **options):
        indices.update({target.name: (target.slews, target.loads) for target in targets})
        stacks.update({target.name: target.stacked for target in targets})
        return {chosen[0].name: []}, 0
    monkeypatch.setattr(run, "characterise", characterise)
    monkeypatch.setattr(liberty, "characterised", lambda *arguments: "library (kitref) { }\n")
    path, _ = flow.reference(build, "vorsa char --kit-cells")
    corner, names = flow.reference_setup()[:2]
    assert indices == {name: (grid.refined(cell.slews), grid.refined(cell.loads, loads=True))
                       for name, cell in kit.cells(names, corner).items()}
    assert stacks == {"sg13g2_inv_1": set(), "sg13g2_nand3_1": {"fall"}, "sg13g2_nor3_1": {"rise"},
                      "sg13g2_dfrbpq_1": {"rise", "fall"}}
    assert path == build.resolve() / "kitref" / "vorsa_kitref_typ.lib"
    assert path.read_text() == "library (kitref) { }\n"
    assert (build / "kitref" / "run.json").exists()
    assert sorted(item.name for item in (build / "kitref" / "extracted").glob("*.spice")) == \
        sorted(f"{name}.spice" for name in names)
    assert (checkout.stat().st_mtime_ns if checkout.exists() else None) == before


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"^\[vars\]\nbuild .*$", "", r"no \[vars\] build"),
    (r"^lib .*$", 'lib     = ["build/kitref/vorsa_kitref_typ.lib"]', r"does not lie under \$build"),
])
def test_kit_configuration_outside_build(edited_template, root, pattern, replacement, message):
    path = edited_template(pattern, replacement, source=root / "signoff" / "kitref.toml")
    with pytest.raises(VorsaError, match=f"kitref.toml: .*{message}") as caught:
        flow.reference_setup(path, Path("elsewhere"))
    one_line(caught)


@pytest.mark.parametrize("data, message", [
    ({"library": {"layout": "$build/gds/{cell}.gds"}}, r"no \[vars\] build"),
    ({"vars": {"build": "build"}, "library": {"layout": "build/gds/{cell}.gds"}}, r"does not lie under \$build"),
    ({"vars": {"build": "build"}, "library": {}}, r"None does not lie under \$build"),
])
def test_library_configuration_outside_build(data, message):
    with pytest.raises(VorsaError, match=message):
        flow.build_variable("vorsa.toml", data, Path("elsewhere"), [data["library"].get("layout")])


def test_build_variable_is_absolute(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    data = {"vars": {"build": "build"}}
    assert flow.build_variable("vorsa.toml", data, Path("here"), ["$build/gds/{cell}.gds"]) == \
        f"build={tmp_path / 'here'}"


# ----------------------------------------------------------------------
# Verilog delays
# ----------------------------------------------------------------------
def numbered_tables(text):
    """A Liberty whose every table entry is distinct: table t, row i, column j gives t.ij."""
    counter = iter(range(1, 10_000))

    def numbered(match):
        table = next(counter)
        rows = re.findall(r'"([^"]*)"', match.group(1))
        lines = ", ".join('"' + ", ".join(f"{table}.{at}{column}" for column in range(len(row.split(",")))) + '"'
                          for at, row in enumerate(rows))
        return f"values ({lines});"
    return re.sub(r"values \(((?:\s*\\?\s*\"[^\"]*\"\s*,?)+)\s*\\?\s*\);", numbered, text)


@pytest.mark.parametrize("name, pair, entry", [("HVINV_X1", ("A", "Y"), ".44"), ("HVHDR_X8", ("G", "GI"), ".33")])
def test_specify_takes_middle_entry(root, name, pair, entry):
    # 9 slews by 8 loads give the fifth of each, counted from one; 7 by 7 the fourth
    text = numbered_tables((root / "lib" / "vorsa_hv_tt_27.lib").read_text())
    delays = flow.specify_delays(text, "numbered.lib")
    rise, fall = delays[name][pair]
    assert str(rise).endswith(entry) and str(fall).endswith(entry)
    assert float(str(rise).split(".")[0]) != float(str(fall).split(".")[0])


def fake_run(monkeypatch, text):
    monkeypatch.setattr(run, "extract", lambda config, names, *rest:
                        {name: built("extracted", f"{name}.spice") for name in names})
    monkeypatch.setattr(run, "characterise", lambda targets, chosen, *rest, **options:
                        ({corner.name: [] for corner in chosen}, 0))
    monkeypatch.setattr(liberty, "characterised", lambda *arguments: text)
    # the build folder holds no layout for the well check
    monkeypatch.setattr(flow.wells, "check", lambda *arguments: None)


def test_slow_corner_alone_keeps_verilog(lef_build, monkeypatch, root):
    fake_run(monkeypatch, (root / "lib" / "vorsa_hv_ss_125.lib").read_text())
    earlier = lef_build / "verilog" / "HVINV_X1.v"
    earlier.parent.mkdir()
    earlier.write_text("earlier\n")
    flow.library(["ss_125"], lef_build, "vorsa char --corner ss_125")
    assert earlier.read_text() == "earlier\n"
    assert sorted(path.name for path in (lef_build / "verilog").iterdir()) == ["HVINV_X1.v"]


def test_slow_corner_alone_says_so(lef_build, monkeypatch, root):
    fake_run(monkeypatch, (root / "lib" / "vorsa_hv_ss_125.lib").read_text())
    done = CliRunner().invoke(cli.main, ["char", "--corner", "ss_125", "--build", str(lef_build)])
    assert done.exit_code == 0, done.output
    assert "verilog: left as it was, since its delays come from tt_27" in done.output
    assert not (lef_build / "verilog").exists()


def test_typical_corner_writes_specify(lef_build, monkeypatch, root):
    text = numbered_tables((root / "lib" / "vorsa_hv_tt_27.lib").read_text())
    fake_run(monkeypatch, text)
    flow.library(["tt_27"], lef_build, "vorsa char --corner tt_27")
    written = (lef_build / "verilog" / "HVINV_X1.v").read_text().splitlines()
    assert written[0] == "// HVINV_X1.v  written by vorsa char, delays from the tt_27 Liberty"
    rise, fall = flow.specify_delays(text, "numbered.lib")["HVINV_X1"][("A", "Y")]
    assert f"    (A => Y) = ({rise:.4f}, {fall:.4f});" in written
    logic = sorted(f"{cell.name}.v" for cell in cells.built() if cell.has_logic)
    assert sorted(path.name for path in (lef_build / "verilog").iterdir()) == logic


def test_typical_corner_without_a_table(lef_build, monkeypatch, root):
    text = (root / "lib" / "vorsa_hv_tt_27.lib").read_text().replace("cell (HVINV_X1)", "cell (HVINV_X9)")
    fake_run(monkeypatch, text)
    with pytest.raises(VorsaError, match="no delay table of HVINV_X1"):
        flow.library(["tt_27"], lef_build, "vorsa char --corner tt_27")
    assert not (lef_build / "verilog").exists()


def test_every_corner_by_default(lef_build, monkeypatch, root):
    fake_run(monkeypatch, numbered_tables((root / "lib" / "vorsa_hv_tt_27.lib").read_text()))
    done = CliRunner().invoke(cli.main, ["char", "--build", str(lef_build)])
    assert done.exit_code == 0, done.output
    libraries = [f"liberty: {lef_build / 'lib' / f'vorsa_hv_{corner.name}.lib'}" for corner in corners.load()]
    verilogs = [f"verilog: {lef_build / 'verilog' / f'{cell.name}.v'}" for cell in cells.built() if cell.has_logic]
    assert done.output.splitlines() == libraries + verilogs + ["0 ngspice runs"]


# ----------------------------------------------------------------------
# Recorded command
# ----------------------------------------------------------------------
def test_char_records_build_folder(lef_build, monkeypatch, root):
    fake_run(monkeypatch, (root / "lib" / "vorsa_hv_ss_125.lib").read_text())
    done = CliRunner().invoke(cli.main, ["char", "--corner", "ss_125", "--build", str(lef_build)])
    assert done.exit_code == 0, done.output
    record = json.loads((lef_build / "char" / "run.json").read_text())
    assert record["command"] == f"vorsa char --corner ss_125 --build {lef_build}"


@pytest.mark.parametrize("arguments, command", [
    (["char", "--kit-cells"], "vorsa char --kit-cells"),
    (["char", "--kit-cells", "--build", "build"], "vorsa char --kit-cells"),
    (["block", "-o", "build/block", "--build", "build", "--stages", "10"], "vorsa block"),
    (["block", "-o", "elsewhere", "--build", "cells", "--stages", "4"],
     "vorsa block --output elsewhere --build cells --stages 4"),
    (["datasheet", "HVINV_X1"], "vorsa datasheet HVINV_X1"),
    (["datasheet", "HVINV_X1", "--output", "doc/cells/HVINV_X1.md"], "vorsa datasheet HVINV_X1"),
    (["datasheet", "HVINV_X1", "--output", "doc/cells/HVHDR_X8.md"],
     "vorsa datasheet HVINV_X1 --output doc/cells/HVHDR_X8.md"),
    (["datasheet", "HVINV_X1", "--build", "elsewhere", "--output", "build/doc/HVINV_X1.md"],
     "vorsa datasheet HVINV_X1 --build elsewhere --output build/doc/HVINV_X1.md"),
], ids=["kit-cells", "kit-cells-default-build", "block-defaults", "block", "datasheet-no-output",
        "datasheet-default-output",
        "datasheet-other-cell", "datasheet"])
def test_command_leaves_out_defaults(monkeypatch, arguments, command):
    found = []

    def record(*values):
        found.extend(value for value in values if isinstance(value, str) and value.startswith("vorsa "))
        raise Stop
    monkeypatch.setattr(flow, "reference", record)
    monkeypatch.setattr(cli.block_flow, "build", record)
    monkeypatch.setattr(cli.template_module, "load", lambda path: None)
    monkeypatch.setattr(cli.sheets, "write", record)
    done = CliRunner().invoke(cli.main, arguments)
    assert isinstance(done.exception, Stop), done.output
    assert found == [command]


def test_coarse_index_refused_before_any_run(lef_build, monkeypatch, root):
    fake_run(monkeypatch, (root / "lib" / "vorsa_hv_tt_27.lib").read_text())
    coarse = [replace(cell, loads=(0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2)) if cell.name == "HVINV_X1" else cell
              for cell in cells.built()]
    monkeypatch.setattr(cells, "built", lambda: coarse)
    monkeypatch.setattr(run, "extract", lambda *arguments: pytest.fail("extracted a cell with a coarse index"))
    with pytest.raises(VorsaError, match="HVINV_X1 load index: the step from 0.001 to 0.005 is a factor of 5"):
        flow.library(["tt_27"], lef_build, "vorsa char")


def test_kit_flip_flop_in_a_pool_of_its_own(root, tmp_path, monkeypatch, capsys):
    calls, written = [], []

    def characterise(targets, chosen, *rest, **options):
        calls.append([target.name for target in targets])
        return {chosen[0].name: [SimpleNamespace(target=target, sequential=None) for target in targets[::-1]]}, \
            10 * len(targets)

    def characterised(name, corner, results, *rest):
        written.extend(result.target.name for result in results)
        return "library (kitref) { }\n"
    monkeypatch.setattr(run, "characterise", characterise)
    monkeypatch.setattr(liberty, "characterised", characterised)
    _, count = flow.reference(tmp_path / "elsewhere", "vorsa char --kit-cells")
    assert calls == [["sg13g2_inv_1", "sg13g2_nand3_1", "sg13g2_nor3_1"], ["sg13g2_dfrbpq_1"]]
    assert written == ["sg13g2_inv_1", "sg13g2_nand3_1", "sg13g2_nor3_1", "sg13g2_dfrbpq_1"]
    assert count == 40
    printed = capsys.readouterr().out
    assert "sg13g2_inv_1, sg13g2_nand3_1, sg13g2_nor3_1: 30 ngspice runs in " in printed
    assert "sg13g2_dfrbpq_1: 10 ngspice runs in " in printed
