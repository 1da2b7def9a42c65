# ----------------------------------------------------------------------
# hvtap.py              Tie cell and row end cap
# ----------------------------------------------------------------------
SITES = 1


def devices(method, template):
    return []


def sites(method, gds, template, layers):
    return SITES


def draw(canvas, gds, method):
    canvas.frame()
