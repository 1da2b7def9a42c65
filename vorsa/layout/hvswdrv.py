# ----------------------------------------------------------------------
# hvswdrv.py            Enable driver placement and wiring
# ----------------------------------------------------------------------
from .. import magic, tech
from ..cells import hvswdrv as table
from ..errors import VorsaError
from .hvhdr_x8 import drain_area, draw_contacts, method_mos, via_column

# Blocks left to right, in sites: the three inverters of the ACK path,
# then the G stage
BLOCKS = (("MN2", "MP2", 3), ("MN3", "MP3", 6), ("MN4", "MP4", 3), ("MN1", "MP1", 10))

# Single-gate inverters take their gate 20 nm left of a track, as HVINV_X1
# does, so the output strap clears the gate contacts. The long gate of the
# middle stage is centred in its block, between two tracks.
GATE_OFFSET = {"MN2": -0.02, "MN3": 0.24, "MN4": -0.02}
INPUT_TRACK = {"MN2": 1, "MN3": 2, "MN4": 1}
OUTPUT_TRACK = {"MN2": 2, "MN3": 5, "MN4": 2}

# Tracks of the G stage, counted from its block's left edge
EN_TRACK = 1
G_TRACKS = (3, 6)


def device(name, method):
    """The Magic call of one device of the circuit table, by name."""
    entry = table_entry(name)
    contact = "top" if entry.model == "sg13_hv_nmos" else "bottom"
    if entry.fingers == 1:
        return magic.mos(entry.model, w=entry.finger_w_um, l=entry.l_um, gate_contact=contact)
    return stage_mos(entry, method)


def stage_mos(entry, method):
    """A G stage device, drawn by the layout method."""
    least = table.G_STAGE_LEAST[entry.model]
    if entry.w_um < least - 1e-9:
        raise VorsaError(f"{table.CELL.name}: G stage {entry.name} is {entry.w_um:g} um wide, under the "
                         f"{least:g} um that keeps a bridged gate resistor visible")
    contact = "top" if entry.model == "sg13_hv_nmos" else "bottom"
    return method_mos(entry, method, contact, "the G stage")


def devices(method, template):
    return [device(name, method) for low, high, _ in BLOCKS for name in (low, high)]


def sites(method, gds, template, layers):
    return sum(width for _, _, width in BLOCKS)


# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------
def place_pair(canvas, gds, method, low, high, **where):
    t = canvas.template
    placed = []
    for name in (low, high):
        call = device(name, method)
        band = t.band(call.generator)
        placed.append(canvas.place(call, gds[call.name], activ_bottom=band.bottom_um, **where))
    return placed


def to_rails(canvas, nmos, pmos, strips=(0,)):
    for at in strips:
        source = nmos.strips[at]
        canvas.rect("Metal1", source.x1, 0, source.x2, source.y2)
        source = pmos.strips[at]
        canvas.rect("Metal1", source.x1, source.y1, source.x2, canvas.height)


