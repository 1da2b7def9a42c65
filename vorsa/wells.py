# ----------------------------------------------------------------------
# wells.py              PWell between NWells of different nets
# ----------------------------------------------------------------------
import math
from dataclasses import dataclass

import klayout.db as db

from . import tech
from .errors import VorsaError
from .method import read_gds, subcircuit, traced

RULE = "NW.b1"

# Layers the trace follows, from the well up
STACK = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")
LABELS = {"Metal1": "Metal1.text", "Metal2": "Metal2.text", "Metal3": "Metal3.text"}

# Layers that join no nets
MARKERS = ("pSD", "nSD", "ThickGateOx", "DigiBnd", "EXTBlock", "HeatRes", "PolyRes", "SalBlock", "prBoundary")


@dataclass(frozen=True)
class Fault:
    nets: tuple                    # the two wells' nets, in name order
    gap_um: float                  # least PWell between the two wells
    x_um: float                    # middle of the narrowest PWell
    y_um: float


@dataclass
class Well:
    net: str
    polygon: db.Polygon
    holds_pmos: bool


# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------
def body_nets(cell):
    """Nets of the PMOS bodies in a circuit table, which are its NWell nets."""
    return tuple(sorted({device.bulk for device in cell.devices if "pmos" in device.model.lower()}))


def check(cell_name, gds_path, netlist_path, layers):
    """Refuse a cell in which two NWells of different nets lie closer than NW.b1."""
    faults = gap_faults(gds_path, cell_name, netlist_path, layers)
    if faults:
        first = faults[0]
        more = f" ({len(faults) - 1} more)" if len(faults) > 1 else ""
        raise VorsaError(f"{gds_path}: NWells of {first.nets[0]} and {first.nets[1]} lie {first.gap_um:.3f} um "
                         f"apart at ({first.x_um:.3f}, {first.y_um:.3f}), under {RULE} "
                         f"({tech.rule(RULE):.2f} um){more}")


def gap_faults(gds_path, cell_name, netlist_path, layers):
    """Each pair of NWells on different nets with less than NW.b1 of PWell between
    them, least gap first. A well's net is the pin label that its tie reaches, and
    the PMOS bodies of the extracted netlist must agree with it. vorsa cell runs
    before any extraction, so there netlist_path is None and the labels alone
    give the nets."""
    gds, top = read_gds(gds_path, cell_name)
    found = wells(gds, top, gds_path, layers)
    if netlist_path is not None:
        agree(found, body_nets_of(netlist_path, cell_name), gds_path, netlist_path)

    limit = tech.rule(RULE) / gds.dbu
    faults = []
    for at, first in enumerate(found):
        for second in found[at + 1:]:
            if first.net == second.net:
                continue
            gap, (x, y) = distance(first.polygon, second.polygon)
            if gap < limit - 1e-6:
                nets = tuple(sorted((first.net, second.net)))
                faults.append(Fault(nets, round(gap * gds.dbu, 4), round(x * gds.dbu, 4), round(y * gds.dbu, 4)))
    return sorted(faults, key=lambda fault: (fault.gap_um, fault.x_um, fault.y_um))


