# ----------------------------------------------------------------------
# method.py             Layout method figures from GDS and netlist
# ----------------------------------------------------------------------
import math
import re
from dataclasses import dataclass

import klayout.db as db
import numpy as np

from . import tech
from .char import spice
from .cells import Device, Resistor
from .errors import VorsaError
from .layout import base
from .files import read_text

# Contact centres are snapped to the 5 nm manufacturing grid, so one grid
# step of spread is all that rounding can leave on an even row
EVEN_SPREAD_UM = 0.005

# One database unit, for the gate edge against the circuit table's width
EDGE_UM = 0.001

MOS_CARDS    = "sg13g2_moshv_mod.lib"
PSP_CARDS    = "sg13g2_moshv_parm.lib"
CORNERS      = "cornerMOShv.lib"
RESISTORS    = "resistors_mod.lib"
TYPICAL      = "mos_tt"
JUNCTION     = ("cjorbot", "cjorsti", "cjorgat")
JUNCAP_MODE  = "swjuncap"
MOS_MODELS   = ("sg13_hv_pmos", "sg13_hv_nmos")
RPPD_MODEL   = "rppd"
HEAD_CONTACT = "rqrc"
PIECE        = "__"
SCALES       = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
                "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

# ngspice drops the letters after a number or its scale (1.2fF, 10uF, 5v),
# so meg and mil must be tried before m
NUMBER       = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.I)


@dataclass(frozen=True)
class Drain:
    net: str
    x_um: float
    y_um: float
    area_um2: float
    perimeter_um: float
    contacts: int
    pitch_um: float                # mean contact centre spacing
    spread_um: float               # largest spacing less least spacing
    contact_gate_um: float         # least contact edge to gate edge


@dataclass(frozen=True)
class Layout:
    drain_net: str
    drains: tuple                  # Drain, in order along each device
    sequences: tuple               # nets of each Activ polygon's diffusions, in order
    area_um2: float
    perimeter_um: float
    pitch_um: float                # mean over drains
    spread_um: float               # greatest over drains
    even: bool
    interleaved: bool
    contact_gate_um: float         # least over drains
    gate_edge_um: float


@dataclass(frozen=True)
class Netlist:
    drain_net: str
    junction_area_um2: float
    junction_perimeter_um: float
    gate_edge_um: float
    junction_fF: float             # zero bias, typical
    wiring_fF: float
    gate_res_kohm: float           # None when no gate nets are given


# ----------------------------------------------------------------------
# Both views of a cell
# ----------------------------------------------------------------------
def measure(cell, gds_path, netlist_path, layers, kit=tech.KIT, drain_net=None):
    """(Layout, Netlist) of a cell's switch device. drain_net must be given
    where the cell's transistors drain onto more than one net."""
    transistors = [device for device in cell.devices if isinstance(device, Device)]
    if not transistors:
        raise VorsaError(f"{cell.name}: no MOS device in its circuit table")
    if drain_net is None:
        drains = sorted({device.drain for device in transistors})
        if len(drains) > 1:
            raise VorsaError(f"{cell.name}: transistors drain onto {', '.join(drains)}, so the drain net must be named")
        drain_net = drains[0]
    sources = tuple(sorted({device.source for device in transistors if device.drain == drain_net}))
    if not sources:
        raise VorsaError(f"{cell.name}: no transistor drains onto {drain_net}")

    resistors = [device for device in cell.devices if isinstance(device, Resistor)]
    if len(resistors) > 1:
        raise VorsaError(f"{cell.name}: {len(resistors)} resistors, so the gate line is not one resistor")
    gate_nets = (resistors[0].plus, resistors[0].minus) if resistors else None

    drawn = layout(gds_path, cell.name, drain_net, sources, layers)
    drawn_width(drawn, transistors, gds_path)
    return drawn, netlist(netlist_path, cell.name, drain_net, gate_nets, kit)


def drawn_width(drawn, transistors, path):
    """Refuse a layout whose gate edge beside the drain net falls short of the circuit table's width.

    Every finger has one gate edge on each side, so the edges on the drain net
    add up to the width of the devices with a side on it. A device whose drain
    reaches no label is left out of the measurement, and this is how it shows."""
    width = sum(device.w_um for device in transistors for net in (device.drain, device.source)
                if net == drawn.drain_net)
    if round(abs(drawn.gate_edge_um - width), 6) > EDGE_UM:
        raise VorsaError(f"{path}: {drawn.gate_edge_um:g} um of gate edge beside {drawn.drain_net}, but the "
                         f"circuit table has {width:g} um of devices on it; a drain may reach no pin label")


