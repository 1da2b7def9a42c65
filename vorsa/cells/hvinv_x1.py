# ----------------------------------------------------------------------
# hvinv_x1.py           Inverter circuit table
# ----------------------------------------------------------------------
from . import Cell, Device, Pin, Supply

CELL = Cell(
    name="HVINV_X1",
    description="inverter",
    pins=[Pin("A", "input"), Pin("Y", "output", "!A")],
    supplies=[Supply("VDD", "primary_power"), Supply("VSS", "primary_ground")],
    devices=[
        Device("MN1", "sg13_hv_nmos", "Y", "A", "VSS", "VSS", w_um=1.0, l_um=0.45),
        Device("MP1", "sg13_hv_pmos", "Y", "A", "VDD", "VDD", w_um=2.0, l_um=0.40),
    ],
    slews=(0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1.0, 1.5, 2.0),
    loads=(0.001, 0.002, 0.004, 0.008, 0.016, 0.04, 0.1, 0.2),
)
