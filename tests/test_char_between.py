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


# A falling output at a slow input and a light load, in the first load step of the index.
# signoff's arcs check draws points between entries for kind models only, so for this
# library it simulates no point there.
@pytest.mark.xfail(strict=True, reason="listed miss: HVINV_X1 at tt_27 reads 16 % fast at 1.5 ns and 2 fF "
                                       "(signoff/pending unmet:index:HVINV_X1)")
def test_inverter_fall_between_entries(tmp_path):
    table, simulated = between("HVINV_X1", "tt_27", "A", "Y", "cell_fall", 1.5, 0.002, tmp_path)
    assert abs(table - simulated) <= max(0.05 * abs(simulated), 0.002), (table, simulated)


def test_inverter_rise_between_entries(tmp_path):
    table, simulated = between("HVINV_X1", "tt_27", "A", "Y", "cell_rise", 1.5, 0.002, tmp_path)
    assert abs(table - simulated) <= max(0.05 * abs(simulated), 0.002), (table, simulated)
