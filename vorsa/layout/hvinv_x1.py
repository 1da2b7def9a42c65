# ----------------------------------------------------------------------
# hvinv_x1.py           Inverter placement and wiring
# ----------------------------------------------------------------------
from .. import magic, tech

SITES = 4
GATE_X = 0.72
STRIP = 0.26

NMOS = magic.mos("sg13_hv_nmos", w=1.0, l=0.45, gate_contact="top")
PMOS = magic.mos("sg13_hv_pmos", w=2.0, l=0.40, gate_contact="bottom")
DEVICES = [NMOS, PMOS]


def draw(canvas, gds):
    t = canvas.template
    space = tech.rule("M1.b")
    canvas.frame()

    # devices, gate contacts facing each other
    nmos = canvas.place(NMOS, gds[NMOS.name], GATE_X, activ_bottom=t.band("sg13_hv_nmos").bottom_um)
    pmos = canvas.place(PMOS, gds[PMOS.name], GATE_X, activ_bottom=t.band("sg13_hv_pmos").bottom_um)

    # sources to the rails
    source = nmos.strips[0]
    canvas.rect("Metal1", source.x1, 0, source.x2, source.y2)
    source = pmos.strips[0]
    canvas.rect("Metal1", source.x1, source.y1, source.x2, canvas.height)

    # A joins the two gate contacts on a strip under 0.30 um, which keeps
    # the wide-line space M1.e away from Y
    low, high = nmos.pads[0], pmos.pads[0]
    canvas.pin("A", GATE_X - STRIP / 2, low.y1, GATE_X + STRIP / 2, high.y2)

    # Y joins the drains, clear of both gate contacts
    drain_low, drain_high = nmos.strips[-1], pmos.strips[-1]
    y_left = max(low.x2, high.x2) + space
    y_right = max(drain_low.x2, drain_high.x2, y_left + STRIP)
    canvas.pin("Y", y_left, drain_low.y1, y_right, drain_high.y2)