# ----------------------------------------------------------------------
# NWells and their nets
# ----------------------------------------------------------------------
def wells(gds, top, path, layers):
    """Every NWell piece with the net that its tie reaches, bottom left first."""
    # every drawn layer is traced or joins nothing
    known = {tuple(pair): name for name, pair in layers.items()}
    for index in gds.layer_indexes():
        if top.shapes(index).is_empty():
            continue
        info = gds.get_info(index)
        name = known.get((info.layer, info.datatype))
        if name is None:
            raise VorsaError(f"{path}: layer {info.layer}/{info.datatype} has no name in vorsa/tech.py")
        if name not in STACK + MARKERS + ("NWell", "Activ", "GatPoly") and not name.endswith((".pin", ".text")):
            raise VorsaError(f"{path}: {name} is drawn, and the well trace does not follow it")

    def index(name):
        if name not in layers:
            raise VorsaError(f"no layer {name} in the layer map")
        return gds.layer(*layers[name])

    def flat(name):
        return db.Region(top.shapes(index(name)))

    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(gds, top, []))

    def original(name):
        return extractor.make_polygon_layer(index(name), name)

    # Activ is cut at every gate. The kit's deck keeps it whole, so a channel
    # joins the supplies of a cell and NW.b1 never sees two nets.
    nwell, activ, poly, implant = original("NWell"), original("Activ"), original("GatPoly"), original("pSD")
    diffusion = activ - poly
    tie = (diffusion - implant) & nwell
    wire = poly - original("PolyRes")
    gates = flat("Activ") & flat("GatPoly") & flat("pSD")
    stack = [original(name) for name in STACK]
    for name, region in (("diffusion", diffusion), ("tie", tie), ("wire", wire)):
        extractor.register(region, name)

    joins = [(nwell, tie), (tie, diffusion), (stack[0], diffusion), (stack[0], wire), *zip(stack, stack[1:])]
    labels = [(stack[STACK.index(metal)], label) for metal, label in LABELS.items() if index(label) is not None]
    found = []
    for names, shapes in traced(extractor, gds, top, layers, [nwell, diffusion, wire, *stack], joins, labels, nwell):
        for polygon in shapes.merged().each():
            if len(names) != 1:
                reason = "reaches no pin label" if not names else f"joins {' and '.join(sorted(names))}"
                raise VorsaError(f"{path}: NWell at {span(polygon, gds.dbu)} {reason}, so its net cannot be told")
            piece = db.Region(polygon)
            found.append(Well(next(iter(names)), polygon, not (gates & piece).is_empty()))
    return sorted(found, key=lambda well: (well.polygon.bbox().bottom, well.polygon.bbox().left))


def span(polygon, dbu):
    box = polygon.bbox()
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def body_nets_of(path, cell_name):
    """Nets of the PMOS bodies in an extracted netlist."""
    found = set()
    for number, words in subcircuit(path, cell_name):
        if words[0][0].lower() not in "mx":
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if not plain:
            raise VorsaError(f"{path}: line {number}: {words[0]} names no model")
        model, nets = plain[-1].lower(), plain[:-1]
        if "pmos" not in model:
            continue
        if len(nets) != 4:
            raise VorsaError(f"{path}: line {number}: PMOS {words[0]} has {len(nets)} nets, not drain, gate, "
                             f"source and bulk")
        found.add(nets[3])
    return found


def agree(found, bodies, gds_path, netlist_path):
    """The wells that hold PMOS gates carry the PMOS body nets of the netlist."""
    drawn = {well.net.lower(): well.net for well in found if well.holds_pmos}
    extracted = {net.lower(): net for net in bodies}
    if drawn.keys() != extracted.keys():
        listed = ", ".join(sorted(extracted.values())) or "no net"
        traced = ", ".join(sorted(drawn.values())) or "no net"
        raise VorsaError(f"{netlist_path} puts PMOS bodies on {listed}, but the PMOS of {gds_path} "
                         f"sit in NWells of {traced}")


# ----------------------------------------------------------------------
# Distance
# ----------------------------------------------------------------------
def distance(first, second):
    """Least distance between the edges of two polygons that neither touch nor
    overlap, and the point midway across it, in database units."""
    best = (math.inf, (0.0, 0.0))
    for edge in first.each_edge():
        for other in second.each_edge():
            for point, segment in ((edge.p1, other), (edge.p2, other), (other.p1, edge), (other.p2, edge)):
                length, near = nearest(point, segment)
                if length < best[0]:
                    best = (length, ((point.x + near[0]) / 2, (point.y + near[1]) / 2))
    return best


def nearest(point, edge):
    """Distance from a point to an edge, and the edge's nearest point."""
    dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    length = dx * dx + dy * dy
    share = 0.0 if length == 0 else ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length
    share = min(max(share, 0.0), 1.0)
    x, y = edge.p1.x + share * dx, edge.p1.y + share * dy
    return math.hypot(point.x - x, point.y - y), (x, y)
