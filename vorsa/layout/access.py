# ----------------------------------------------------------------------
# access.py             Pin access and side margins of a cell
# ----------------------------------------------------------------------
import klayout.db as db

from .. import tech


def nm(value, dbu):
    return int(round(value / dbu))


def region(shapes):
    """A merged region of a region, box or list of boxes."""
    result = db.Region()
    if isinstance(shapes, db.Region):
        result += shapes
    elif isinstance(shapes, db.Box):
        result.insert(shapes)
    else:
        for shape in shapes:
            result.insert(shape)
    return result.merged()


def via_tracks(pin, tracks, dbu):
    """Track x positions where a Via1 lands on the pin with its Metal1 enclosure.

    The enclosure is V1.c on two opposite sides and the endcap V1.c1 on
    the other two, in either orientation.
    """
    half = tech.rule("V1.a") / 2
    side, end = tech.rule("V1.c"), tech.rule("V1.c1")
    # Doubled, and shrunk one unit short, so that an exact fit leaves a
    # sliver and a fit one unit short leaves nothing.
    pin = region(pin).transformed(db.ICplxTrans(2))
    box = pin.bbox()
    found = []
    for x in tracks:
        line = region(db.Box(2 * nm(x, dbu), box.bottom - 1, 2 * nm(x, dbu) + 1, box.top + 1))
        for dx, dy in ((half + side, half + end), (half + end, half + side)):
            room = pin.sized(1 - 2 * nm(dx, dbu), 1 - 2 * nm(dy, dbu), 2)
            if not (room & line).is_empty():
                found.append(x)
                break
    return found


def side_faults(metal, width, height, rails, space, dbu):
    """Metal other than the rails that comes nearer a side edge than half the layer's space."""
    margin = nm(space / 2, dbu)
    low = nm(-1.0, dbu)
    high = nm(height + 1.0, dbu)
    edges = region([db.Box(low, low, margin, high),
                    db.Box(nm(width, dbu) - margin, low, nm(width, dbu) - low, high)])
    inner = region(metal) - region(rails)
    return [polygon.bbox().to_dtype(dbu) for polygon in (inner & edges).each()]
