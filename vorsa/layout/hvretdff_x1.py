# ----------------------------------------------------------------------
# hvretdff_x1.py        Retention flip-flop placement and wiring
# ----------------------------------------------------------------------
import math
from dataclasses import dataclass

import klayout.db as db

from .. import magic, tech
from ..cells import hvretdff_x1 as table
from ..errors import VorsaError
from ..template import Band
from .base import box, device_regions

N, P = "sg13_hv_nmos", "sg13_hv_pmos"


@dataclass(frozen=True)
class Block:
    name: str                      # device name stem in the circuit table
    kind: str                      # inverter, gate (transmission gate) or stack
    mirrored: bool = False         # rail diffusion on the right, output on the left


# Left to right: the flip-flop in the row's NWell, then the balloon side
# over the VDDR island, and a bare end of the row's NWell. A unit is one
# block, or two blocks that share their rail diffusion, the left one
# mirrored. The order and the mirroring give the fewest sites once each
# pin strap has been moved onto its track.
ZONES = (
    ("row", ((Block("T2", "gate"),),
             (Block("C1", "inverter", True), Block("C2", "inverter")),
             (Block("M", "inverter", True), Block("K1", "stack")),
             (Block("T1", "gate"),),
             (Block("Q", "inverter"),),
             (Block("S", "inverter", True), Block("K2", "stack")))),
    ("island", ((Block("B", "inverter", True), Block("KB", "stack")),
                (Block("SV", "stack", True), Block("SVB", "inverter")),
                (Block("RSB", "inverter", True), Block("RS", "stack")))),
    ("row", ()),
)

# Pins and the strap of their block that carries them
PINS = {"CK": ("C1", "input"), "D": ("T1", "left"), "SAVE": ("SVB", "input"),
        "RESTORE": ("RSB", "input"), "Q": ("Q", "output")}

# Metal3 tracks of the nets between blocks, um from the bottom edge. A
# net whose gates sit on both the NMOS and the PMOS side of a split
# column takes a low track for its NMOS gates and a high one for its
# PMOS gates, joined on its driver's strap, so that in every column the
# NMOS gate's Metal2 stays below the PMOS gate's.
TRACKS = {
    "CKN":      (1.05, 4.83),
    "CKP":      (1.47, 5.25),
    "M1":       (1.89,),
    "M2":       (2.31,),
    "S":        (2.73,),
    "SB":       (3.99,),
    "SAVE":     (1.05, 3.99),
    "SAVEB":    (1.47, 4.83),
    "RESTORE":  (1.89, 4.41),
    "RESTOREB": (0.63, 5.25),
    "B":        (2.31,),
    "BB":       (5.67,),
}

TIE_CONTACTS = 3

# Overlap of a strap with the diffusion strip it joins
OVERLAP = 0.30

# Half width of a device's diffusion strip of Metal1
STRIP_HALF = 0.13

# Activ between units: the straps that face each other hold Metal2 at M2.b
UNIT_GAP = 0.26

# Activ from the side edges, so that the Metal3 that ends 0.145 um past
# an outer strap's Via2 keeps half of M3.b
EDGE_MARGIN = 0.18


# ----------------------------------------------------------------------
# Rules and derived sizes
# ----------------------------------------------------------------------
def strap():
    """Width of a Metal1 strap that holds a Via1."""
    return round(tech.rule("V1.a") + 2 * tech.rule("V1.c"), 6)


def via_reach():
    """From a via centre to the end of the metal that holds it as an endcap."""
    return round(tech.rule("V1.a") / 2 + tech.rule("V1.c1"), 6)


def snap(value, grid):
    return round(round(value / grid) * grid, 4)


def least_length(width, area, grid):
    """Length of metal of a width that holds a via and keeps the least area, even
    on the grid, so that its half lies on the grid too."""
    return round(2 * snap(max(area / width, 2 * via_reach()) / 2 + grid, grid), 4)


def island_band(template):
    """Activ of the VDDR island's PMOS: its NWell keeps NW.b1 from the row's
    NWell, which reaches down to the NWell tie of the top rail."""
    height = template.row_height_um
    tie = template.ties_activ_height_um / 2
    top = round(height - tie - tech.rule("NW.e1.dig") - tech.rule("NW.b1") - tech.rule("NW.c1.dig"), 6)
    width = max(device.w_um for device in table.CELL.devices if device.name in table.CELL.retention.island)
    return Band("island", P, round(top - width, 6), top)


# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------
def entries(stem, kind):
    """The circuit table's devices of one block and type, from the rail to the output."""
    letter = "N" if kind == N else "P"
    found = [device for device in table.CELL.devices if device.model == kind and
             (device.name == f"M{letter}{stem}" or
              (device.name[:-1] == f"M{letter}{stem}" and device.name[-1].isdigit()))]
    if not found:
        raise VorsaError(f"{table.CELL.name}: no {kind} of block {stem} in the circuit table")
    if len({(device.w_um, device.l_um) for device in found}) != 1:
        raise VorsaError(f"{table.CELL.name}: the {kind} stack of block {stem} mixes sizes")
    return found


def call(stem, kind):
    """Magic call of one block's NMOS or PMOS; a stack is one device of as many
    fingers, whose inner contacts are taken out after placement."""
    found = entries(stem, kind)
    contact = "top" if kind == N else "bottom"
    return magic.mos(kind, w=found[0].w_um, l=found[0].l_um, fingers=len(found), gate_contact=contact)


def devices(method, template):
    return [call(block.name, kind) for _, units in ZONES for unit in units for block in unit for kind in (N, P)]


# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class Shape:
    """A device's Activ half width, and the offsets of its outer diffusion
    strips and of its gate contacts' outer edges, from its centre."""
    half: float
    strip: float
    pad: float


def shape(gds, layers, device):
    region = device_regions(gds[device.name], layers)
    activ = region("Activ").merged()
    if activ.is_empty():
        raise VorsaError(f"{gds[device.name]}: device has no Activ")
    bounds = activ.bbox()
    strips = (region("Metal1").merged() & activ).merged()
    centres = sorted(piece.bbox().center().x for piece in strips.each())
    if len(centres) < 2:
        raise VorsaError(f"{gds[device.name]}: device has no diffusion strip on each side of its gate")
    middle = bounds.center().x
    pads = region("Metal1").merged() - strips
    if pads.is_empty():
        raise VorsaError(f"{gds[device.name]}: device has no gate contact")
    reach = max(pads.bbox().right - middle, middle - pads.bbox().left)
    return Shape(round(bounds.width() / 2000, 6), round((centres[-1] - middle) / 1000, 6), round(reach / 1000, 6))


@dataclass
class Placed:
    block: Block
    zone: str
    nmos: float                    # device centres, um
    pmos: float


def unit_offsets(unit, shapes):
    """Device centres of a unit's blocks from its reference: the shared rail
    strip of a pair, the centre of a single block."""
    if len(unit) == 1:
        return [(unit[0], 0.0, 0.0)]
    left, right = unit
    if not left.mirrored or right.mirrored:
        raise VorsaError(f"{table.CELL.name}: a pair shares its rail strip between a mirrored block and a plain one")
    n, p = shapes[left.name]
    found = [(left, -n.strip, -p.strip)]
    n, p = shapes[right.name]
    return found + [(right, n.strip, p.strip)]


def pin_strap(block, nmos, pmos, shapes):
    """Centre of the strap that carries a block's pin, from its device centres."""
    side = [pin for pin, (stem, _) in PINS.items() if stem == block.name]
    if not side:
        return None
    where = PINS[side[0]][1]
    strap_width, space = strap(), tech.rule("M1.b")
    n_pad, p_pad = shapes[block.name][0].pad, shapes[block.name][1].pad
    if where == "input":
        return (nmos + pmos) / 2
    if where == "left":
        return min(nmos - n_pad, pmos - p_pad) - space - strap_width / 2
    return max(nmos + n_pad, pmos + p_pad) + space + strap_width / 2


def metal_left(block, nmos, pmos, shapes):
    """Left edge of a block's Metal1 from its device centres: an output or
    transmission gate strap beside the gate contacts, or the rail strip."""
    n, p = shapes[block.name]
    if block.mirrored or block.kind == "gate":
        return min(nmos - n.pad, pmos - p.pad) - tech.rule("M1.b") - strap()
    return min(nmos - n.strip, pmos - p.strip) - STRIP_HALF


