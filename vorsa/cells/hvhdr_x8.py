# ----------------------------------------------------------------------
# hvhdr_x8.py           Header finger circuit table
# ----------------------------------------------------------------------
from dataclasses import replace

from . import Cell, Device, Method, Pin, Resistor, Supply

# Layout method of the ESD layout notes, with the longer drain contact
# to gate distance (Magic's gate_to_diffcont 0.30)
METHOD = Method(
    drain_area_um2=9.6,
    contact_pitch_um=0.34,
    interleave=True,
    drain_contact_gate_um=0.22,
    gate_res_kohm=5.0,
)

# The kit's least drain contact to gate distance (Cnt.f), for the variant
# HVHDR_X8_MIN that the stress study sets beside the default
METHOD_MIN = replace(METHOD, drain_area_um2=6.08, drain_contact_gate_um=0.11,
                     description="drain contacts at Cnt.f from the gate")

# VDDV is held at VDD, where Liberty's voltage_map puts it, but at 0 V for
# G's capacitance, as at turn-on. The window after each edge is over 5 RC
# of the gate line at every corner (RC about 0.3 ns at ss_125), because
# G's charge arrives through the resistor.
CELL = Cell(
    name="HVHDR_X8",
    description="header finger, 16 gate fingers of 2.0 um",
    pins=[Pin("G", "input", switch=True), Pin("GI", "output", "G", passive=True)],
    supplies=[Supply("VDD", "primary_power"),
              Supply("VDDV", "internal_power", switch_function="G", pg_function="VDD"),
              Supply("VSS", "primary_ground")],
    devices=[
        Device("MP1", "sg13_hv_pmos", "VDDV", "GI", "VDD", "VDD", w_um=32.0, l_um=0.40, fingers=16),
        Resistor("R1", "rppd", "G", "GI", "VSS", w_um=0.5, l_um=9.57),
    ],
    slews=(0.02, 0.05, 0.1, 0.2, 0.5, 1.0, 2.0),
    loads=(0.001, 0.002, 0.004, 0.008, 0.016, 0.04, 0.1),
    method=METHOD,
    bias=(("VDDV", 1.0),),
    capacitance_bias=(("VDDV", 0.0),),
    settle_ns=3.0,
)