# ----------------------------------------------------------------------
# GDS
# ----------------------------------------------------------------------
def read_gds(path, cell_name):
    gds = base.read_gds(path)
    if not gds.has_cell(cell_name):
        raise VorsaError(f"{path}: no cell {cell_name}")
    top = gds.cell(cell_name)
    top.flatten(True)
    return gds, top


def flat(gds, top, pair):
    return db.Region(top.shapes(gds.layer(*pair)))


def um(value, dbu):
    return round(value * dbu, 6)


def centre(polygon, dbu):
    middle = polygon.bbox().center()
    return um(middle.x, dbu), um(middle.y, dbu)


def where(polygon, dbu):
    x, y = centre(polygon, dbu)
    return f"({x:.3f}, {y:.3f}) um"


def labelled_nets(gds, top, layers):
    """Diffusion polygons of each labelled net, as [(labels, region)]."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(gds, top, []))

    def original(name):
        return extractor.make_polygon_layer(gds.layer(*layers[name]), name)

    diffusion = original("Activ") - original("GatPoly")
    extractor.register(diffusion, "diffusion")
    conductors = [diffusion, original("Cont"), original("Metal1"), original("Via1"), original("Metal2")]
    joins = list(zip(conductors, conductors[1:]))
    labels = [(conductors[2], "Metal1.text"), (conductors[4], "Metal2.text")]
    return traced(extractor, gds, top, layers, conductors, joins, labels, diffusion)


def traced(extractor, gds, top, layers, conductors, joins, labels, target):
    """The pin labels and the target layer's polygons of each net that reaches the
    target, as [(labels, region)], once each conductor is joined to itself, each
    pair of joins to each other, and each (metal, text layer) of labels."""
    for layer in conductors:
        extractor.connect(layer)
    for lower, upper in joins:
        extractor.connect(lower, upper)
    texts = []
    for metal, name in labels:
        texts.append(extractor.make_text_layer(gds.layer(*layers[name]), name))
        extractor.connect(metal, texts[-1])
    extractor.extract_netlist()

    found = []
    circuit = extractor.netlist().circuit_by_name(top.name)
    for net in circuit.each_net() if circuit else ():
        shapes = extractor.polygons_of_net(net, extractor.layer_of(target), True)
        if shapes.is_empty():
            continue
        names = {text.string for layer in texts
                 for text in extractor.texts_of_net(net, extractor.layer_of(layer), True).each()}
        found.append((names, shapes))
    return found


def net_of(piece, nets, path, dbu):
    """The labelled net of a diffusion, or None where its net has no label."""
    region = db.Region(piece)
    labels = set()
    for names, shapes in nets:
        if not shapes.overlapping(region).is_empty():
            labels |= names
    if not labels:
        return None
    if len(labels) > 1:
        raise VorsaError(f"{path}: diffusion at {where(piece, dbu)} is on a net labelled {' and '.join(sorted(labels))}")
    return labels.pop()


def ordered(pieces):
    """Pieces sorted along the device, which runs the way their centres spread most."""
    xs = [piece.bbox().center().x for piece in pieces]
    ys = [piece.bbox().center().y for piece in pieces]
    if max(xs) - min(xs) >= max(ys) - min(ys):
        return sorted(pieces, key=lambda piece: (piece.bbox().center().x, piece.bbox().center().y))
    return sorted(pieces, key=lambda piece: (piece.bbox().center().y, piece.bbox().center().x))


def boxes(region):
    """Rectangles that cover a region, for distances between shapes."""
    return [part.bbox() for polygon in region.each() for part in polygon.decompose_trapezoids()]


def box_distance(first, second):
    dx = max(0, first.left - second.right, second.left - first.right)
    dy = max(0, first.bottom - second.top, second.bottom - first.top)
    return math.hypot(dx, dy)


def drain_figures(piece, net, contacts, gates, path, dbu):
    """Figures of one drain diffusion against the gate boxes."""
    region = db.Region(piece)
    inside = contacts.overlapping(region)
    if inside.count() < 2:
        raise VorsaError(f"{path}: drain at {where(piece, dbu)} has {inside.count()} contact(s), "
                         f"so no contact pitch can be measured")

    # centres along the longer side
    frame = piece.bbox()
    tall = frame.height() >= frame.width()
    contact_boxes = boxes(inside)
    centres = sorted((box.center().y if tall else box.center().x) for box in contact_boxes)
    spacings = [later - earlier for earlier, later in zip(centres, centres[1:])]

    reach = min(box_distance(contact, gate) for contact in contact_boxes for gate in gates)
    x, y = centre(piece, dbu)
    return Drain(net=net, x_um=x, y_um=y,
                 area_um2=round(piece.area() * dbu * dbu, 6),
                 perimeter_um=um(piece.perimeter(), dbu),
                 contacts=inside.count(),
                 pitch_um=um(sum(spacings) / len(spacings), dbu),
                 spread_um=um(max(spacings) - min(spacings), dbu),
                 contact_gate_um=um(reach, dbu))


def alternates(sequence, drain_net, source_nets):
    nets = set(sequence)
    return (len(nets) == 2 and drain_net in nets and bool(nets & set(source_nets))
            and all(first != second for first, second in zip(sequence, sequence[1:])))


def layout(gds_path, cell_name, drain_net, sources, layers):
    """Drain figures of the devices that hold drain_net in a cell's GDS,
    whose other diffusions are on the tuple of source nets. Devices off the
    drain net may sit on nets without a label, such as a driver's inner nodes."""
    if drain_net in sources:
        raise VorsaError(f"{drain_net} is both the drain net and a source net")
    gds, top = read_gds(gds_path, cell_name)
    dbu = gds.dbu

    # gates and diffusions
    activ = flat(gds, top, layers["Activ"]).merged()
    poly = flat(gds, top, layers["GatPoly"])
    contacts = flat(gds, top, layers["Cont"]).merged()
    gates = (activ & poly).merged()
    if gates.is_empty():
        raise VorsaError(f"{gds_path}: no gate (GatPoly over Activ) in {cell_name}")
    diffusions = (activ - poly).merged().interacting(gates)

    # nets by connectivity to the labels
    nets = labelled_nets(gds, top, layers)
    named = [(piece, net_of(piece, nets, gds_path, dbu)) for piece in diffusions.each()]

    # devices holding the drain net, each Activ polygon in turn
    drains, sequences, gate_edge = [], [], 0
    gate_boxes = boxes(gates)
    for strip in sorted(activ.interacting(gates).each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)):
        inside = [(piece, net) for piece, net in named if not db.Region(piece).inside(db.Region(strip)).is_empty()]
        if not any(net == drain_net for _, net in inside):
            continue
        sequence, nets_of = [], dict(inside)
        for piece in ordered(list(nets_of)):
            net = nets_of[piece]
            if net is None:
                raise VorsaError(f"{gds_path}: diffusion at {where(piece, dbu)} is on no labelled net")
            if net != drain_net and net not in sources:
                raise VorsaError(f"{gds_path}: diffusion at {where(piece, dbu)} is on {net}, "
                                 f"neither the drain net {drain_net} nor {' or '.join(sources)}")
            sequence.append(net)
            if net == drain_net:
                drains.append(drain_figures(piece, net, contacts, gate_boxes, gds_path, dbu))
                gate_edge += (db.Region(piece).edges() & gates.edges()).length()
        sequences.append(tuple(sequence))
    if not drains:
        raise VorsaError(f"{gds_path}: no drain net {drain_net} (no diffusion beside a gate is on it)")

    spread = max(drain.spread_um for drain in drains)
    return Layout(
        drain_net=drain_net,
        drains=tuple(drains),
        sequences=tuple(sequences),
        area_um2=round(sum(drain.area_um2 for drain in drains), 6),
        perimeter_um=round(sum(drain.perimeter_um for drain in drains), 6),
        pitch_um=round(sum(drain.pitch_um for drain in drains) / len(drains), 6),
        spread_um=spread,
        even=spread <= EVEN_SPREAD_UM,
        interleaved=all(alternates(sequence, drain_net, sources) for sequence in sequences),
        contact_gate_um=min(drain.contact_gate_um for drain in drains),
        gate_edge_um=um(gate_edge, dbu),
    )


