# ----------------------------------------------------------------------
# cdl.py                CDL schematic from a circuit table
# ----------------------------------------------------------------------
from ..cells import Resistor

DIRECTIONS = {"input": "I", "output": "O", "inout": "B"}


def number(value):
    return f"{value:g}u"


def write(cell):
    pininfo = [f"{pin.name}:{DIRECTIONS[pin.direction]}" for pin in cell.pins]
    pininfo += [f"{supply.name}:B" for supply in cell.supplies]
    lines = [
        f"* {cell.name}.cdl  written by vorsa cell {cell.name}",
        f".SUBCKT {cell.name} {' '.join(cell.ports)}",
        f"*.PININFO {' '.join(pininfo)}",
    ]
    for device in cell.devices:
        if isinstance(device, Resistor):
            lines.append(f"X{device.name} {device.plus} {device.minus} {device.bulk} {device.model} "
                         f"w={number(device.w_um)} l={number(device.l_um)} m=1")
            continue
        lines.append(
            f"{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model} "
            f"W={number(device.w_um)} L={number(device.l_um)} ng={device.fingers} m=1")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"
