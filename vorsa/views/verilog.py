# ----------------------------------------------------------------------
# verilog.py            Verilog model from a circuit table
# ----------------------------------------------------------------------


def expression(function):
    """Liberty function to a Verilog expression."""
    text = function.replace("!", "~").replace("*", "&").replace("+", "|")
    return text


def write(cell):
    lines = [
        f"// {cell.name}.v  written by vorsa cell {cell.name}",
        "`timescale 1ns / 1ps",
        "`celldefine",
        f"module {cell.name} ({', '.join(pin.name for pin in cell.pins)});",
    ]
    for pin in cell.pins:
        lines.append(f"  {pin.direction} {pin.name};")
    for pin in cell.pins:
        if pin.direction == "output" and pin.function:
            lines.append(f"  assign {pin.name} = {expression(pin.function)};")
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"
