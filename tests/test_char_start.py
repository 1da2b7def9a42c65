# ----------------------------------------------------------------------
# test_char_start.py    Second start of a rise through three PMOS
# ----------------------------------------------------------------------
from dataclasses import replace

import pytest

from conftest import TYPICAL, built
from vorsa.char import flow, kit, plan, run, stack

NAME = "sg13g2_nor3_1"


@pytest.fixture(scope="module")
def rises(tmp_path_factory):
    """A to Y cell_rise in ns at 329 ps and 2.86 fF: (the deck alone, with its second start)."""
    netlist = built("kitref", "extracted", f"{NAME}.spice")
    cell = kit.cells([NAME], TYPICAL)[NAME]
    target = plan.Target(NAME, netlist, plan.subcircuit_ports(netlist, NAME), cell.inputs, cell.outputs,
                         cell.area, (0.329,), (0.00286,), stacked=stack.stacked(netlist, NAME, cell.inputs))
    assert target.stacked == {"rise"}
    found = []
    for each in (replace(target, stacked=frozenset()), target):
        results, _ = run.characterise([each], [TYPICAL], tmp_path_factory.mktemp("start"), flow.THRESHOLDS,
                                      label="second start")
        result, = results[TYPICAL.name]
        arc, = [arc for arc in result.arcs if arc.related == "A"]
        found.append(result.arcs[arc]["cell_rise"][0][0])
    print(f"{NAME} A to Y rise at 329 ps, 2.86 fF: deck {found[0] * 1e3:.1f} ps, "
          f"with its second start {found[1] * 1e3:.1f} ps")
    return found


# The rise follows the fall in the deck, which leaves the PMOS stack's inner nodes
# charged; from a DC operating point the rise is slower, as signoff simulates it
# (152.4 ps in its run).
def test_rise_after_the_fall(rises):
    assert rises[0] == pytest.approx(0.1460, rel=0.01)


def test_rise_from_dc(rises):
    assert rises[1] == pytest.approx(0.1523, rel=0.01)
    assert rises[1] > rises[0] * 1.02
