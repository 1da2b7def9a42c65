# ----------------------------------------------------------------------
# conftest.py           Shared fixtures of the vorsa tests
# ----------------------------------------------------------------------
import contextlib
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest
from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# The editable install can point at another checkout, so this one comes first
sys.path.insert(0, str(ROOT))

from vorsa import method
from vorsa.char import plan
from vorsa.corners import Corner

# The kit's typical conditions, as signoff/kitref.toml gives them
TYPICAL = Corner("typ", "tt", 1.2, 25.0)


def inverter(netlist="inverter.spice"):
    """A target of HVINV_X1 on a one-point index."""
    return plan.Target("HVINV_X1", Path(netlist), ("A", "Y", "VDD", "VSS"), ("A",), {"Y": "!A"},
                       9.6768, (0.1,), (0.01,))


# ----------------------------------------------------------------------
# Built files and their figures
# ----------------------------------------------------------------------
def built(*parts):
    path = ROOT.joinpath("build", *parts)
    assert path.exists(), f"{path} is missing, so the library must be built before these tests"
    return path


def liberty_cell(corner, name):
    """A cell of the built library at a corner, whose units the tests assume."""
    library = parse_liberty(built("lib", f"vorsa_hv_{corner}.lib").read_text())
    assert str(library["leakage_power_unit"].value) == "1pW"
    assert [str(word) for word in library["capacitive_load_unit"]] == ["1", "pf"]
    return library.get_group("cell", name)


def liberty_arc(cell, related, pin, kind, slew, load):
    """A timing table of a parsed Liberty cell at (slew, load), bilinear between its entries."""
    from vorsa.sheets.logic import bilinear
    timing, = [group for group in cell.get_group("pin", pin).get_groups("timing")
               if group["related_pin"].value == related]
    table = timing.get_group(kind)
    return bilinear(list(table.get_array("index_1")[0]), list(table.get_array("index_2")[0]),
                    table.get_array("values"), slew, load)


def pin_capacitance(cell, pin):
    return float(cell.get_group("pin", pin)["capacitance"])


def spice_value(text):
    """A SPICE number, read as vorsa reads the extracted netlists."""
    value = method.spice_number(text)
    assert value is not None, f"{text!r} is no SPICE number"
    return value


def signoff_run(cell="HVHDR_X8"):
    """The spec figures and pex netlist of the signoff run that judges a header cell, as its datasheet reads them."""
    from vorsa.sheets import header
    # The report names its inputs and netlists from the project's root
    with contextlib.chdir(ROOT):
        spec = header.signoff_figures(cell, header.CONFIGS[cell], Path("build") / "gds" / f"{cell}.gds",
                                      Path("build"), header.corner_temps())
    return spec, ROOT / spec.netlist


def subcircuit_lines(path, cell):
    """The element lines of a subcircuit in a netlist, split into words."""
    text = re.sub(r"\n\+", " ", path.read_text())
    body = re.search(rf"^\.subckt\s+{cell}\b.*?$(.*?)^\.ends", text, re.I | re.M | re.S)
    assert body, f"{path}: no .subckt {cell}"
    return [line.split() for line in body.group(1).splitlines() if line.strip() and not line.startswith("*")]


def wiring(path, cell, net):
    """Sum of the extracted capacitors with exactly one plate on net, in F."""
    values = [spice_value(words[3]) for words in subcircuit_lines(path, cell)
              if words[0][0].lower() == "c" and [word.lower() for word in words[1:3]].count(net.lower()) == 1]
    if not values:
        pytest.fail(f"{path}: no capacitor of {cell} has a plate on {net}, so its wiring is not extracted")
    return sum(values)


def one_line(error):
    """The text of a caught error, which must be one line."""
    text = str(error.value)
    assert "\n" not in text, text
    return text


def agrees(value, reference, tolerance):
    return abs(value - reference) <= tolerance * abs(reference)


def write_gds(path, layers, shapes, labels=(), cell="STRIP"):
    """A one-cell GDS of boxes [(layer, x1, y1, x2, y2)] and labels [(layer, text, x, y)] in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for name, *corners in shapes:
        top.shapes(layout.layer(*layers[name])).insert(db.DBox(*corners))
    for name, text, x, y in labels:
        top.shapes(layout.layer(*layers[name])).insert(db.DText(text, x, y))
    layout.write(str(path))
    return path


# ----------------------------------------------------------------------
# Case decks
# ----------------------------------------------------------------------
def run_case(deck_path, folder, corner, **fields):
    """Run a deck of the cases, filled in for the corner, in its own folder; return the log."""
    from vorsa.char import spice
    text = Path(deck_path).read_text().format(
        corner=corner.name, models="\n".join(spice.model_lines(corner)), temp=spice.number(corner.temp),
        vdd=spice.number(corner.vdd), **fields)
    return spice.run(spice.prepare(folder, text))


def ac_points(folder, count, step, columns):
    """Rows of an AC sweep deck: the bias at count + 1 points, then its columns."""
    # The deck writes its points to a file, because stderr notes of gmin stepping can split lines of the log
    rows = np.loadtxt(Path(folder) / "points.txt", ndmin=2)
    assert rows.shape == (count + 1, columns + 1)
    assert np.allclose(rows[:, 0], np.arange(count + 1) * step, atol=1e-9)
    return rows


def run_vorsa(*arguments, **environment):
    """Run python -m vorsa from the checkout with changed environment values."""
    variables = dict(os.environ)
    variables["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), variables.get("PYTHONPATH")]))
    variables.update(environment)
    return subprocess.run([sys.executable, "-m", "vorsa", *map(str, arguments)],
                          cwd=ROOT, env=variables, capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def cases():
    return CASES


@pytest.fixture(scope="session")
def layers():
    from vorsa import tech
    return tech.layers()


@pytest.fixture(scope="session")
def vorsa():
    return run_vorsa


@pytest.fixture(scope="session")
def one_line_failure():
    """Check that a run failed with exactly one vorsa: line on stderr."""

    def check(run):
        lines = run.stderr.splitlines()
        assert run.returncode != 0
        assert len(lines) == 1, run.stderr
        assert lines[0].startswith("vorsa:")
        return lines[0]

    return check


@pytest.fixture
def edited_template(tmp_path):
    """Copy of a TOML file, template/hv.toml unless told, with one line replaced."""

    def edit(pattern, replacement, name=None, source=ROOT / "template" / "hv.toml"):
        text = Path(source).read_text()
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        assert count == 1, f"{pattern} matched {count} lines"
        path = tmp_path / (name or Path(source).name)
        path.write_text(text)
        return path

    return edit
