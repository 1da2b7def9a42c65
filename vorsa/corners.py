# ----------------------------------------------------------------------
# corners.py            Corners of the locked specification
# ----------------------------------------------------------------------
import tomllib
from dataclasses import dataclass

from .errors import VorsaError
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


def from_row(row):
    return Corner(row["name"], row["process"], float(row["vdd"]), float(row["temp"]),
                  row.get("res", "typ"), row.get("cap", "typ"))


def load(kind="cells"):
    path = LIMITS[kind]
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise VorsaError(f"specification {path} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise VorsaError(f"{path}: not valid TOML ({error})") from None
    corners = []
    for row in data.get("corner", []):
        try:
            corners.append(from_row(row))
        except (KeyError, TypeError, ValueError) as error:
            raise VorsaError(f"{path}: bad corner {row!r} ({error})") from None
    if not corners:
        raise VorsaError(f"{path}: no corners")
    return corners


def get(name, kind="cells"):
    for corner in load(kind):
        if corner.name == name:
            return corner
    raise VorsaError(f"unknown corner {name!r}")
