# ----------------------------------------------------------------------
# edges.py              Template bands at the side edges of a cell
# ----------------------------------------------------------------------
import klayout.db as db

from .access import nm


def bands(template):
    """(layer, bottom, top) in um of each band that the template runs over the whole cell width."""
    t = template
    height = t.row_height_um
    rail = t.rails_width_um / 2
    tie = t.ties_activ_height_um / 2
    psd = tie + t.psd_tie_enclosure_um
    return [
        (t.rails_layer,  -rail,                          rail),
        (t.rails_layer,  height - rail,                  height + rail),
        ("Activ",        -tie,                           tie),
        ("Activ",        height - tie,                   height + tie),
        ("pSD",          -psd,                           psd),
        ("pSD",          t.psd_pmos_bottom_um,           t.psd_pmos_top_um),
        ("NWell",        t.nwell_bottom_um,              t.nwell_top_um),
        ("ThickGateOx",  -t.thickgateox_end_overhang_um, height + t.thickgateox_end_overhang_um),
        ("DigiBnd",      -t.digibnd_end_overhang_um,     height + t.digibnd_end_overhang_um),
    ]


def cover(region, x1, x2):
    """(bottom, top) of each merged piece of a region within the strip from x1 to x2."""
    if region.is_empty():
        return []
    bounds = region.bbox()
    strip = region & db.Region(db.Box(x1, bounds.bottom, x2, bounds.top))
    return sorted((piece.bbox().bottom, piece.bbox().top) for piece in strip.merged().each())


def extent(pieces, dbu):
    if not pieces:
        return "nothing"
    return " and ".join(f"{bottom * dbu:.3f} to {top * dbu:.3f}" for bottom, top in pieces) + " um"


def faults(name, shapes, width, template, dbu):
    """Each layer and side where a template band does not meet the edge at exactly its extent.

    The strip one unit inside each side edge must hold exactly the bands,
    and the strip one unit outside either the bands or nothing, so that
    any run of cells abuts as any pair does.
    """
    wanted = {}
    for layer, bottom, top in bands(template):
        wanted.setdefault(layer, []).append(db.Box(0, nm(bottom, dbu), nm(width, dbu), nm(top, dbu)))

    found = []
    for layer, boxes in wanted.items():
        drawn = shapes(layer).merged()
        band = db.Region(boxes).merged()
        for side, x, inward in (("left", 0, 1), ("right", nm(width, dbu), -1)):
            inside = sorted((x, x + inward))
            outside = sorted((x, x - inward))
            want = cover(band, *inside)
            have = cover(drawn, *inside)
            past = cover(drawn, *outside)
            if have != want:
                found.append(f"{name}: {layer} at the {side} edge covers {extent(have, dbu)}, "
                             f"not {extent(want, dbu)}")
            elif past and past != want:
                found.append(f"{name}: {layer} just past the {side} edge covers {extent(past, dbu)}, "
                             f"not {extent(want, dbu)}")
    return found
