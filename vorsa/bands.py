# ----------------------------------------------------------------------
# bands.py              Vertical band budget of the template
# ----------------------------------------------------------------------
from . import tech
from .errors import VorsaError

EPSILON = 1e-6


def derived_edges(template):
    """Band and implant edges that the layout rules allow, in um from the bottom edge."""
    tie = template.ties_activ_height_um / 2
    height = template.row_height_um
    tie_psd_top = tie + template.psd_tie_enclosure_um
    # the resistor's pSD and EXTBlock both enclose its GatPoly
    resistor = max(tech.rule("EXTB.c"), tech.rule("pSD.b")) + max(tech.rule("Rppd.d"), tech.rule("Rppd.b"))
    return {
        "nmos.bottom_min": tie_psd_top + tech.rule("pSD.j1"),
        "nmos.top_max": min(template.nwell_bottom_um - tech.rule("NW.d1.dig"),
                            template.psd_pmos_bottom_um - tech.rule("pSD.j1")),
        "pmos.bottom_min": max(template.nwell_bottom_um + tech.rule("NW.c1.dig"),
                               template.psd_pmos_bottom_um + tech.rule("pSD.i1")),
        "pmos.top_max": min(height - tie - tech.rule("Act.b"),
                            template.psd_pmos_top_um - tech.rule("pSD.i1")),
        "rppd.bottom_min": tie_psd_top + resistor,
        "rppd.top_max": template.psd_pmos_bottom_um - resistor,
        "psd.top_max": height - tie - tech.rule("pSD.d1"),
        "nwell.top_min": height + tie + tech.rule("NW.e1.dig"),
    }


def template_faults(template):
    """Band edges of the template that break a layout rule."""
    edges = derived_edges(template)
    faults = []
    for band in template.bands:
        low, high = edges.get(f"{band.name}.bottom_min"), edges.get(f"{band.name}.top_max")
        if low is None or high is None:
            faults.append(f"band {band.name} has no rule-derived edges")
            continue
        if band.bottom_um < low - EPSILON:
            faults.append(f"band {band.name} starts at {band.bottom_um} um, below {low:.3f} um")
        if band.top_um > high + EPSILON:
            faults.append(f"band {band.name} ends at {band.top_um} um, above {high:.3f} um")
    if template.psd_pmos_top_um > edges["psd.top_max"] + EPSILON:
        faults.append(f"P+ pSD band ends at {template.psd_pmos_top_um} um, above {edges['psd.top_max']:.3f} um")
    if template.nwell_top_um < edges["nwell.top_min"] - EPSILON:
        faults.append(f"NWell ends at {template.nwell_top_um} um, below {edges['nwell.top_min']:.3f} um")
    return faults


def device_faults(cell, template):
    """Devices of a circuit table whose finger, or resistor width, is taller than its band."""
    faults = []
    for device in cell.devices:
        try:
            band = template.band(device.model)
        except VorsaError:
            faults.append(f"{cell.name}.{device.name}: no band for {device.model}")
            continue
        if device.finger_w_um > band.height_um + EPSILON:
            faults.append(f"{cell.name}.{device.name}: finger of {device.finger_w_um} um exceeds the "
                          f"{band.name} band of {band.height_um} um")
    return faults
