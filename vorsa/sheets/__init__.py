# ----------------------------------------------------------------------
# __init__.py           Cell datasheets, one module for each kind
# ----------------------------------------------------------------------
from .. import cells, tech
from ..errors import VorsaError
from . import driver, header, logic


def kind(cell):
    """The sheet module of a circuit table: the enable driver, a power switch or a logic cell."""
    if cell.name == driver.NAME:
        return driver
    if any(supply.pg_function for supply in cell.supplies):
        return header
    if cell.has_logic:
        return logic
    raise VorsaError(f"{cell.name} has no signal pins, so there is nothing to characterise")


def write(name, build, output, command, kit=tech.KIT):
    """Write the datasheet of a cell to output; return its path."""
    return kind(cells.get(name)).write(name, build, output, command, kit)
