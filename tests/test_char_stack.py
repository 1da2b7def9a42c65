# ----------------------------------------------------------------------
# test_char_stack.py    Output edges through a series stack
# ----------------------------------------------------------------------
from pathlib import Path

import pytest

from conftest import one_line
from vorsa.char import stack
from vorsa.errors import VorsaError

CASES = Path(__file__).parent / "cases" / "stack"


@pytest.mark.parametrize("name, inputs, edges", [
    ("nand3",    ("A", "B", "C"), {"fall"}),
    ("nor3",     ("A", "B", "C"), {"rise"}),
    ("inverter", ("A",),          set()),
    ("buffer",   ("A",),          set()),
    ("and2",     ("A", "B"),      {"rise", "fall"}),
])
def test_stacked_edges(name, inputs, edges):
    assert stack.stacked(CASES / f"{name}.spice", name, inputs) == edges


def test_continued_line_is_read():
    found, ports = stack.devices(CASES / "nor3.spice", "nor3")
    assert ("pmos", "Y", "A", "net2") in found
    assert ports == ("Y", "A", "B", "C", "VDD", "VSS")


def test_resistor_is_no_device():
    found, _ = stack.devices(CASES / "inverter.spice", "inverter")
    assert [kind for kind, *_ in found] == ["nmos", "pmos"]


@pytest.mark.parametrize("ports, edges", [("Y A B VDD VSS", {"fall"}), ("Y A B MID VDD VSS", set())])
def test_node_on_a_port_is_no_stack(tmp_path, ports, edges):
    path = tmp_path / "nand2.spice"
    path.write_text(f".subckt nand2 {ports}\n"
                    "X0 Y A VDD VDD sg13_lv_pmos\nX1 Y B VDD VDD sg13_lv_pmos\n"
                    "X2 Y A MID VSS sg13_lv_nmos\nX3 MID B VSS VSS sg13_lv_nmos\n.ends nand2\n")
    assert stack.stacked(path, "nand2", ("A", "B")) == edges


@pytest.mark.parametrize("case, name, message", [
    ("nested",     "nested",     "nested.spice: X0 is an instance of half, and a nested subcircuit hides its stacks"),
    ("three_nets", "three_nets", "three_nets.spice: MOS device X0 has 3 nets, not drain, gate, source and bulk"),
    ("no_ends",    "no_ends",    "no_ends.spice: no .subckt no_ends with its .ends"),
    ("nand3",      "nor3",       "nand3.spice: no .subckt nor3 with its .ends"),
])
def test_garbled_netlist(case, name, message):
    with pytest.raises(VorsaError) as caught:
        stack.stacked(CASES / f"{case}.spice", name, ("A",))
    assert one_line(caught).endswith(message)


def test_missing_netlist(tmp_path):
    with pytest.raises(VorsaError, match="none.spice"):
        stack.stacked(tmp_path / "none.spice", "none", ("A",))


# An inverter whose output is no port: the node holds one NMOS and one PMOS, no stack
def test_node_of_both_kinds_is_no_stack(tmp_path):
    path = tmp_path / "pair.spice"
    path.write_text(".subckt pair A Y VDD VSS\n"
                    "X0 mid A VDD VDD sg13_lv_pmos\nX1 mid A VSS VSS sg13_lv_nmos\n"
                    "X2 Y A VDD VDD sg13_lv_pmos\nX3 Y A VSS VSS sg13_lv_nmos\n.ends pair\n")
    assert stack.stacked(path, "pair", ("A",)) == set()