def floorplan(gds, template, layers):
    """Blocks with their device centres, and the width in sites. Units keep
    UNIT_GAP of Activ between them, or NW.b1 between the island and the
    row's NWell, and each pin strap lies on a Metal2 track."""
    pitch = template.site_width_um
    grid = template.grid_manufacturing_um
    tracks_offset = pitch / 2
    shapes = {}
    for _, units in ZONES:
        for unit in units:
            for block in unit:
                shapes[block.name] = tuple(shape(gds, layers, call(block.name, kind)) for kind in (N, P))
    well = tech.rule("NW.c1.dig")
    space = tech.rule("NW.b1")
    tie = tech.rule("Cnt.a") + 2 * tech.rule("Cnt.c")
    edge = EDGE_MARGIN

    placed, last, last_zone, last_pmos = [], None, None, None
    for zone, units in ZONES:
        for unit in units:
            offsets = unit_offsets(unit, shapes)
            left = min(min(n - shapes[b.name][0].half, p - shapes[b.name][1].half) for b, n, p in offsets)
            left_pmos = min(p - shapes[b.name][1].half for b, n, p in offsets)
            if last is None:
                reference = edge - left
            else:
                reference = last + UNIT_GAP - left
                if zone != last_zone:
                    start = well
                    if zone == "island":
                        block, n, p = offsets[0]
                        start = max(tech.rule("Act.b"), p - shapes[block.name][1].half - metal_left(block, n, p, shapes)
                                    + tech.rule("M1.b")) + tie + tech.rule("NW.e1.dig")
                    reference = max(reference, last_pmos + well + space + start - left_pmos)
            reference = snap(reference, grid)

            # a pin strap moves the unit right onto the next track
            for block, n, p in offsets:
                centre = pin_strap(block, reference + n, reference + p, shapes)
                if centre is not None:
                    track = math.ceil(round((centre - tracks_offset) / pitch, 6)) * pitch + tracks_offset
                    reference = snap(reference + track - centre, grid)
            for block, n, p in offsets:
                placed.append(Placed(block, zone, snap(reference + n, grid), snap(reference + p, grid)))
            last = max(max(reference + n + shapes[b.name][0].half, reference + p + shapes[b.name][1].half)
                       for b, n, p in offsets)
            last_pmos = max(reference + p + shapes[b.name][1].half for b, n, p in offsets)
            last_zone = zone
    right = last + edge
    if not ZONES[-1][1]:
        # the row's NWell alone meets the right edge, NW.a wide with its overhang
        right = max(right, last_pmos + well + space + tech.rule("NW.a") - template.nwell_side_overhang_um)
    sites = math.ceil(round(right / pitch, 6))
    return placed, sites


def sites(method, gds, template, layers):
    return floorplan(gds, template, layers)[1]


# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------
@dataclass
class Terminal:
    net: str
    x: float                       # of its Via1
    low: float                     # Via1 centres may lie from low to high
    high: float
    side: str                      # strap, nmos or pmos
    pin: bool = False              # the strap is its net's pin


def draw(canvas, gds, method):
    t = canvas.template
    placed, _ = floorplan(gds, t, canvas.layers)
    island = island_band(t)
    canvas.frame()

    terminals, row_pmos, island_pmos, island_sources = [], [], [], []
    for item in placed:
        nmos, pmos = place_block(canvas, gds, item, island)
        (island_pmos if item.zone == "island" else row_pmos).append(pmos.activ)
        terminals += wire_block(canvas, item, nmos, pmos)
        if item.block.kind == "gate":
            continue
        to_rail(canvas, nmos.strips[0], 0.0)
        if item.zone == "island":
            island_sources.append(pmos.strips[0])
        else:
            to_rail(canvas, pmos.strips[0], canvas.height)

    wells(canvas, row_pmos, island_pmos, island_sources, island)
    route(canvas, terminals)


def place_block(canvas, gds, item, island):
    """Both devices of a block; their strips and gate contacts run from the
    rail side to the output side."""
    t = canvas.template
    found = []
    for kind, centre in ((N, item.nmos), (P, item.pmos)):
        device = call(item.block.name, kind)
        if kind == N:
            where = {"activ_bottom": t.band(N).bottom_um}
        elif item.zone == "island":
            where = {"activ_top": island.top_um, "band": island}
        else:
            where = {"activ_top": t.band(P).top_um}
        placed = canvas.place(device, gds[device.name], activ_centre_x=centre, **where)
        fingers = len(entries(item.block.name, kind))
        if len(placed.strips) != fingers + 1 or len(placed.pads) != fingers:
            raise VorsaError(f"{canvas.name}: expected {fingers + 1} diffusion strips and {fingers} gate "
                             f"contacts in block {item.block.name}, found {len(placed.strips)} and {len(placed.pads)}")
        if fingers > 1:
            inner = placed.strips[1:-1]
            for layer in ("Cont", "Metal1"):
                shapes = canvas.cell.shapes(canvas.index[layer])
                kept = db.Region(shapes) - db.Region([box(s.x1, s.y1, s.x2, s.y2) for s in inner])
                shapes.clear()
                shapes.insert(kept)
            placed.strips = [placed.strips[0], placed.strips[-1]]
        if item.block.mirrored:
            placed.strips.reverse()
            placed.pads.reverse()
        found.append(placed)
    return found


