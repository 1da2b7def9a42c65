# ----------------------------------------------------------------------
# corners.py            Corners of the locked specification
# ----------------------------------------------------------------------
import math
import re
from dataclasses import dataclass

from .errors import VorsaError
from .files import read_toml
from .template import ROOT

LIMITS = {
    "cells":  ROOT / "signoff" / "vorsa.limits.toml",
    "analog": ROOT / "signoff" / "pgdom.limits.toml",
}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def _name(row, key, default=None):
    value = row[key] if default is None else row.get(key, default)
    if not isinstance(value, str) or not re.fullmatch(r"[\w.+-]+", value):
        raise ValueError(f"{key} must be a name, not {value!r}")
    return value


def _number(row, key):
    value = row[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{key} must be a finite number, not {value!r}")
    return float(value)


def from_row(row):
    """A corner from one [[corner]] table; KeyError, TypeError or ValueError if it is garbled."""
    if not isinstance(row, dict):
        raise TypeError(f"a corner must be a table, not {row!r}")
    return Corner(_name(row, "name"), _name(row, "process"), _number(row, "vdd"), _number(row, "temp"),
                  _name(row, "res", "typ"), _name(row, "cap", "typ"))


def load(kind="cells"):
    path = LIMITS[kind]
    rows = read_toml(path, " (specification of the corners)").get("corner", [])
    if not isinstance(rows, list):
        raise VorsaError(f"{path}: corner must be [[corner]] tables, not {rows!r}")
    corners = []
    for number, row in enumerate(rows, 1):
        try:
            corner = from_row(row)
        except KeyError as error:
            raise VorsaError(f"{path}: [[corner]] {number} has no {error.args[0]}") from None
        except (TypeError, ValueError) as error:
            raise VorsaError(f"{path}: [[corner]] {number}: {error}") from None
        if corner.name in (other.name for other in corners):
            raise VorsaError(f"{path}: corner {corner.name} is given twice")
        corners.append(corner)
    if not corners:
        raise VorsaError(f"{path}: no corners")
    return corners


def get(name, kind="cells"):
    found = load(kind)
    for corner in found:
        if corner.name == name:
            return corner
    raise VorsaError(f"{LIMITS[kind]}: unknown corner {name!r} "
                     f"(it has {', '.join(corner.name for corner in found)})")
