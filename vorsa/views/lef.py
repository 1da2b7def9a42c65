# ----------------------------------------------------------------------
# lef.py                LEF abstracts read from the cell GDS
# ----------------------------------------------------------------------
import klayout.db as db

from ..errors import VorsaError
from ..layout.base import read_gds

USES = {"primary_power": "POWER", "backup_power": "POWER", "internal_power": "POWER", "primary_ground": "GROUND"}
RAILS = ("primary_power", "primary_ground")
DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
METALS = ("Metal1", "Metal2", "Metal3")

# Cuts inside a cell are obstructions too, or the router lands its own
# Via1 within V1.b of them
CUTS = ("Via1", "Via2")


def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def site(template):
    return "\n".join([
        "# vorsa_hv_site.lef  written by vorsa cell",
        "VERSION 5.8 ;",
        f"SITE {template.site_name}",
        "  CLASS CORE ;",
        f"  SYMMETRY {template.site_symmetry} ;",
        f"  SIZE {um(template.site_width_um)} BY {um(template.row_height_um)} ;",
        f"END {template.site_name}",
        "END LIBRARY",
    ]) + "\n"


def rectangles(region):
    """Rectangles of a Manhattan region, bottom to top and left to right."""
    pieces = region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    boxes = []
    for polygon in pieces.each():
        if not polygon.is_box():
            raise VorsaError("non-rectangular metal in a LEF abstract")
        boxes.append(polygon.bbox())
    return sorted(boxes, key=lambda b: (b.bottom, b.left, b.top, b.right))


def shapes(gds, cell_name, layers):
    """Metal per pin label and the rest, from the built GDS."""
    layout = read_gds(gds)
    cell = layout.cell(cell_name)
    if cell is None:
        raise VorsaError(f"{gds}: no cell {cell_name}")
    pins, rest = {}, {}
    for metal in METALS:
        number = layout.find_layer(*layers[metal])
        region = db.Region(cell.begin_shapes_rec(number)).merged() if number is not None else db.Region()
        text_layer = layout.find_layer(*layers[f"{metal}.text"])
        used = db.Region()
        if text_layer is not None:
            for shape in cell.shapes(text_layer).each():
                if not shape.is_text():
                    continue
                point = shape.text.trans.disp
                probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
                touched = region.interacting(probe)
                if touched.is_empty():
                    raise VorsaError(f"{gds}: label {shape.text.string} is not on {metal}")
                for other, pieces in pins.items():
                    for other_metal, other_region in pieces:
                        if other != shape.text.string and other_metal == metal and not (touched & other_region).is_empty():
                            raise VorsaError(f"{gds}: labels {other} and {shape.text.string} sit on one piece of {metal}")
                pins.setdefault(shape.text.string, []).append((metal, touched))
                used += touched
        rest[metal] = region - used
    for cut in CUTS:
        number = layout.find_layer(*layers[cut])
        rest[cut] = db.Region(cell.begin_shapes_rec(number)).merged() if number is not None else db.Region()
    return layout.dbu, pins, rest


def macro(cell, gds, layers, template, width_um, site_class="CORE"):
    dbu, pins, rest = shapes(gds, cell.name, layers)
    expected = set(cell.ports)
    if set(pins) != expected:
        raise VorsaError(f"{gds}: labels {sorted(pins)} differ from ports {sorted(expected)}")

    def rect_lines(region, indent):
        return [f"{indent}RECT {um(b.left * dbu)} {um(b.bottom * dbu)} {um(b.right * dbu)} {um(b.top * dbu)} ;"
                for b in rectangles(region)]

    lines = [
        f"# {cell.name}.lef  written by vorsa cell {cell.name}",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {cell.name}",
        f"  CLASS {site_class} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {um(width_um)} BY {um(template.row_height_um)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {template.site_name} ;",
    ]
    for pin in cell.pins:
        lines += [f"  PIN {pin.name}", f"    DIRECTION {DIRECTIONS[pin.direction]} ;", "    USE SIGNAL ;"]
        lines += _port(pins[pin.name], rect_lines)
        lines.append(f"  END {pin.name}")
    for supply in cell.supplies:
        lines += [f"  PIN {supply.name}", "    DIRECTION INOUT ;", f"    USE {USES[supply.kind]} ;"]
        if supply.kind in RAILS:
            lines.append("    SHAPE ABUTMENT ;")
        lines += _port(pins[supply.name], rect_lines)
        lines.append(f"  END {supply.name}")
    obstruction = [(metal, region) for metal, region in rest.items() if not region.is_empty()]
    if obstruction:
        lines.append("  OBS")
        for metal, region in obstruction:
            lines.append(f"    LAYER {metal} ;")
            lines += rect_lines(region, "      ")
        lines.append("  END")
    lines += [f"END {cell.name}", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def _port(pieces, rect_lines):
    lines = ["    PORT"]
    for metal, region in pieces:
        lines.append(f"      LAYER {metal} ;")
        lines += rect_lines(region, "        ")
    lines.append("    END")
    return lines
