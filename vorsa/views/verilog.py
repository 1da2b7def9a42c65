# ----------------------------------------------------------------------
# verilog.py            Verilog model from a circuit table
# ----------------------------------------------------------------------
import re

from ..function import Function
from ..errors import VorsaError
from .liberty import STATE, retention_pins

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")

# Liberty binds ^ before AND, but Verilog binds & before ^, so operands
# are bracketed by Verilog's own order. The operand of ~ must be a primary.
BINDING = {"or": 1, "xor": 2, "and": 3}
SYMBOLS = {"or": "|", "xor": "^", "and": "&"}


def expression(function, names=None):
    """Liberty function to a Verilog expression; names renames pins, such as a state variable to its register."""
    return _verilog(Function(function).tree, function, names or {})


def _verilog(tree, function, names):
    kind = tree[0]
    if kind == "pin":
        if not NAME.fullmatch(tree[1]):
            raise VorsaError(f"function {function!r}: pin {tree[1]!r} is no Verilog name")
        return names.get(tree[1], tree[1])
    if kind == "constant":
        return f"1'b{tree[1]}"
    if kind == "not":
        inner = _verilog(tree[1], function, names)
        return f"~{inner}" if tree[1][0] in ("pin", "constant") else f"~({inner})"
    left, right = (_operand(branch, BINDING[kind], function, names) for branch in tree[1:])
    return f"{left}{SYMBOLS[kind]}{right}"


def _operand(tree, binding, function, names):
    text = _verilog(tree, function, names)
    return f"({text})" if tree[0] in BINDING and BINDING[tree[0]] < binding else text


def registers(cell):
    """The flip-flop and balloon latch of a retention cell, and the names its output functions take."""
    clock, data, save, restore, _ = retention_pins(cell)
    lines = [
        "  reg flop, balloon;",
        f"  always @(posedge {clock})",
        f"    flop <= {data};",
        f"  always @({restore} or {clock} or balloon)",
        f"    if ({restore} && !{clock})",
        "      flop <= balloon;",
        f"  always @({save} or flop)",
        f"    if ({save})",
        "      balloon <= flop;",
    ]
    return lines, {STATE[0]: "flop", STATE[1]: "(~flop)"}


def write(cell, delays=None, corner=None):
    """Verilog of a cell; delays {(related, pin): (rise, fall)} in ns, read from the
    Liberty of the named corner, become its specify block."""
    if corner is None:
        writer = f"vorsa cell {cell.name}"
    elif delays:
        writer = f"vorsa char, delays from the {corner} Liberty"
    else:
        writer = f"vorsa char, no delays in the {corner} Liberty"
    lines = [
        f"// {cell.name}.v  written by {writer}",
        "`timescale 1ns / 1ps",
        "`celldefine",
        f"module {cell.name} ({', '.join(pin.name for pin in cell.pins)});",
    ]
    for pin in cell.pins:
        lines.append(f"  {pin.direction} {pin.name};")
    names = {}
    if cell.retention:
        state, names = registers(cell)
        lines += state
    for pin in cell.pins:
        if pin.direction == "output" and pin.function:
            lines.append(f"  assign {pin.name} = {expression(pin.function, names)};")
    if delays:
        lines.append("  specify")
        for (related, pin), (rise, fall) in sorted(delays.items()):
            lines.append(f"    ({related} => {pin}) = ({rise:.4f}, {fall:.4f});")
        lines.append("  endspecify")
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"
