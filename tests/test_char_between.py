# ----------------------------------------------------------------------
# test_char_between.py  Library tables between their index entries
# ----------------------------------------------------------------------
from pathlib import Path

import pytest

from conftest import built, liberty_cell
from vorsa import cells, corners
from vorsa.char import flow, run
from vorsa.sheets.logic import bilinear


def between(name, corner_name, related, pin, kind, slew, load, folder):
    """(table, ngspice) delay in ns of an arc at a point between the entries of the built Liberty."""
    corner = corners.get(corner_name)
    cell = liberty_cell(corner_name, name)
    timing, = [group for group in cell.get_group("pin", pin).get_groups("timing")
               if group["related_pin"].value == related]
    table = timing.get_group(kind)
    slews, loads = table.get_array("index_1")[0], table.get_array("index_2")[0]
    value = bilinear(list(slews), list(loads), table.get_array("values"), slew, load)

    circuit, = [entry for entry in cells.built() if entry.name == name]
    target = flow.target(circuit, built("extracted", f"{name}.spice"), 1.0, (slew,), (load,))
    results, _ = run.characterise([target], [corner], Path(folder), flow.THRESHOLDS, label="between")
    arc, = [arc for arc in results[corner_name][0].arcs if (arc.related, arc.pin) == (related, pin)]
    return value, results[corner_name][0].arcs[arc][kind][0][0]


# A slow input and light loads, where the delay bends sharply. signoff's arcs check draws
# points between entries for kind models only, so for this library it simulates none of these.
@pytest.mark.parametrize("corner", ["tt_27", "ss_125"])
@pytest.mark.parametrize("kind", ["cell_fall", "cell_rise"])
@pytest.mark.parametrize("load", [0.0014, 0.002, 0.003, 0.006], ids=lambda load: f"{load * 1e3:g}fF")
@pytest.mark.parametrize("slew", [1.5, 1.2], ids=lambda slew: f"{slew:g}ns")
def test_inverter_between_entries(tmp_path, corner, kind, load, slew):
    table, simulated = between("HVINV_X1", corner, "A", "Y", kind, slew, load, tmp_path)
    print(f"HVINV_X1 {kind} at {corner}, {slew:g} ns, {load * 1e3:g} fF: table {table * 1e3:.2f} ps, "
          f"ngspice {simulated * 1e3:.2f} ps")
    assert abs(table - simulated) <= max(0.05 * abs(simulated), 0.002), (table, simulated)