def to_rail(canvas, strip, rail):
    canvas.rect("Metal1", strip.x1, min(strip.y1, rail), strip.x2, max(strip.y2, rail))


def wire_block(canvas, item, nmos, pmos):
    """Metal1 inside a block; returns its terminals."""
    block = item.block
    space = tech.rule("M1.b")
    width = strap()
    reach = via_reach()
    grid = canvas.template.grid_manufacturing_um
    pins = {strap_name: pin for pin, (stem, strap_name) in PINS.items() if stem == block.name}
    ns, ps = entries(block.name, N), entries(block.name, P)
    terminals = []

    def drawn(name, net, x1, y1, x2, y2):
        if name in pins:
            canvas.pin(pins[name], x1, y1, x2, y2)
        else:
            canvas.rect("Metal1", x1, y1, x2, y2)
        terminals.append(Terminal(net, snap((x1 + x2) / 2, grid), snap(y1 + reach, grid), snap(y2 - reach, grid),
                                  "strap", name in pins))

    def beside(pads, outward):
        """A strap clear of the gate contacts on one side: (x1, x2)."""
        if outward > 0:
            near = max(pad.x2 for pad in pads) + space
            return near, near + width
        near = min(pad.x1 for pad in pads) - space
        return near - width, near

    # output side: drains joined beyond the gate contacts
    outward = -1 if block.mirrored else 1
    low, high = nmos.strips[-1], pmos.strips[-1]
    x1, x2 = beside([nmos.pads[-1], pmos.pads[-1]], outward)
    if max(x1, low.x1, high.x1) >= min(x2, low.x2, high.x2):
        raise VorsaError(f"{canvas.name}: the output strap of block {block.name} misses its drains")
    output = ns[-1].drain if block.kind != "gate" else ns[0].drain
    bottom, top = joined(low, high)
    drawn("output", output, x1, bottom, x2, top)

    if block.kind == "gate":
        low, high = nmos.strips[0], pmos.strips[0]
        x1, x2 = beside([nmos.pads[0], pmos.pads[0]], -outward)
        bottom, top = joined(low, high)
        drawn("left", ns[0].source, x1, bottom, x2, top)
        gates = [(nmos.pads[0], ns[0].gate, pmos.pads[0], ps[0].gate)]
    else:
        # data gate: both pads joined on one strap
        pad_low, pad_high = nmos.pads[0], pmos.pads[0]
        centre = snap((pad_low.cx + pad_high.cx) / 2, grid)
        if "input" in pins:
            centre = nearest_track(canvas, centre)
        drawn("input", ns[0].gate, centre - width / 2, pad_low.y1, centre + width / 2, pad_high.y2)
        gates = [(nmos.pads[k], ns[k].gate, pmos.pads[k], ps[k].gate) for k in range(1, len(ns))]

    # split gates: a stub on each pad that holds a Via1 and the least area
    stub = least_length(width, tech.rule("M1.d"), grid)
    for pad_low, net_low, pad_high, net_high in gates:
        x = snap(pad_low.cx, grid)
        canvas.rect("Metal1", x - width / 2, pad_low.y1, x + width / 2, pad_low.y1 + stub)
        terminals.append(Terminal(net_low, x, pad_low.y1 + reach, pad_low.y1 + reach, "nmos"))
        x = snap(pad_high.cx, grid)
        canvas.rect("Metal1", x - width / 2, pad_high.y2 - stub, x + width / 2, pad_high.y2)
        terminals.append(Terminal(net_high, x, pad_high.y2 - reach, pad_high.y2 - reach, "pmos"))
    return terminals


def joined(low, high):
    """Ends of a strap that joins an NMOS and a PMOS strip. It overlaps each
    strip by OVERLAP only, because beside a strip the two are wider than
    M1.e's 0.30 um, and a long run of that would need M1.e's space."""
    return max(low.y1, low.y2 - OVERLAP), min(high.y2, high.y1 + OVERLAP)


