# ----------------------------------------------------------------------
# hvinv_x1.py           Inverter placement and wiring
# ----------------------------------------------------------------------
from .. import tech
from ..cells import hvinv_x1 as table
from .base import table_mos

SITES = 3

# The gate sits 20 nm left of the middle track, so the Y strap clears the
# NMOS gate contact by M1.b and still holds a Via1 on the last track.
GATE_X = 0.70


def devices(method, template):
    return [table_mos(table.CELL, "sg13_hv_nmos", "top"), table_mos(table.CELL, "sg13_hv_pmos", "bottom")]


def sites(method, gds, template, layers):
    return SITES


def draw(canvas, gds, method):
    t = canvas.template
    space = tech.rule("M1.b")
    via = tech.rule("V1.a") / 2 + tech.rule("V1.c")
    _, a_track, y_track = t.site_centres(SITES)
    canvas.frame()

    # devices, gate contacts facing each other
    nmos, pmos = [canvas.place(device, gds[device.name], GATE_X, activ_bottom=t.band(device.generator).bottom_um)
                  for device in devices(method, t)]

    # sources to the rails
    source = nmos.strips[0]
    canvas.rect("Metal1", source.x1, 0, source.x2, source.y2)
    source = pmos.strips[0]
    canvas.rect("Metal1", source.x1, source.y1, source.x2, canvas.height)

    # A joins the two gate contacts along its track, on a strip under
    # 0.30 um wide, so M1.e never applies to it
    low, high = nmos.pads[0], pmos.pads[0]
    canvas.pin("A", a_track - via, low.y1, a_track + via, high.y2)

    # Y joins the drains, clear of both gate contacts. Its right edge
    # stops at the Via1 enclosure, which keeps the wide part over the
    # PMOS drain M1.e away from any neighbour.
    drain_low, drain_high = nmos.strips[-1], pmos.strips[-1]
    y_left = max(low.x2, high.x2) + space
    canvas.pin("Y", y_left, drain_low.y1, y_track + via, drain_high.y2)
