# ----------------------------------------------------------------------
# hvhdr_x8.py           Header finger placement and wiring
# ----------------------------------------------------------------------
import math

import klayout.db as db

from .. import magic, tech
from ..cells import hvhdr_x8 as table
from ..errors import VorsaError
from .base import DBU, box, device_regions, table_device

# Diffusion contacts keep the full Cnt.c inside the Activ ends of each
# strip, as Magic's own do, though DigiBnd would allow less
CONTACT_END = tech.rule("Cnt.c")


def on_grid(value, grid):
    return round(round(value / grid) * grid, 4)


def grid_up(value, grid):
    return round(math.ceil(value / grid - 1e-6) * grid, 4)


def grid_down(value, grid):
    return round(math.floor(value / grid + 1e-6) * grid, 4)


# ----------------------------------------------------------------------
# Devices from the method parameters
# ----------------------------------------------------------------------
def method_mos(entry, method, gate_contact, what):
    """A device of several fingers drawn by the layout method: shared diffusions,
    gates joined, drain contacts the method's distance from the gates."""
    if not method.interleave:
        raise VorsaError(f"{what} is drawn with shared diffusions, so its source and drain "
                         "always interleave; interleave = False cannot be drawn")
    if method.drain_contact_gate_um < tech.rule("Cnt.f") - 1e-9:
        raise VorsaError(f"drain contact to gate of {method.drain_contact_gate_um} um is under Cnt.f "
                         f"({tech.rule('Cnt.f')} um)")
    # Magic measures gate_to_diffcont to the contact centre
    reach = round(method.drain_contact_gate_um + tech.rule("Cnt.a") / 2, 4)
    return magic.mos(entry.model, w=entry.finger_w_um, l=entry.l_um, fingers=entry.fingers,
                     gate_contact=gate_contact, conn_gates=1, gate_to_diffcont=reach)


def pmos(method):
    return method_mos(table_device(table.CELL, "sg13_hv_pmos"), method, "bottom", "a header finger")


def resistor(method, template):
    width = table_device(table.CELL, "rppd").w_um
    length = tech.rppd_length_um(method.gate_res_kohm, width, template.grid_manufacturing_um)
    return magic.rppd(width, length)


def devices(method, template):
    return [pmos(method), resistor(method, template)]


def sites(method, gds, template, layers):
    """Fewest sites that hold the PMOS Activ with half of Act.b at each side."""
    path = gds[pmos(method).name]
    device = device_regions(path, layers)
    activ = device("Activ")
    if activ.is_empty():
        raise VorsaError(f"{path}: no Activ")
    width = activ.bbox().width() * DBU
    return math.ceil((width + tech.rule("Act.b")) / template.site_width_um - 1e-6)


# ----------------------------------------------------------------------
# Contacts at the method's pitch
# ----------------------------------------------------------------------
def contact_rows(strip, activ, pitch, grid):
    """Centres of evenly spaced contacts along one diffusion strip."""
    size = tech.rule("Cnt.a")
    if pitch < size + tech.rule("Cnt.b") - 1e-9:
        raise VorsaError(f"contact pitch {pitch} um is under Cnt.a + Cnt.b "
                         f"({size + tech.rule('Cnt.b'):.2f} um)")
    if abs(on_grid(pitch, grid) - pitch) > 1e-9:
        raise VorsaError(f"contact pitch {pitch} um is off the {grid} um grid")
    low = max(activ.y1, strip.y1) + CONTACT_END + size / 2
    high = min(activ.y2, strip.y2) - CONTACT_END - size / 2
    if high < low:
        raise VorsaError("no contact fits a diffusion strip")
    count = int(math.floor((high - low) / pitch + 1e-6)) + 1
    first = on_grid((low + high - (count - 1) * pitch) / 2, grid)
    return [round(first + at * pitch, 4) for at in range(count)]


def region(rect):
    return db.Region(box(rect.x1, rect.y1, rect.x2, rect.y2))


def drain_area(finger, drains):
    """Activ area between the gates on each drain strip, in um2."""
    activ = region(finger.activ)
    for gate in finger.gates:
        activ -= region(gate)
    total = sum(piece.area() for strip in drains for piece in activ.interacting(region(strip)).each())
    return round(total * DBU * DBU, 6)


