# ----------------------------------------------------------------------
# corners.py            Corners of the locked specification
# ----------------------------------------------------------------------
import re
from dataclasses import dataclass

from .errors import VorsaError
from .files import read_toml, table_value
from .template import ROOT

LIMITS = {
    "cells":  ROOT / "signoff" / "vorsa.limits.toml",
    "analog": ROOT / "signoff" / "pgdom.limits.toml",
}
NAME = re.compile(r"[\w.+-]+")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def _name(row, key, where, default=None):
    value = table_value(row, key, str, where, default)
    if not NAME.fullmatch(value):
        raise VorsaError(f"{where}: {key} must be a name, not {value!r}")
    return value


def from_rows(path, rows):
    """Corners of the [[corner]] tables of a file."""
    if not isinstance(rows, list):
        raise VorsaError(f"{path}: corner must be [[corner]] tables, not {rows!r}")
    found = []
    for number, row in enumerate(rows, 1):
        where = f"{path}: [[corner]] {number}"
        corner = Corner(_name(row, "name", where), _name(row, "process", where),
                        table_value(row, "vdd", float, where), table_value(row, "temp", float, where),
                        _name(row, "res", where, "typ"), _name(row, "cap", where, "typ"))
        if corner.name in (other.name for other in found):
            raise VorsaError(f"{path}: corner {corner.name} is given twice")
        found.append(corner)
    if not found:
        raise VorsaError(f"{path}: no corners")
    return found


def load(kind="cells"):
    path = LIMITS[kind]
    return from_rows(path, read_toml(path, " (specification of the corners)").get("corner", []))


def chosen(names, kind="cells"):
    """The named corners of the specification, or every one if none is named."""
    found = load(kind)
    named = {corner.name: corner for corner in found}
    for name in names:
        if name not in named:
            raise VorsaError(f"{LIMITS[kind]}: unknown corner {name!r} "
                             f"(it has {', '.join(named)})")
    return [named[name] for name in dict.fromkeys(names)] or found


def get(name, kind="cells"):
    corner, = chosen([name], kind)
    return corner
