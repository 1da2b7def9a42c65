# ----------------------------------------------------------------------
# verilog.py            Verilog model from a circuit table
# ----------------------------------------------------------------------


def expression(function):
    """Liberty function to a Verilog expression."""
    text = function.replace("!", "~").replace("*", "&").replace("+", "|")
    return text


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
