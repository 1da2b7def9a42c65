# ----------------------------------------------------------------------
# base.py               Cell canvas on the row template
# ----------------------------------------------------------------------
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import magic, tech
from ..errors import VorsaError
from . import access, edges

DBU = 0.001

# Magic draws these per device; the template draws them per cell
DEVICE_LAYERS_DROPPED = ("NWell", "pSD")


def nm(value):
    return int(round(value / DBU))


def box(x1, y1, x2, y2):
    return db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))


def table_device(cell, model):
    """The one device of a model in a cell's circuit table."""
    found = [device for device in cell.devices if device.model == model]
    if len(found) != 1:
        raise VorsaError(f"{cell.name}: {len(found)} {model} devices in the circuit table, not one")
    return found[0]


def table_mos(cell, model, gate_contact, **extra):
    """The Magic call for a cell's one MOSFET of a model, at its table's size."""
    device = table_device(cell, model)
    return magic.mos(model, w=device.finger_w_um, l=device.l_um, fingers=device.fingers,
                     gate_contact=gate_contact, **extra)


def read_gds(path):
    """The layout of a GDS file, or one line naming it."""
    path = Path(path)
    if not path.is_file():
        raise VorsaError(f"GDS {path} not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        # KLayout repeats the file name after its reason
        reason = re.sub(r"[\s,:]*(in file)?[\s:]*$", "", str(error).split(str(path))[0].splitlines()[0])
        raise VorsaError(f"{path}: not a readable GDS ({reason})") from None
    return layout


def device_regions(gds, layers):
    """A function giving each named layer of a device GDS as a region in our units.

    Its regions point into the device layout, which the function holds, so
    the function must be kept for as long as they are used."""
    source = read_gds(gds)
    top = source.top_cell()
    if top is None:
        raise VorsaError(f"{gds}: no top cell")
    scale = source.dbu / DBU

    # a layer that no key names would be lost without a word
    known = set(layers.values())
    for number in source.layer_indexes():
        info = source.get_info(number)
        drawn = not db.Region(top.begin_shapes_rec(number)).is_empty()
        if drawn and (info.layer, info.datatype) not in known:
            raise VorsaError(f"{gds}: layer {info.layer}/{info.datatype} has no name in vorsa/tech.py")

    def region(key):
        number = source.find_layer(*layers[key])
        if number is None:
            return db.Region()
        shapes = db.Region(top.begin_shapes_rec(number))
        return shapes.transformed(db.ICplxTrans(scale)) if scale != 1 else shapes

    return region


@dataclass
class Rect:
    x1: float
    y1: float
    x2: float
    y2: float

    @classmethod
    def of(cls, dbox):
        return cls(round(dbox.left, 4), round(dbox.bottom, 4), round(dbox.right, 4), round(dbox.top, 4))

    @property
    def cx(self):
        return round((self.x1 + self.x2) / 2, 4)

    @property
    def cy(self):
        return round((self.y1 + self.y2) / 2, 4)


def rects(region):
    """Bounding rectangle of each piece of a region, left to right."""
    return sorted((Rect.of(piece.bbox().to_dtype(DBU)) for piece in region.each()), key=lambda r: r.x1)


@dataclass
class PlacedDevice:
    activ: Rect
    gates: list                    # GatPoly over Activ, left to right
    strips: list                   # Metal1 over Activ, left to right
    pads: list                     # Metal1 gate contacts, left to right


class Canvas:
    """One cell: template frame, placed devices, wiring, pins."""

    def __init__(self, name, sites, template, layers):
        self.name = name
        self.sites = sites
        self.template = template
        self.layers = layers
        self.width = round(sites * template.site_width_um, 6)
        self.height = template.row_height_um
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in layers.items()}
        self.signals = []
        self.rails = []

    # ------------------------------------------------------------------
    # drawing
    # ------------------------------------------------------------------
    def rect(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(box(x1, y1, x2, y2))

    def text(self, layer, label, x, y):
        self.cell.shapes(self.index[layer]).insert(db.Text(label, db.Trans(nm(x), nm(y))))

    def pin(self, net, x1, y1, x2, y2, layer="Metal1", rail=False):
        """Pin shape, label and the metal under it."""
        (self.rails if rail else self.signals).append((net, layer, box(x1, y1, x2, y2)))
        self.rect(layer, x1, y1, x2, y2)
        self.rect(f"{layer}.pin", x1, y1, x2, y2)
        self.text(f"{layer}.text", net, (x1 + x2) / 2, (y1 + y2) / 2)

    # ------------------------------------------------------------------
    # template frame
    # ------------------------------------------------------------------
    def frame(self, top_net="VDD", bottom_net="VSS"):
        t = self.template
        width, height = self.width, self.height
        rail = t.rails_width_um / 2
        tie = t.ties_activ_height_um / 2
        contact = tech.rule("Cnt.a") / 2

        self.rect("prBoundary", 0, 0, width, height)

        # rails and pins
        self.pin(bottom_net, 0, -rail, width, rail, t.rails_layer, rail=True)
        self.pin(top_net, 0, height - rail, width, height + rail, t.rails_layer, rail=True)

        # ties on both rails
        for centre in (0.0, height):
            self.rect("Activ", 0, centre - tie, width, centre + tie)
            for x in t.site_centres(self.sites):
                self.rect("Cont", x - contact, centre - contact, x + contact, centre + contact)

        # substrate tie and P+ band implants
        psd = tie + t.psd_tie_enclosure_um
        side = t.psd_side_overhang_um
        self.rect("pSD", -side, -psd, width + side, psd)
        self.rect("pSD", -side, t.psd_pmos_bottom_um, width + side, t.psd_pmos_top_um)

        # wells and markers
        side = t.nwell_side_overhang_um
        self.rect("NWell", -side, t.nwell_bottom_um, width + side, t.nwell_top_um)
        side, end = t.thickgateox_side_overhang_um, t.thickgateox_end_overhang_um
        self.rect("ThickGateOx", -side, -end, width + side, height + end)
        side, end = t.digibnd_side_overhang_um, t.digibnd_end_overhang_um
        self.rect("DigiBnd", -side, -end, width + side, height + end)

    # ------------------------------------------------------------------
    # devices
    # ------------------------------------------------------------------
    def check_band(self, device, layer, placed, band=None):
        """The placed extent of a device's layer lies inside its band."""
        band = band or self.template.band(device.generator)
        if placed.bottom < nm(band.bottom_um) or placed.top > nm(band.top_um):
            raise VorsaError(f"{self.name}: {device.generator} {layer} {placed.bottom * DBU:.3f} to "
                             f"{placed.top * DBU:.3f} um leaves the {band.name} band")

    def copy_layers(self, region, shift, dropped=()):
        """Every named drawing layer of a device, shifted into the cell."""
        for key in self.layers:
            if key in dropped or key.endswith((".pin", ".text")):
                continue
            shapes = region(key)
            if not shapes.is_empty():
                self.cell.shapes(self.index[key]).insert(shapes.transformed(shift))

    def place(self, device, gds, gate_x=None, activ_bottom=None, activ_top=None, activ_centre_x=None, band=None):
        """Flatten a device GDS so its first gate is at gate_x, or its Activ centred on
        activ_centre_x, and its Activ at the given edge, inside the template's band of
        its type or the band given."""
        region = device_regions(gds, self.layers)
        activ = region("Activ").merged()
        gates = (region("GatPoly") & activ).merged()
        if activ.is_empty() or gates.is_empty():
            raise VorsaError(f"{gds}: device has no gate over Activ")
        first_gate = sorted(gates.each(), key=lambda p: p.bbox().left)[0].bbox()
        bounds = activ.bbox()
        if (activ_bottom is None) == (activ_top is None):
            raise VorsaError("place a device by its Activ bottom or its Activ top")
        y = nm(activ_bottom) - bounds.bottom if activ_bottom is not None else nm(activ_top) - bounds.top
        if (gate_x is None) == (activ_centre_x is None):
            raise VorsaError("place a device by its first gate or by its Activ centre")
        x = nm(gate_x) - first_gate.center().x if gate_x is not None else nm(activ_centre_x) - bounds.center().x
        shift = db.Trans(x, y)

        # the band replaces the device's own wells and implants
        self.check_band(device, "Activ", bounds.moved(shift.disp), band)
        self.copy_layers(region, shift, DEVICE_LAYERS_DROPPED)

        metal = region("Metal1").merged().transformed(shift)
        activ = activ.transformed(shift)
        over = metal.interacting(activ)
        return PlacedDevice(Rect.of(activ.bbox().to_dtype(DBU)), rects(gates.transformed(shift)), rects(over),
                            rects(metal - over))

    def place_resistor(self, device, gds, centre_x, centre_y):
        """Flatten a resistor GDS turned to lie along the row, its body centred at
        (centre_x, centre_y). It keeps its own pSD, and EXTBlock is added over its
        GatPoly, which Magic leaves out."""
        region = device_regions(gds, self.layers)
        # Magic draws the heads on GatPoly and the body on PolyRes
        heads, body = region("GatPoly"), region("PolyRes")
        if heads.is_empty() or body.is_empty():
            raise VorsaError(f"{gds}: resistor has no GatPoly heads or no PolyRes body")
        poly = (heads + body).merged()
        turn = db.Trans(db.Trans.R90)
        centre = poly.transformed(turn).bbox().center()
        shift = db.Trans(nm(centre_x) - centre.x, nm(centre_y) - centre.y) * turn

        extension = tech.rule("Rppd.d")
        block = poly.sized(nm(extension)).transformed(shift)
        self.check_band(device, "GatPoly", poly.transformed(shift).bbox())

        # another cell's resistor may lie beyond either side edge
        margin = nm(max(tech.rule("EXTB.b"), tech.rule("pSD.b")) / 2)
        extent = (block + region("pSD").transformed(shift)).bbox()
        if extent.left < margin or extent.right > nm(self.width) - margin:
            raise VorsaError(f"{self.name}: the {device.generator} is {extent.width() * DBU:.3f} um long with its "
                             f"EXTBlock does not fit between the side margins of a cell {self.width:g} um wide")

        self.copy_layers(region, shift)
        self.cell.shapes(self.index["EXTBlock"]).insert(block)

        return rects(region("Metal1").merged().transformed(shift))

    # ------------------------------------------------------------------
    # output
    # ------------------------------------------------------------------
    def shapes(self, layer):
        return db.Region(self.cell.shapes(self.index[layer]))

    def check(self):
        """No wire but a rail nears a side, the template bands meet both sides, and
        every signal pin takes an on-track Via1."""
        tracks = self.template.site_centres(self.sites)
        for layer, space in (("Metal1", "M1.b"), ("Metal2", "M2.b"), ("Metal3", "M3.b")):
            metal = self.shapes(layer).merged()
            rails = [shape for _, rail_layer, shape in self.rails if rail_layer == layer]
            faults = access.side_faults(metal, self.width, self.height, rails, tech.rule(space), DBU)
            if faults:
                raise VorsaError(f"{self.name}: {layer} at {faults[0]} is within half of {space} of a side edge")
        faults = edges.faults(self.name, self.shapes, self.width, self.template, DBU)
        if faults:
            raise VorsaError(faults[0])
        metal = self.shapes("Metal1").merged()
        for net, layer, shape in self.signals:
            if layer != "Metal1":
                continue
            piece = metal.interacting(access.region(shape))
            if not access.via_tracks(piece, tracks, DBU):
                raise VorsaError(f"{self.name}: pin {net} takes no Via1 on a {self.template.pins_track_layer} track")

    def write(self, target, stage=Path):
        """Check the cell, then write it to stage(target), so that a refused cell
        stages no file."""
        self.check()
        for number in self.index.values():
            shapes = self.cell.shapes(number)
            merged = db.Region(shapes).merged()
            texts = [shape.text for shape in shapes.each() if shape.is_text()]
            shapes.clear()
            shapes.insert(merged)
            for text in texts:
                shapes.insert(text)
        # no timestamps, so the same drawing gives the same bytes and a
        # signoff run's record of its input still names this file
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        path = Path(stage(target))
        try:
            self.layout.write(str(path), options)
        except RuntimeError as error:
            raise VorsaError(f"{path}: cannot write ({error})") from None
        return path