# ----------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------
def spice_number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


def cards(text, path):
    """(line number, words) of each card, with continuations joined and comments dropped."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not found:
                raise VorsaError(f"{path}: line {number} continues no card")
            found[-1][1].extend(" ".join(words)[1:].split())
        else:
            found.append((number, words))
    return found


def subcircuit(path, cell_name):
    body, start = None, None
    for number, words in cards(read_text(path), path):
        keyword = words[0].lower()
        if body is None:
            if keyword == ".subckt" and len(words) > 1 and words[1] == cell_name:
                body, start = [], number
        elif keyword == ".ends":
            return body
        else:
            body.append((number, words))
    if body is None:
        raise VorsaError(f"{path}: no .subckt {cell_name}")
    raise VorsaError(f"{path}: .subckt {cell_name} at line {start} has no .ends")


def value(word, path, number):
    found = spice_number(word)
    if found is None:
        raise VorsaError(f"{path}: line {number}: {word!r} is not a number")
    return found


def parameters(words, path, number):
    found = {}
    for word in words:
        key, _, text = word.partition("=")
        if not key or not text:
            raise VorsaError(f"{path}: line {number}: cannot read {word!r}")
        found[key.lower()] = value(text, path, number)
    return found


@dataclass(frozen=True)
class Element:
    line: int
    name: str
    model: str                     # the subcircuit model, or "C" or "R"
    nodes: tuple
    value: float                   # C in F, R in ohm
    parameters: dict


def elements(path, cell_name):
    found = []
    for number, words in subcircuit(path, cell_name):
        name, kind = words[0], words[0][0].upper()
        if kind in "CR":
            if len(words) != 4:
                raise VorsaError(f"{path}: line {number}: {name} needs two nodes and a value")
            found.append(Element(number, name, kind, tuple(words[1:3]), value(words[3], path, number), {}))
        elif kind == "X":
            first = next((at for at, word in enumerate(words) if "=" in word), len(words))
            if first < 3:
                raise VorsaError(f"{path}: line {number}: cannot read {name}")
            model, nodes, named = words[first - 1], tuple(words[1:first - 1]), words[first:]
            wanted = 4 if model in MOS_MODELS else 3 if model == RPPD_MODEL else None
            if wanted is None:
                raise VorsaError(f"{path}: line {number}: {name} is a {model}, which vorsa does not read")
            if len(nodes) != wanted:
                raise VorsaError(f"{path}: line {number}: {name} has {len(nodes)} nodes, not {wanted}")
            found.append(Element(number, name, model, nodes, 0.0, parameters(named, path, number)))
        else:
            raise VorsaError(f"{path}: line {number}: element {name} is of no kind vorsa reads")
    return found


def node_net(node):
    """The net of a node. With wire resistance signoff names a net's other pieces NET__PIECE."""
    return node.partition(PIECE)[0]


