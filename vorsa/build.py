# ----------------------------------------------------------------------
# build.py              Build cells and their views
# ----------------------------------------------------------------------
import importlib
import re
from pathlib import Path

from . import cells, corners, magic, tech, wells
from .errors import VorsaError
from .files import make_folder
from .layout.base import Canvas
from .views import cdl, lef, liberty, verilog

BUILD = Path("build")


def layout_module(name):
    cells.get(name)
    return importlib.import_module(f"vorsa.layout.{cells.module_name(name)}")


def folder(name, build=BUILD):
    """Where a cell's views are built: a variant's apart from the library's."""
    cells.get(name)
    return build / "variants" if name in cells.VARIANTS else build


def build_layout(name, template, layers, outputs, build=BUILD, kit=tech.KIT, method=None):
    """Stage the GDS of one cell, drawn with its table's layout method unless another is given."""
    module = layout_module(name)
    method = method or cells.get(name).method
    devices = module.devices(method, template)
    scratch = make_folder(build / "devices")
    gds = magic.generate(devices, scratch, kit) if devices else {}
    canvas = Canvas(name, module.sites(method, gds, template, layers), template, layers)
    module.draw(canvas, gds, method)
    path = canvas.write(build / "gds" / f"{name}.gds", outputs.path)
    return path, canvas.width


def build_cell(name, template, layers, outputs, build=BUILD, kit=tech.KIT):
    """Stage the GDS, LEF, CDL and Verilog of one cell in outputs."""
    cell = cells.get(name)
    gds, width = build_layout(name, template, layers, outputs, build, kit)
    if len(wells.body_nets(cell)) > 1:
        wells.check(name, gds, None, layers)
    site_class = "CORE WELLTAP" if not cell.has_logic else "CORE"
    abstract = lef.macro(cell, gds, layers, template, width, site_class)
    outputs.write_text(build / "lef" / f"{name}.lef", abstract)
    outputs.write_text(build / "lef" / "vorsa_hv_site.lef", lef.site(template))
    outputs.write_text(build / "cdl" / f"{name}.cdl", cdl.write(cell))
    outputs.write_text(build / "verilog" / f"{name}.v", verilog.write(cell))
    return build / "gds" / f"{name}.gds"


def lef_size(path, text):
    """(width, height) in um from a cell LEF's SIZE."""
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M)
    if not match:
        raise VorsaError(f"{path}: no SIZE")
    return float(match.group(1)), float(match.group(2))


def lef_area(path, text):
    width, height = lef_size(path, text)
    return round(width * height, 6)


def write_liberty_stubs(outputs, build=BUILD):
    """Stage Liberty stubs for every cell whose LEF this run writes or an earlier one left."""
    entries = []
    for name in cells.BUILT:
        path = build / "lef" / f"{name}.lef"
        if path in outputs.staged or path.exists():
            entries.append((cells.get(name), lef_area(path, outputs.read_text(path))))
    if not entries:
        raise VorsaError(f"no cell LEF in {build / 'lef'}")
    paths = []
    for corner in corners.load("cells"):
        path = build / "lib" / f"{liberty.library_name(corner)}.lib"
        outputs.write_text(path, liberty.stub(entries, corner))
        paths.append(path)
    return paths
