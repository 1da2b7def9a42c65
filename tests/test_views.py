# ----------------------------------------------------------------------
# test_views.py         LEF writer on faulty GDS, Verilog of functions
# ----------------------------------------------------------------------
import itertools
import re
import shutil
import subprocess

import pytest

from vorsa import tech, template
from vorsa.cells import Cell, Pin, Supply
from vorsa.errors import VorsaError
from vorsa.function import Function
from vorsa.views import lef, verilog

from conftest import one_line, write_gds


def lef_pins(text):
    return re.findall(r"^\s*PIN\s+(\S+)\s*$", text, re.M)


@pytest.fixture
def probe(tmp_path):
    """Write a one-cell GDS of Metal1 boxes and Metal1 labels in nm; return its path."""

    def write(boxes, labels):
        return write_gds(tmp_path / "probe.gds", tech.layers(),
                         [("Metal1", *(value / 1000 for value in box)) for box in boxes],
                         [("Metal1.text", label, x / 1000, y / 1000) for label, x, y in labels], cell="PROBE")

    return write


PROBE = Cell("PROBE", "label probe", pins=[],
             supplies=[Supply("VDD", "primary_power"), Supply("VSS", "primary_ground")])
RAILS = [(0, -220, 480, 220), (0, 6500, 480, 6940)]           # nm, one site wide


def macro(gds):
    return lef.macro(PROBE, gds, tech.layers(), template.load(), 0.48)


def test_labels_on_their_rails(probe):
    abstract = macro(probe(RAILS, [("VSS", 240, 0), ("VDD", 240, 6720)]))
    assert lef_pins(abstract) == ["VDD", "VSS"]


def test_label_off_metal(probe):
    with pytest.raises(VorsaError, match="VDD"):
        macro(probe(RAILS, [("VSS", 240, 0), ("VDD", 240, 3360)]))


@pytest.mark.parametrize("labels", [[("VSS", 240, 0)], [("VSS", 240, 0), ("VDDR", 240, 6720)]],
                         ids=["missing", "renamed"])
def test_labels_differ_from_ports(probe, labels):
    with pytest.raises(VorsaError, match="ports"):
        macro(probe(RAILS, labels))


def test_two_labels_on_one_rail(probe):
    with pytest.raises(VorsaError):
        macro(probe(RAILS, [("VSS", 100, 0), ("VDD", 380, 0)]))


# ----------------------------------------------------------------------
# Verilog of Liberty functions
# ----------------------------------------------------------------------
# Liberty binds ^ before AND, and Verilog binds & before ^
TRANSLATED = [
    ("!A", "~A"),
    ("G", "G"),
    ("!(A*B)", "~(A&B)"),
    ("!(A+B)", "~(A|B)"),
    ("A*B+C", "A&B|C"),
    ("A&B|C", "A&B|C"),
    ("(A+B)*C", "(A|B)&C"),
    ("A'", "~A"),
    ("A'B", "~A&B"),
    ("(A+B)'", "~(A|B)"),
    ("A B", "A&B"),
    ("(A)(B)", "A&B"),
    ("A !B", "A&~B"),
    ("A''", "~(~A)"),
    ("!A'", "~(~A)"),
    ("A^B", "A^B"),
    ("A^B*C", "(A^B)&C"),
    ("A*B^C", "A&(B^C)"),
    ("(A^B)'", "~(A^B)"),
    ("A^!B", "A^~B"),
    ("A*B*C", "A&B&C"),
    ("A+B^C+A", "A|B^C|A"),
    ("A B'+C'", "A&~B|~C"),
    ("A*1", "A&1'b1"),
    ("A+0", "A|1'b0"),
]


@pytest.mark.parametrize("function, expected", TRANSLATED, ids=[pair[0] for pair in TRANSLATED])
def test_verilog_expression(function, expected):
    assert verilog.expression(function) == expected


@pytest.mark.parametrize("function", ["A*", "(A+B", "A+)", "A~B", "", "A[0]", "A=B"])
def test_verilog_garbled_function(function):
    with pytest.raises(VorsaError) as caught:
        verilog.expression(function)
    assert f"function {function!r}" in one_line(caught)


def truth_table(cell):
    """Testbench that prints Y at every input level, counting with the first input as the high bit."""
    inputs = [pin.name for pin in cell.pins if pin.direction == "input"]
    bench = [f"module bench; reg {', '.join(inputs)}; wire Y; integer k;",
             f"  {cell.name} dut ({', '.join(f'.{pin.name}({pin.name})' for pin in cell.pins)});",
             f"  initial for (k = 0; k < {2 ** len(inputs)}; k = k + 1) begin",
             f"    {{{', '.join(inputs)}}} = k; #1 $display(\"%b\", Y);",
             "  end", "endmodule"]
    return "\n".join(bench) + "\n"


@pytest.mark.parametrize("function", [pair[0] for pair in TRANSLATED if "G" not in pair[0]])
def test_verilog_simulates_function(tmp_path, function):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog is needed to check the Verilog"
    inputs = ["A", "B", "C"]
    cell = Cell("PROBE", "function probe", [Pin(name, "input") for name in inputs] + [Pin("Y", "output", function)],
                [Supply("VDD", "primary_power"), Supply("VSS", "primary_ground")])
    (tmp_path / "probe.v").write_text(verilog.write(cell))
    (tmp_path / "bench.v").write_text(truth_table(cell))
    compiled = subprocess.run(["iverilog", "-o", "bench.vvp", "probe.v", "bench.v"], cwd=tmp_path,
                              capture_output=True, text=True, timeout=60)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    logic = Function(function)
    expected = [str(logic.value(dict(zip(inputs, levels)))) for levels in itertools.product((0, 1), repeat=3)]
    assert run.stdout.split() == expected