def require(element, keys, path):
    missing = [key for key in keys if key not in element.parameters]
    if missing:
        raise VorsaError(f"{path}: line {element.line}: {element.name} has no {' or '.join(missing)}")


def terminal(element, side, path):
    """(model, area m2, perimeter m, width m) of one diffusion side of a MOS."""
    keys = ("ad", "pd") if side == "d" else ("as", "ps")
    require(element, (*keys, "w"), path)
    perimeter, width = element.parameters[keys[1]], element.parameters["w"]
    if perimeter < width:
        raise VorsaError(f"{path}: line {element.line}: {element.name} has {keys[1]} {perimeter * 1e6:g} um, "
                         f"shorter than its gate edge w {width * 1e6:g} um")
    count = element.parameters.get("m", 1.0)
    return tuple([element.model] + [count * element.parameters[key] for key in (*keys, "w")])


# ----------------------------------------------------------------------
# Kit junction capacitance
# ----------------------------------------------------------------------
def section(text, name, path):
    match = re.search(rf"^\.LIB\s+{re.escape(name)}\s*$(.*?)^\.ENDL\b", text, re.I | re.M | re.S)
    if not match:
        raise VorsaError(f"{path}: no section {name}")
    return {key.lower(): float(number) for key, number in
            re.findall(r"^\s*\.param\s+(\w+)\s*=\s*([-+.\deE]+)\s*$", match.group(1), re.I | re.M)}