def nearest_track(canvas, x):
    """The Metal2 track of a pin strap that the floorplan put within a grid step of it."""
    track = min(canvas.template.site_centres(canvas.sites), key=lambda centre: abs(centre - x))
    if abs(track - x) > canvas.template.grid_manufacturing_um + 1e-6:
        raise VorsaError(f"{canvas.name}: a pin strap at x = {x:.3f} um lies off its Metal2 track")
    return track


# ----------------------------------------------------------------------
# Wells, implants and the VDDR island
# ----------------------------------------------------------------------
def replace(canvas, layer, boxes):
    shapes = canvas.cell.shapes(canvas.index[layer])
    shapes.clear()
    for item in boxes:
        canvas.rect(layer, *item)


def wells(canvas, row_pmos, island_pmos, sources, island):
    t = canvas.template
    grid = t.grid_manufacturing_um
    width, height = canvas.width, canvas.height
    tie = t.ties_activ_height_um / 2
    side = t.nwell_side_overhang_um
    well = tech.rule("NW.c1.dig")
    enclosure = tech.rule("NW.e1.dig")
    contact = tech.rule("Cnt.a")
    activ = round(contact + 2 * tech.rule("Cnt.c"), 6)
    reach = via_reach()

    # the row's NWell: both ends, and a strip under the top rail's tie
    first = min(pmos.x1 for pmos in island_pmos)
    last = max(pmos.x2 for pmos in island_pmos)
    left_end = max(pmos.x2 for pmos in row_pmos if pmos.x2 < first) + well
    beyond = [pmos.x1 for pmos in row_pmos if pmos.x1 > last]
    right_end = min(beyond) - well if beyond else width + side - tech.rule("NW.a")
    strip = round(height - tie - enclosure, 6)
    bottom, top = round(island.bottom_um - well, 6), round(island.top_um + well, 6)

    # the island: a tie on its left end, clear of the P+ implant and of
    # the first block's Metal1
    nearby = canvas.shapes("Metal1") & db.Region(box(first - 1.0, bottom, first + 1.0, top))
    metal = nearby.bbox().left / 1000 if not nearby.is_empty() else first
    tie_right = snap(min(first - tech.rule("Act.b"), metal - tech.rule("M1.b")), grid)
    tie_left = round(tie_right - activ, 6)
    island_left, island_right = round(tie_left - enclosure, 6), round(last + well, 6)
    replace(canvas, "NWell", [
        (-side, t.nwell_bottom_um, left_end, t.nwell_top_um),
        (right_end, t.nwell_bottom_um, width + side, t.nwell_top_um),
        (-side, strip, width + side, t.nwell_top_um),
        (island_left, bottom, island_right, top),
    ])
    canvas.rect("Activ", tie_left, bottom + enclosure, tie_right, top - enclosure)

    # P+ band split at the tie, and grown down over the island's PMOS
    psd_side = t.psd_side_overhang_um
    psd = tie + t.psd_tie_enclosure_um
    cut_left = round(tie_left - tech.rule("pSD.d1"), 6)
    cut_right = round(tie_right + tech.rule("pSD.d1"), 6)
    island_psd = round(island.bottom_um - tech.rule("pSD.i1"), 6)
    replace(canvas, "pSD", [
        (-psd_side, -psd, width + psd_side, psd),
        (-psd_side, t.psd_pmos_bottom_um, cut_left, t.psd_pmos_top_um),
        (cut_right, t.psd_pmos_bottom_um, width + psd_side, t.psd_pmos_top_um),
        (cut_right, island_psd, island_right + tech.rule("pSD.c"), t.psd_pmos_top_um),
    ])

    # tie contacts, and the VDDR bus over the island's PMOS sources
    rows = [round(bottom + enclosure + tech.rule("Cnt.c") + k * (contact + tech.rule("Cnt.b")), 6)
            for k in range(TIE_CONTACTS)]
    centre = (tie_left + tie_right) / 2
    for y in rows:
        canvas.rect("Cont", centre - contact / 2, y, centre + contact / 2, y + contact)
    if rows[-1] + contact > top - enclosure - tech.rule("Cnt.c"):
        raise VorsaError(f"{canvas.name}: {TIE_CONTACTS} contacts do not fit the VDDR island's tie")
    bus_low = round(max(source.y2 for source in sources) + tech.rule("M1.b"), 6)
    bus_high = round(bus_low + strap() + 0.06, 6)
    canvas.rect("Metal1", tie_left, rows[0] - tech.rule("M1.c1"), tie_right, bus_high)
    canvas.rect("Metal1", tie_left, bus_low, max(source.x2 for source in sources), bus_high)
    for source in sources:
        canvas.rect("Metal1", source.x1, source.y1, source.x2, bus_high)

    # the tie takes the VDDR track through Via1 and Via2
    y = t.vddr_centre_um
    via = tech.rule("V1.a") / 2
    if not (rows[0] - tech.rule("M1.c1") + reach <= y <= bus_high - reach):
        raise VorsaError(f"{canvas.name}: the VDDR track misses the island tie's Metal1")
    length = least_length(tech.rule("M2.a"), tech.rule("M2.d"), grid)
    canvas.rect("Via1", centre - via, y - via, centre + via, y + via)
    canvas.rect("Metal2", centre - tech.rule("M2.a") / 2, y - length / 2, centre + tech.rule("M2.a") / 2, y + length / 2)
    canvas.rect("Via2", centre - via, y - via, centre + via, y + via)
    half = t.vddr_width_um / 2
    canvas.pin("VDDR", 0, y - half, width, y + half, t.vddr_layer, rail=True)


