# ----------------------------------------------------------------------
# hvretdff_x1.py        Retention flip-flop circuit table
# ----------------------------------------------------------------------
from . import Cell, Device, Pin, Retention, Supply

N, P = "sg13_hv_nmos", "sg13_hv_pmos"
LN, LP = 0.45, 0.40


def inverter(name, out, into, power, bulk, wn=0.5, wp=1.0):
    return [Device(f"MN{name}", N, out, into, "VSS", "VSS", wn, LN),
            Device(f"MP{name}", P, out, into, power, bulk, wp, LP)]


def gate(name, a, b, n_gate, p_gate):
    """A transmission gate between a and b."""
    return [Device(f"MN{name}", N, b, n_gate, a, "VSS", 0.5, LN),
            Device(f"MP{name}", P, b, p_gate, a, "VDD", 1.0, LP)]


def tristate(name, out, into, n_enables, p_enables, power, bulk):
    """An inverter from into to out, driving only while every enable is on.
    The data gate sits next to the rails, the enables towards the output."""
    devices = []
    for kind, enables, rail, body in ((N, n_enables, "VSS", "VSS"), (P, p_enables, power, bulk)):
        letter = "N" if kind == N else "P"
        nodes = [rail] + [f"{name.lower()}_{letter.lower()}{k}" for k in range(1, len(enables) + 1)] + [out]
        gates = [into] + list(enables)
        width = 0.5 if kind == N else 1.0
        for k, (gate_net, source, drain) in enumerate(zip(gates, nodes, nodes[1:])):
            devices.append(Device(f"M{letter}{name}{k + 1}", kind, drain, gate_net, source, body, width,
                                  LN if kind == N else LP))
    return devices


# The flip-flop runs on VDD: clock inverters, a master and a slave of a
# transmission gate, an inverter and a keeper each, and the output
# inverter. The slave's keeper is off while RESTORE is high, so the
# restore driver alone sets the slave.
#
# The balloon latch runs on VDDR: the save driver copies the slave into
# B while SAVE is high, B and BB hold each other while SAVE is low, and
# the restore driver drives the slave from B while RESTORE is high.
# SAVEB and RESTOREB come from VDDR too, so the save and restore drivers
# stay off while VDD is down. Every PMOS whose drain can sit at VDDR
# while VDD is off has its body on the VDDR island.
FLOP = (
    inverter("C1", "CKN", "CK", "VDD", "VDD")
    + inverter("C2", "CKP", "CKN", "VDD", "VDD")
    + gate("T1", "D", "M1", "CKN", "CKP")
    + inverter("M", "M2", "M1", "VDD", "VDD")
    + tristate("K1", "M1", "M2", ["CKP"], ["CKN"], "VDD", "VDD")
    + gate("T2", "M2", "S", "CKP", "CKN")
    + inverter("S", "SB", "S", "VDD", "VDD")
    + tristate("K2", "S", "SB", ["RESTOREB", "CKN"], ["RESTORE", "CKP"], "VDD", "VDD")
    + inverter("Q", "Q", "S", "VDD", "VDD", wn=1.0, wp=2.0)
)
BALLOON = (
    tristate("SV", "B", "S", ["SAVE"], ["SAVEB"], "VDDR", "VDDR")
    + inverter("B", "BB", "B", "VDDR", "VDDR")
    + tristate("KB", "B", "BB", ["SAVEB"], ["SAVE"], "VDDR", "VDDR")
    + tristate("RS", "S", "B", ["RESTORE"], ["RESTOREB"], "VDDR", "VDDR")
    + inverter("SVB", "SAVEB", "SAVE", "VDDR", "VDDR")
    + inverter("RSB", "RESTOREB", "RESTORE", "VDDR", "VDDR")
)

CELL = Cell(
    name="HVRETDFF_X1",
    description="rising-edge D flip-flop with a balloon retention latch on VDDR",
    pins=[Pin("D", "input"), Pin("CK", "input"), Pin("SAVE", "input"), Pin("RESTORE", "input"),
          Pin("Q", "output", "IQ")],
    supplies=[Supply("VDD", "primary_power"), Supply("VDDR", "backup_power"), Supply("VSS", "primary_ground")],
    devices=FLOP + BALLOON,
    retention=Retention(save="SAVE", restore="RESTORE", supply="VDDR",
                        island=tuple(device.name for device in BALLOON if device.model == P)),
)