def psp_card(text, model, path):
    """Name of the PSP model card that a kit MOS subcircuit instantiates."""
    match = re.search(rf"^\.subckt\s+{re.escape(model)}\b(.*?)^\.ends\b", text, re.I | re.M | re.S)
    card = match and re.search(r"^\s*N\w*(?:\s+\w+){4}\s+(\w+)\s*$", match.group(1), re.M)
    if not card:
        raise VorsaError(f"{path}: no model card for {model}")
    return card.group(1)


def card_values(text, card, factors, path, keys=JUNCTION):
    match = re.search(rf"^\.model\s+{re.escape(card)}\s.*?\n((?:\+.*\n?)*)", text, re.I | re.M)
    if not match:
        raise VorsaError(f"{path}: no .model {card}")
    found = {}
    for key in keys:
        entry = re.search(rf"(?<![\w.]){key}\s*=\s*('[^']*'|[^\s']+)", match.group(1), re.I)
        if not entry:
            raise VorsaError(f"{path}: .model {card} has no {key}")
        product = 1.0
        for factor in entry.group(1).strip("'").split("*"):
            factor = factor.strip()
            number = spice_number(factor)
            if number is None and factor.lower() not in factors:
                raise VorsaError(f"{path}: {key} of {card} is {entry.group(1)}, which vorsa cannot read")
            product *= number if number is not None else factors[factor.lower()]
        found[key] = product
    return found


def junction_values(text, card, factors, path):
    """(cjorbot F/m2, cjorsti F/m, cjorgat F/m) of a PSP card."""
    values = card_values(text, card, factors, path, keys=(*JUNCTION, JUNCAP_MODE))

    # PSP 103 with swjuncap = 3 takes pd less w as a terminal's STI edge and
    # w as its gate edge, as PSP103_module.include of the kit's Verilog-A
    # source reads. Other settings share the perimeter out differently, so
    # they are refused rather than guessed.
    if values[JUNCAP_MODE] != 3:
        raise VorsaError(f"{path}: .model {card} has {JUNCAP_MODE} = {values[JUNCAP_MODE]:g}, "
                         f"but vorsa reads only {JUNCAP_MODE} = 3")
    return tuple(values[key] for key in JUNCTION)


def junction_cards(models, kit=tech.KIT):
    """{model: (cjorbot F/m2, cjorsti F/m, cjorgat F/m)} at typical."""
    paths = {name: tech.kit_file(f"{spice.MODELS}/{name}", kit) for name in (MOS_CARDS, PSP_CARDS, CORNERS)}
    texts = {name: read_text(path) for name, path in paths.items()}
    factors = section(texts[CORNERS], TYPICAL, paths[CORNERS])
    found = {}
    for model in models:
        card = psp_card(texts[MOS_CARDS], model, paths[MOS_CARDS])
        found[model] = junction_values(texts[PSP_CARDS], card, factors, paths[PSP_CARDS])
    return found


# ----------------------------------------------------------------------
# Gate line resistance
# ----------------------------------------------------------------------
def head_contact_ohm_um(text, path):
    """Resistance times width of one rppd head contact, which the kit's rppd drops under postsim."""
    body = re.search(rf"^\.subckt\s+{RPPD_MODEL}\b(.*?)^\.ends\b", text, re.I | re.M | re.S)
    entry = body and re.search(rf"^\+\s*{HEAD_CONTACT}\s*=\s*(\S+)\s*$", body.group(1), re.I | re.M)
    found = entry and spice_number(entry.group(1))
    if not found or found <= 0:
        raise VorsaError(f"{path}: .subckt {RPPD_MODEL} has no readable {HEAD_CONTACT}")
    return found * 1e6


def head_contacts(kit=tech.KIT):
    path = tech.kit_file(f"{spice.MODELS}/{RESISTORS}", kit)
    return head_contact_ohm_um(read_text(path), path)


