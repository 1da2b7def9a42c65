# ----------------------------------------------------------------------
# lef.py                Cell LEF read for the block flow
# ----------------------------------------------------------------------
from dataclasses import dataclass, field

from ..build import lef_size
from ..errors import VorsaError
from ..files import read_text

DIRECTIONS = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}


@dataclass
class Macro:
    name: str
    path: str
    kind: str = ""
    width_um: float = 0.0
    height_um: float = 0.0
    site: str = ""
    pins: dict = field(default_factory=dict)     # name: (direction, use)
    shapes: dict = field(default_factory=dict)   # pin name: [(layer, (x0, y0, x1, y1)), ...]

    @property
    def signals(self):
        return {name: direction for name, (direction, use) in self.pins.items() if use == "SIGNAL"}

    def sites(self, site_width_um):
        count = self.width_um / site_width_um
        if abs(count - round(count)) > 1e-6 or round(count) < 1:
            raise VorsaError(f"{self.path}: width {self.width_um} um is not whole sites of {site_width_um} um")
        return round(count)


def outline(words, where, pin):
    """The bounding box of a RECT or POLYGON line."""
    try:
        values = [float(word) for word in words[1:]]
    except ValueError:
        values = []
    wanted = len(values) == 4 if words[0] == "RECT" else len(values) >= 6 and len(values) % 2 == 0
    if not wanted:
        raise VorsaError(f"{where}: unreadable {words[0]} of pin {pin}")
    xs, ys = values[0::2], values[1::2]
    return min(xs), min(ys), max(xs), max(ys)


def read(path, name):
    """The MACRO name of a cell LEF, with its class, size, site and pins."""
    text = read_text(path, f" (vorsa cell {name} builds it)")
    macro = None
    pin = None
    layer = None
    ended = False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.rstrip(";").split()
        where = f"{path}:{number}"
        if words[0] == "MACRO":
            if macro is not None or len(words) != 2:
                raise VorsaError(f"{where}: unexpected MACRO line")
            if words[1] != name:
                raise VorsaError(f"{where}: MACRO {words[1]}, expected {name}")
            macro = Macro(name, str(path))
        elif macro is None or ended:
            continue
        elif pin is not None:
            if words[0] == "DIRECTION":
                if len(words) != 2 or words[1] not in DIRECTIONS:
                    raise VorsaError(f"{where}: unreadable DIRECTION of pin {pin}")
                macro.pins[pin] = (DIRECTIONS[words[1]], macro.pins[pin][1])
            elif words[0] == "USE":
                if len(words) != 2:
                    raise VorsaError(f"{where}: unreadable USE of pin {pin}")
                macro.pins[pin] = (macro.pins[pin][0], words[1])
            elif words[0] == "LAYER":
                if len(words) != 2:
                    raise VorsaError(f"{where}: unreadable LAYER of pin {pin}")
                layer = words[1]
            elif words[0] in ("RECT", "POLYGON"):
                if layer is None:
                    raise VorsaError(f"{where}: {words[0]} of pin {pin} before any LAYER")
                macro.shapes[pin].append((layer, outline(words, where, pin)))
            elif words == ["END", pin]:
                if not macro.pins[pin][0]:
                    raise VorsaError(f"{where}: pin {pin} has no DIRECTION")
                if not macro.shapes[pin]:
                    raise VorsaError(f"{where}: pin {pin} has no shape")
                pin = None
        elif words[0] == "CLASS":
            macro.kind = " ".join(words[1:])
        elif words[0] == "SITE":
            macro.site = words[1] if len(words) == 2 else ""
        elif words[0] == "PIN":
            if len(words) != 2 or words[1] in macro.pins:
                raise VorsaError(f"{where}: unexpected PIN line")
            pin = words[1]
            layer = None
            macro.pins[pin] = ("", "SIGNAL")
            macro.shapes[pin] = []
        elif words == ["END", name]:
            ended = True
    if macro is None:
        raise VorsaError(f"{path}: no MACRO {name}")
    if pin is not None or not ended:
        raise VorsaError(f"{path}: MACRO {name} is not closed")
    macro.width_um, macro.height_um = lef_size(path, text)
    if not macro.kind.startswith("CORE"):
        raise VorsaError(f"{path}: MACRO {name} is CLASS {macro.kind or '(none)'}, not a CORE row cell")
    if not macro.site:
        raise VorsaError(f"{path}: MACRO {name} has no SITE")
    return macro
