# ----------------------------------------------------------------------
# hvswdrv.py            Enable driver circuit table
# ----------------------------------------------------------------------
from . import Cell, Device, Method, Pin, Supply

# The G output stage follows the header's layout method. The gate resistor
# is the header's, so the driver has none of its own.
METHOD = Method(
    drain_area_um2=3.6,
    contact_pitch_um=0.34,
    interleave=True,
    drain_contact_gate_um=0.22,
    gate_res_kohm=None,
)

# Least total width of each G stage device, um
G_STAGE_LEAST = {"sg13_hv_nmos": 4.0, "sg13_hv_pmos": 8.0}

# EN switches the G stage directly. A weaker stage would set the gate's
# fall time by itself and hide a bridged resistor, hence at least 4 and
# 8 um. FB sits on the finger's gate line, so its inverter is small, and
# its PMOS is weaker than the NMOS, so ACK waits until GI is below half of
# VDD. The long middle stage holds each stage of a column to 0.5 ns or
# more at ff_m40.
CELL = Cell(
    name="HVSWDRV",
    description="daisy-chained enable driver with acknowledge",
    pins=[Pin("EN", "input"), Pin("FB", "input"), Pin("G", "output", "!EN"), Pin("ACK", "output", "!FB")],
    supplies=[Supply("VDD", "primary_power"), Supply("VSS", "primary_ground")],
    devices=[
        Device("MN1", "sg13_hv_nmos", "G", "EN", "VSS", "VSS", w_um=4.0, l_um=0.45, fingers=4),
        Device("MP1", "sg13_hv_pmos", "G", "EN", "VDD", "VDD", w_um=8.0, l_um=0.40, fingers=4),
        Device("MN2", "sg13_hv_nmos", "FBB", "FB", "VSS", "VSS", w_um=0.5, l_um=0.45),
        Device("MP2", "sg13_hv_pmos", "FBB", "FB", "VDD", "VDD", w_um=1.0, l_um=0.40),
        Device("MN3", "sg13_hv_nmos", "SLOW", "FBB", "VSS", "VSS", w_um=0.5, l_um=2.0),
        Device("MP3", "sg13_hv_pmos", "SLOW", "FBB", "VDD", "VDD", w_um=1.0, l_um=2.0),
        Device("MN4", "sg13_hv_nmos", "ACK", "SLOW", "VSS", "VSS", w_um=1.0, l_um=0.45),
        Device("MP4", "sg13_hv_pmos", "ACK", "SLOW", "VDD", "VDD", w_um=2.0, l_um=0.40),
    ],
    slews=(0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1.0, 1.5, 2.0),
    loads=(0.002, 0.004, 0.008, 0.016, 0.03, 0.045, 0.07, 0.12),
    method=METHOD,
    settle_ns=3.0,
)