def draw_contacts(canvas, device, pitch):
    """Replace the generator's diffusion contacts with rows at the given pitch."""
    contacts = canvas.cell.shapes(canvas.index["Cont"])
    keep = db.Region(contacts) - region(device.activ)
    contacts.clear()
    contacts.insert(keep)
    half = tech.rule("Cnt.a") / 2
    for strip in device.strips:
        for y in contact_rows(strip, device.activ, pitch, canvas.template.grid_manufacturing_um):
            canvas.rect("Cont", strip.cx - half, y - half, strip.cx + half, y + half)


# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------
def via_column(canvas, strip):
    """Via1 along a Metal1 strip with endcap enclosure at both ends; return the centres."""
    size, space, end = tech.rule("V1.a"), tech.rule("V1.b"), tech.rule("V1.c1")
    grid = canvas.template.grid_manufacturing_um
    low, high = grid_up(strip.y1 + end + size / 2, grid), grid_down(strip.y2 - end - size / 2, grid)
    # with both ends on the grid, snapping the centres between them never
    # closes a space below V1.b
    count = int(math.floor((high - low) / (size + space) + 1e-6)) + 1
    step = (high - low) / (count - 1) if count > 1 else 0
    centres = [on_grid(low + at * step, grid) for at in range(count)]
    for y in centres:
        canvas.rect("Via1", strip.cx - size / 2, y - size / 2, strip.cx + size / 2, y + size / 2)
    return centres


def nearest_track(tracks, x):
    return min(tracks, key=lambda track: (abs(track - x), track))


def draw(canvas, gds, method):
    t = canvas.template
    tracks = t.site_centres(canvas.sites)
    via = tech.rule("V1.a") / 2 + tech.rule("V1.c")
    canvas.frame()

    # PMOS at the top of its band, gate contacts below
    device = pmos(method)
    band = t.band("sg13_hv_pmos")
    finger = canvas.place(device, gds[device.name], activ_centre_x=canvas.width / 2, activ_top=band.top_um)
    strips = dict(device.params)["nf"] + 1
    if len(finger.strips) != strips or len(finger.pads) != 1:
        raise VorsaError(f"{canvas.name}: expected {strips} diffusion strips and one gate strap, "
                         f"found {len(finger.strips)} and {len(finger.pads)}")
    draw_contacts(canvas, finger, method.contact_pitch_um)
    sources, drains = finger.strips[0::2], finger.strips[1::2]
    drawn = drain_area(finger, drains)
    if drawn < method.drain_area_um2 - 1e-6:
        raise VorsaError(f"{canvas.name}: {drawn:g} um2 of drain Activ is under the {method.drain_area_um2:g} um2 "
                         f"asked for; a longer drain contact to gate distance gives more")
    gate_strap = finger.pads[0]

    # sources to the VDD rail
    for strip in sources:
        canvas.rect("Metal1", strip.x1, strip.y1, strip.x2, canvas.height)

    # drains to the VDDV comb in Metal2, its spine one track tall over the drain tops
    teeth = []
    for strip in drains:
        lowest = via_column(canvas, strip)[0]
        half = max(tech.rule("M2.a"), strip.x2 - strip.x1) / 2
        teeth.append((strip.cx - half, lowest - tech.rule("V1.a") / 2 - tech.rule("M2.c1"), strip.cx + half, strip.y2))
        canvas.rect("Metal2", *teeth[-1])
    top = teeth[0][3]
    canvas.pin("VDDV", teeth[0][0], top - t.grid_track_pitch_um, teeth[-1][2], top, layer="Metal2")

    # gate resistor on its side in the lower half, G at its left head
    band = t.band("rppd")
    device = resistor(method, t)
    heads = canvas.place_resistor(device, gds[device.name], canvas.width / 2, (band.bottom_um + band.top_um) / 2)
    if len(heads) != 2:
        raise VorsaError(f"{canvas.name}: expected two resistor heads, found {len(heads)}")
    left, right = heads
    track = nearest_track(tracks, left.cx)
    canvas.pin("G", min(left.x1, track - via), left.y1, max(left.x2, track + via), left.y2)

    # the right head rises to the gate strap, which is GI
    track = nearest_track(tracks, right.cx)
    canvas.pin("GI", min(right.x1, track - via), right.y1, max(right.x2, track + via), gate_strap.y2)
