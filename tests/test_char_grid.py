# ----------------------------------------------------------------------
# test_char_grid.py     Index grids of the delay tables
# ----------------------------------------------------------------------
import pytest

from vorsa import cells
from vorsa.char import flow, grid
from vorsa.errors import VorsaError

SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)


# ----------------------------------------------------------------------
# The rule
# ----------------------------------------------------------------------
@pytest.mark.parametrize("index, loads", [
    ((1.0, 3.0), False),                  # exactly 3
    ((0.001, 0.003), False),              # a slew index has no light rule
    ((0.001, 0.002), True),               # exactly 2 under 10 fF
    ((0.0099, 0.0198), True),
    ((0.01, 0.03), True),                 # 10 fF is not under 10 fF
    ((0.016, 0.048), True),
    ((0.001, 0.002, 0.004, 0.008, 0.016, 0.04, 0.1, 0.2), True),
])
def test_step_allowed(index, loads):
    assert grid.check(index, "index", loads) == index


@pytest.mark.parametrize("index, loads, message", [
    ((1.0, 3.001), False,                 "index: the step from 1 to 3.001 is a factor of 3.001, past the 3 allowed"),
    ((0.01, 0.0301), True,                "index: the step from 0.01 to 0.0301 is a factor of 3.01, past the 3 allowed"),
    ((0.001, 0.00201), True,              "index: the step from 0.001 to 0.00201 is a factor of 2.01, past the 2 allowed from a load under 10 fF"),
    ((0.0099, 0.0199), True,              "index: the step from 0.0099 to 0.0199 is a factor of 2.01, past the 2 allowed from a load under 10 fF"),
    ((0.004, 0.008, 0.0161), True,        "index: the step from 0.008 to 0.0161 is a factor of 2.012, past the 2 allowed from a load under 10 fF"),
    ((0.001, 0.005, 0.012), True,         "index: the step from 0.001 to 0.005 is a factor of 5, past the 2 allowed from a load under 10 fF"),
])
def test_step_past_the_rule(index, loads, message):
    with pytest.raises(VorsaError) as caught:
        grid.check(index, "index", loads)
    assert str(caught.value) == message


@pytest.mark.parametrize("index", [(), (0.0, 1.0), (1.0, 0.5), (1.0, 1.0), (-1.0, 1.0), (1.0, float("nan"))],
                         ids=["empty", "zero", "falling", "repeated", "negative", "nan"])
@pytest.mark.parametrize("call", [grid.check, grid.refined], ids=["check", "refined"])
def test_garbled_index(call, index):
    with pytest.raises(VorsaError, match="not rising and positive"):
        call(index, loads=True) if call is grid.refined else call(index, "index", True)


# ----------------------------------------------------------------------
# The library's own cells
# ----------------------------------------------------------------------
# The retention flip-flop takes its index with its timing tables
@pytest.mark.parametrize("cell", [cell for cell in cells.built() if cell.has_logic and cell.retention is None],
                         ids=lambda cell: cell.name)
def test_circuit_table_index(cell):
    assert flow.index_grid(cell) == (tuple(cell.slews), tuple(cell.loads))
    assert len(cell.slews) >= 7 and len(cell.loads) >= 7


def test_coarse_circuit_table_index_refused():
    inverter = cells.get("HVINV_X1")
    coarse = type(inverter)(**{**inverter.__dict__, "loads": (0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2)})
    with pytest.raises(VorsaError, match="HVINV_X1 load index: the step from 0.001 to 0.005 is a factor of 5"):
        flow.index_grid(coarse)


# ----------------------------------------------------------------------
# The kit's index, refined
# ----------------------------------------------------------------------
def test_refined_kit_index():
    # 23.4 from 1 fF needs five steps of 23.4^(1/5) = 1.878; 5.19 needs one entry at its square root
    assert grid.refined(LOADS, loads=True) == (0.001, 0.001879, 0.003529, 0.00663, 0.012456) + LOADS[1:]
    assert grid.refined(SLEWS) == (0.0186, 0.042388) + SLEWS[1:]


@pytest.mark.parametrize("index, loads", [(LOADS, True), (LOADS, False), (SLEWS, False)])
def test_refined_keeps_entries_and_meets_the_rule(index, loads):
    refined = grid.refined(index, loads)
    assert set(index) <= set(refined)
    grid.check(refined, "refined", loads)


@pytest.mark.parametrize("index, loads, length", [
    ((1.0, 3.0), False, 2),               # at the ratio
    ((1.0, 3.001), False, 3),             # just past it
    ((1.0, 9.0), False, 3),
    ((1.0, 9.01), False, 4),
    ((0.001, 0.002), True, 2),
    ((0.001, 0.00201), True, 3),
    ((0.001, 0.004), True, 3),
    ((0.001, 0.00401), True, 4),
    ((0.01, 0.03), True, 2),              # from 10 fF the ratio is 3 again
    ((0.0099, 0.0297), True, 3),
])
def test_refined_at_and_past_ratio(index, loads, length):
    assert len(grid.refined(index, loads)) == length
