# ----------------------------------------------------------------------
# hvtap.py              Well tie and row end cap
# ----------------------------------------------------------------------
from . import Cell, Supply

CELL = Cell(
    name="HVTAP",
    description="well and substrate tie, row end cap",
    pins=[],
    supplies=[Supply("VDD", "primary_power"), Supply("VSS", "primary_ground")],
)