# ----------------------------------------------------------------------
# Metal2 and Metal3 between blocks
# ----------------------------------------------------------------------
def route(canvas, terminals):
    grid = canvas.template.grid_manufacturing_um
    via = tech.rule("V1.a") / 2
    reach = via_reach()
    wide = tech.rule("M2.a") / 2
    length = least_length(tech.rule("M2.a"), tech.rule("M2.d"), grid)
    spans = {}
    columns = []
    for terminal in terminals:
        if terminal.net not in TRACKS:
            continue
        tracks = TRACKS[terminal.net]
        chosen = {"nmos": tracks[:1], "pmos": tracks[-1:], "strap": tracks}[terminal.side]
        for track in chosen:
            at = snap(min(max(track, terminal.low), terminal.high), grid)
            low, high = min(at, track) - reach, max(at, track) + reach
            if high - low < length:
                middle = snap((low + high) / 2, grid)
                edge = length / 2 + tech.rule("M2.b") / 2
                middle = min(max(middle, edge), canvas.height - edge)
                low, high = middle - length / 2, middle + length / 2
            x = terminal.x
            columns.append((x, low, high, terminal.net))
            canvas.rect("Via1", x - via, at - via, x + via, at + via)
            if terminal.pin:
                # a pin's own Metal2 over its strap is part of the pin, where
                # the router can land on it
                canvas.pin(terminal.net, x - wide, low, x + wide, high, "Metal2")
            else:
                canvas.rect("Metal2", x - wide, low, x + wide, high)
            canvas.rect("Via2", x - via, track - via, x + via, track + via)
            spans.setdefault((terminal.net, track), []).append(x)

    # Metal2 of two nets must keep M2.b
    space = tech.rule("M2.b")
    columns.sort()
    for k, (x, low, high, net) in enumerate(columns):
        for other_x, other_low, other_high, other_net in columns[k + 1:]:
            if other_x - x >= 2 * wide + space - 1e-6:
                break
            if other_net != net and other_low < high + space and low < other_high + space:
                raise VorsaError(f"{canvas.name}: Metal2 of {net} and {other_net} meet at x = {x:.3f} um")

    half = tech.rule("M3.a") / 2
    least = least_length(tech.rule("M3.a"), tech.rule("M3.d"), grid)
    space = tech.rule("M3.b")
    segments = []
    for (net, track), xs in spans.items():
        left, right = min(xs) - reach, max(xs) + reach
        if right - left < least:
            middle = snap((left + right) / 2, grid)
            middle = min(max(middle, least / 2 + space / 2), canvas.width - least / 2 - space / 2)
            left, right = middle - least / 2, middle + least / 2
        canvas.rect("Metal3", left, track - half, right, track + half)
        segments.append((track, left, right, net))
    segments.sort()
    space = tech.rule("M3.b")
    for k, (track, left, right, net) in enumerate(segments):
        for other_track, other_left, _, other_net in segments[k + 1:]:
            if other_track != track or other_left >= right + space - 1e-6:
                break
            raise VorsaError(f"{canvas.name}: Metal3 of {net} and {other_net} meet on the track at {track} um")