def draw(canvas, gds, method):
    t = canvas.template
    tracks = t.site_centres(canvas.sites)
    space = tech.rule("M1.b")
    via = tech.rule("V1.a") / 2 + tech.rule("V1.c")
    canvas.frame()

    # inverters of the ACK path, sources to the rails
    straps, pads = [], []
    first = 0
    for low, high, width in BLOCKS[:-1]:
        input_x = tracks[first + INPUT_TRACK[low]]
        output_x = tracks[first + OUTPUT_TRACK[low]]
        nmos, pmos = place_pair(canvas, gds, method, low, high, gate_x=input_x + GATE_OFFSET[low])
        to_rails(canvas, nmos, pmos)
        pad_low, pad_high = nmos.pads[0], pmos.pads[0]
        pads += [pad_low, pad_high]

        # input strap on its track between the gate contacts, output strap
        # over both drains clear of them
        gate = (input_x - via, pad_low.y1, input_x + via, pad_high.y2)
        drain_low, drain_high = nmos.strips[-1], pmos.strips[-1]
        output_left = max(pad_low.x2, pad_high.x2) + space
        output = (output_left, drain_low.y1, max(output_x + via, output_left + tech.rule("M1.a")), drain_high.y2)
        if output[0] > min(drain_low.x2, drain_high.x2):
            raise VorsaError(f"{canvas.name}: the output strap of {low} misses its drains")
        straps.append((table_entry(low), gate, output))
        first += width

    # G stage centred in its block, contacts at the method's pitch
    low, high, width = BLOCKS[-1]
    nmos, pmos = place_pair(canvas, gds, method, low, high,
                            activ_centre_x=(first + width / 2) * t.site_width_um)
    for placed, name in ((nmos, low), (pmos, high)):
        fingers = table_entry(name).fingers
        if len(placed.strips) != fingers + 1 or len(placed.pads) != 1:
            raise VorsaError(f"{canvas.name}: expected {fingers + 1} diffusion strips and one gate strap "
                             f"in {name}, found {len(placed.strips)} and {len(placed.pads)}")
        draw_contacts(canvas, placed, method.contact_pitch_um)
    drawn = drain_area(nmos, nmos.strips[1::2]) + drain_area(pmos, pmos.strips[1::2])
    if drawn < method.drain_area_um2 - 1e-6:
        raise VorsaError(f"{canvas.name}: {drawn:g} um2 of G stage drain Activ is under the "
                         f"{method.drain_area_um2:g} um2 asked for")
    to_rails(canvas, nmos, pmos, range(0, len(nmos.strips), 2))
    strap_low, strap_high = nmos.pads[0], pmos.pads[0]
    pads += [strap_low, strap_high]

    # a band between the gate contacts of both rows carries the wires
    # from one stage to the next
    mid_low = max(pad.y2 for pad in pads[0::2]) + space
    mid_high = min(pad.y1 for pad in pads[1::2]) - space
    height = 2 * (tech.rule("V1.a") / 2 + tech.rule("V1.c1"))
    if mid_high - mid_low < height:
        raise VorsaError(f"{canvas.name}: {mid_high - mid_low:.3f} um between the gate contacts "
                         f"holds no wire with a Via1")
    bar_low = round((mid_low + mid_high - height) / 2, 3)
    bar_high = round(bar_low + height, 3)

    # FB, the joins between the inverters, and ACK
    for (entry, gate, output), (_, following, _) in zip(straps, straps[1:] + [(None, None, None)]):
        if entry.gate == "FB":
            canvas.pin("FB", *gate)
        else:
            canvas.rect("Metal1", *gate)
        if entry.drain == "ACK":
            canvas.pin("ACK", *output)
        else:
            canvas.rect("Metal1", *output)
            canvas.rect("Metal1", output[0], bar_low, following[2], bar_high)

    # EN joins both gate straps on its track
    base = first
    en_x = tracks[base + EN_TRACK]
    canvas.pin("EN", en_x - via, strap_low.y1, en_x + via, strap_high.y2)

    # drains rise and fall in Metal2 to the G bar between the gate straps
    size, end = tech.rule("V1.a"), tech.rule("M2.c1")
    crossings = []
    for drain_low, drain_high in zip(nmos.strips[1::2], pmos.strips[1::2]):
        lowest = via_column(canvas, drain_low)[0]
        highest = via_column(canvas, drain_high)[-1]
        half = max(tech.rule("M2.a"), drain_low.x2 - drain_low.x1) / 2
        x1 = min(drain_low.cx, drain_high.cx) - half
        x2 = max(drain_low.cx, drain_high.cx) + half
        canvas.rect("Metal2", x1, lowest - size / 2 - end, x2, highest + size / 2 + end)
        centre = round((x1 + x2) / 2, 3)
        middle = (bar_low + bar_high) / 2
        canvas.rect("Via1", centre - size / 2, middle - size / 2, centre + size / 2, middle + size / 2)
        crossings.append(centre)
    g_left = min(crossings[0] - size / 2 - tech.rule("V1.c1"), tracks[base + G_TRACKS[0]] - via)
    g_right = max(crossings[-1] + size / 2 + tech.rule("V1.c1"), tracks[base + G_TRACKS[1]] + via)
    if g_left < en_x + via + space:
        raise VorsaError(f"{canvas.name}: the G bar comes within M1.b of the EN strap")
    canvas.pin("G", g_left, bar_low, g_right, bar_high)


def table_entry(name):
    found = [entry for entry in table.CELL.devices if entry.name == name]
    if len(found) != 1:
        raise VorsaError(f"{table.CELL.name}: no device {name} in the circuit table")
    return found[0]