def resistance(branches, start, end, path):
    """Resistance from start to end of a network of (node, node, kohm)."""
    neighbours = {}
    for first, second, _ in branches:
        neighbours.setdefault(first, set()).add(second)
        neighbours.setdefault(second, set()).add(first)
    reached, frontier = {start}, [start]
    while frontier:
        for node in neighbours.get(frontier.pop(), ()):
            if node not in reached:
                reached.add(node)
                frontier.append(node)
    if end not in reached:
        raise VorsaError(f"{path}: no resistive path between {start} and {end}")

    # end is the reference node, one unit of current enters at start
    index = {node: at for at, node in enumerate(sorted(reached - {end}))}
    matrix = np.zeros((len(index), len(index)))
    for first, second, kohm in branches:
        if first not in reached or first == second:
            continue
        conductance = 1 / kohm
        for one, other in ((first, second), (second, first)):
            if one in index:
                matrix[index[one], index[one]] += conductance
                if other in index:
                    matrix[index[one], index[other]] -= conductance
    current = np.zeros(len(index))
    current[index[start]] = 1.0
    return float(np.linalg.solve(matrix, current)[index[start]])


def branches(parts, path, kit=tech.KIT):
    found, contact = [], None
    for element in parts:
        if element.model == "R":
            if element.value <= 0:
                raise VorsaError(f"{path}: line {element.line}: {element.name} is not a positive resistance")
            found.append((*element.nodes, element.value / 1000))
        elif element.model == RPPD_MODEL:
            require(element, ("w", "l"), path)
            w_um, l_um = (round(element.parameters[key] * 1e6, 9) for key in ("w", "l"))
            count = element.parameters.get("m", 1.0)
            if w_um <= 0 or l_um <= 0 or count <= 0:
                raise VorsaError(f"{path}: line {element.line}: {element.name} is not a positive resistor")
            kohm = tech.rppd_kohm(w_um, l_um)

            # Where both heads sit on extracted wires, signoff sets postsim, and
            # the model leaves out the head contacts that the wires then hold
            if element.parameters.get("postsim", 0) > 0:
                contact = contact or head_contacts(kit)
                kohm -= 2 * contact / w_um / 1000
            found.append((*element.nodes[:2], kohm / count))
    return found


# ----------------------------------------------------------------------
# Netlist figures
# ----------------------------------------------------------------------
def netlist(path, cell_name, drain_net, gate_nets, kit=tech.KIT):
    """Drain junction, wiring and gate line figures of a cell's extracted netlist."""
    parts = elements(path, cell_name)

    # drain terminals, either side of each MOS
    terminals = []
    for element in parts:
        if element.model in MOS_MODELS:
            drain, _, source, _ = element.nodes
            terminals += [terminal(element, side, path) for side, node in (("d", drain), ("s", source))
                          if node_net(node) == drain_net]
    if not terminals:
        raise VorsaError(f"{path}: no drain net {drain_net} (no MOS of {cell_name} has a diffusion on it)")

    # The model's gate edge is its effective width, w less 2 * wot. That is w
    # for the HV PMOS and 60 nm short per finger for the HV NMOS, which moves
    # an NMOS junction at w = 2 um by about 0.1 %, so w is taken for both.
    cards_of = junction_cards(sorted({model for model, *_ in terminals}), kit)
    junction = 0.0
    for model, area, perimeter, width in terminals:
        bottom, sti, gate = cards_of[model]
        junction += area * bottom + (perimeter - width) * sti + width * gate
    wiring = sum(element.value for element in parts
                 if element.model == "C" and [node_net(node) for node in element.nodes].count(drain_net) == 1)

    gate_kohm = None
    if gate_nets is not None:
        plus, minus = gate_nets
        if plus == minus:
            raise VorsaError(f"gate nets {plus} and {minus} are one net")
        gate_kohm = round(resistance(branches(parts, path, kit), plus, minus, path), 6)

    return Netlist(
        drain_net=drain_net,
        junction_area_um2=round(sum(area for _, area, _, _ in terminals) * 1e12, 6),
        junction_perimeter_um=round(sum(perimeter for _, _, perimeter, _ in terminals) * 1e6, 6),
        gate_edge_um=round(sum(width for *_, width in terminals) * 1e6, 6),
        junction_fF=round(junction * 1e15, 6),
        wiring_fF=round(wiring * 1e15, 6),
        gate_res_kohm=gate_kohm,
    )
