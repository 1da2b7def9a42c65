# ----------------------------------------------------------------------
# verilog.py            Verilog model from a circuit table
# ----------------------------------------------------------------------
import re

from ..function import Function
from ..errors import VorsaError

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")

# Liberty binds ^ before AND, but Verilog binds & before ^, so operands
# are bracketed by Verilog's own order. The operand of ~ must be a primary.
BINDING = {"or": 1, "xor": 2, "and": 3}
SYMBOLS = {"or": "|", "xor": "^", "and": "&"}


def expression(function):
    """Liberty function to a Verilog expression."""
    return _verilog(Function(function).tree, function)


def _verilog(tree, function):
    kind = tree[0]
    if kind == "pin":
        if not NAME.fullmatch(tree[1]):
            raise VorsaError(f"function {function!r}: pin {tree[1]!r} is no Verilog name")
        return tree[1]
    if kind == "constant":
        return f"1'b{tree[1]}"
    if kind == "not":
        inner = _verilog(tree[1], function)
        return f"~{inner}" if tree[1][0] in ("pin", "constant") else f"~({inner})"
    left, right = (_operand(branch, BINDING[kind], function) for branch in tree[1:])
    return f"{left}{SYMBOLS[kind]}{right}"


def _operand(tree, binding, function):
    text = _verilog(tree, function)
    return f"({text})" if tree[0] in BINDING and BINDING[tree[0]] < binding else text


def write(cell, delays=None, corner=None):
    """Verilog of a cell; delays {(related, pin): (rise, fall)} in ns, read from the
    Liberty of the named corner, become its specify block."""
    writer = f"vorsa char, delays from the {corner} Liberty" if delays else f"vorsa cell {cell.name}"
    lines = [
        f"// {cell.name}.v  written by {writer}",
        "`timescale 1ns / 1ps",
        "`celldefine",
        f"module {cell.name} ({', '.join(pin.name for pin in cell.pins)});",
    ]
    for pin in cell.pins:
        lines.append(f"  {pin.direction} {pin.name};")
    for pin in cell.pins:
        if pin.direction == "output" and pin.function:
            lines.append(f"  assign {pin.name} = {expression(pin.function)};")
    if delays:
        lines.append("  specify")
        for (related, pin), (rise, fall) in sorted(delays.items()):
            lines.append(f"    ({related} => {pin}) = ({rise:.4f}, {fall:.4f});")
        lines.append("  endspecify")
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"
