# ----------------------------------------------------------------------
# build.py              Build cells and their views
# ----------------------------------------------------------------------
import importlib
import re
from pathlib import Path

from . import cells, corners, magic, tech
from .errors import VorsaError
from .files import write_text
from .layout.base import Canvas
from .views import cdl, lef, liberty, verilog

BUILD = Path("build")


def layout_module(name):
    cells.get(name)
    return importlib.import_module(f"vorsa.layout.{cells.BUILT[name]}")


def build_layout(name, template, layers, build=BUILD, kit=tech.KIT):
    module = layout_module(name)
    gds = magic.generate(module.DEVICES, build / "devices", kit) if module.DEVICES else {}
    canvas = Canvas(name, module.SITES, template, layers)
    module.draw(canvas, gds)
    path = canvas.write(build / "gds" / f"{name}.gds")
    return path, canvas.width


def build_cell(name, template, layers, build=BUILD, kit=tech.KIT):
    cell = cells.get(name)
    gds, width = build_layout(name, template, layers, build, kit)
    site_class = "CORE WELLTAP" if not cell.has_logic else "CORE"
    abstract = lef.macro(cell, gds, layers, template, width, site_class)
    write_text(build / "lef" / f"{name}.lef", abstract)
    write_text(build / "lef" / "vorsa_hv_site.lef", lef.site(template))
    write_text(build / "cdl" / f"{name}.cdl", cdl.write(cell))
    write_text(build / "verilog" / f"{name}.v", verilog.write(cell))
    return gds


def lef_area(path):
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", Path(path).read_text(), re.M)
    if not match:
        raise VorsaError(f"{path}: no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def write_liberty_stubs(build=BUILD):
    """Liberty stubs for every built cell whose LEF is in the build folder."""
    entries = []
    for name in cells.BUILT:
        path = build / "lef" / f"{name}.lef"
        if path.exists():
            entries.append((cells.get(name), lef_area(path)))
    if not entries:
        raise VorsaError(f"no cell LEF in {build / 'lef'}")
    paths = []
    for corner in corners.load("cells"):
        path = build / "lib" / f"{liberty.library_name(corner)}.lib"
        write_text(path, liberty.stub(entries, corner))
        paths.append(path)
    return paths
