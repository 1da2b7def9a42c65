# ----------------------------------------------------------------------
# template.py           Row template loader
# ----------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

from . import tech
from .errors import VorsaError
from .files import read_toml, table_value

ROOT = Path(__file__).resolve().parents[1]
LAYERS = [("rails", "layer"), ("pins", "layer"), ("pins", "track_layer"), ("vddr", "layer")]
DEFAULT_PATH = ROOT / "template" / "hv.toml"

# key: (section, name, type)
FIELDS = [
    ("grid", "track_pitch_um", float),
    ("grid", "site_width_um", float),
    ("grid", "tracks_per_row", int),
    ("grid", "manufacturing_um", float),
    ("site", "name", str),
    ("site", "symmetry", str),
    ("rails", "layer", str),
    ("rails", "width_um", float),
    ("pins", "layer", str),
    ("pins", "track_layer", str),
    ("nwell", "bottom_um", float),
    ("nwell", "top_overhang_um", float),
    ("nwell", "side_overhang_um", float),
    ("psd", "side_overhang_um", float),
    ("psd", "tie_enclosure_um", float),
    ("psd", "pmos_bottom_um", float),
    ("psd", "pmos_top_um", float),
    ("thickgateox", "side_overhang_um", float),
    ("thickgateox", "end_overhang_um", float),
    ("digibnd", "side_overhang_um", float),
    ("digibnd", "end_overhang_um", float),
    ("ties", "activ_height_um", float),
    ("vddr", "layer", str),
    ("vddr", "track", int),
    ("vddr", "width_um", float),
]


@dataclass(frozen=True)
class Band:
    name: str
    device: str
    bottom_um: float
    top_um: float

    @property
    def height_um(self):
        return round(self.top_um - self.bottom_um, 6)


class Template:
    """The row template, read once from hv.toml."""

    def __init__(self, data, path):
        self.path = Path(path)
        self.data = data
        for section, name, kind in FIELDS:
            value = _field(data, section, name, kind, path)
            setattr(self, f"{section}_{name}", value)
        self.bands = _bands(data, path)
        for section, name in LAYERS:
            layer = getattr(self, f"{section}_{name}")
            if layer not in tech.LAYER_NAMES:
                raise VorsaError(f"{path}: [{section}] {name} {layer} has no number in vorsa/tech.py")
        if self.grid_tracks_per_row <= 0 or self.grid_track_pitch_um <= 0 or self.grid_site_width_um <= 0:
            raise VorsaError(f"{path}: grid values must be positive")

    # derived values
    @property
    def row_height_um(self):
        return round(self.grid_tracks_per_row * self.grid_track_pitch_um, 6)

    @property
    def site_width_um(self):
        return self.grid_site_width_um

    @property
    def nwell_top_um(self):
        return round(self.row_height_um + self.nwell_top_overhang_um, 6)

    @property
    def vddr_centre_um(self):
        return round(self.vddr_track * self.grid_track_pitch_um, 6)

    def site_centres(self, sites):
        """x of each site centre: tie contacts and Metal2 pin tracks."""
        half = self.grid_site_width_um / 2
        return [round(half + k * self.grid_site_width_um, 6) for k in range(sites)]

    def band(self, device):
        for band in self.bands:
            if band.device == device:
                return band
        raise VorsaError(f"{self.path}: no band for device {device}")

    def rows(self):
        """(label, value) pairs for `vorsa template show`."""
        return [
            ("track pitch", f"{self.grid_track_pitch_um} um"),
            ("tracks per row", f"{self.grid_tracks_per_row}"),
            ("row height", f"{self.row_height_um} um"),
            ("site", f"{self.site_name}, {self.site_width_um} by {self.row_height_um} um, symmetry {self.site_symmetry}"),
            ("rails", f"{self.rails_layer}, {self.rails_width_um} um wide on the top and bottom edges"),
            ("signal pins", f"{self.pins_layer}, over {self.pins_track_layer} tracks on site centres"),
            ("NWell", f"{self.nwell_bottom_um} to {self.nwell_top_um} um, {self.nwell_side_overhang_um} um past the sides"),
            ("pSD, substrate tie", f"{self.psd_tie_enclosure_um} um past the tie, {self.psd_side_overhang_um} um past the sides"),
            ("pSD, P+ band", f"{self.psd_pmos_bottom_um} to {self.psd_pmos_top_um} um, {self.psd_side_overhang_um} um past the sides"),
            ("ThickGateOx", f"outline, {self.thickgateox_side_overhang_um} um past the sides, {self.thickgateox_end_overhang_um} um past the ends"),
            ("DigiBnd", f"outline, {self.digibnd_side_overhang_um} um past the sides, {self.digibnd_end_overhang_um} um past the ends"),
            ("ties", f"Activ {self.ties_activ_height_um} um tall on each rail, contacts on site centres"),
            ("VDDR track", f"{self.vddr_layer} track {self.vddr_track} (y = {self.vddr_centre_um} um), {self.vddr_width_um} um wide"),
        ] + [
            (f"{band.name} band", f"Activ of {band.device} from {band.bottom_um} to {band.top_um} um ({band.height_um} um)")
            for band in self.bands
        ]


def _field(data, section, name, kind, path):
    return table_value(data.get(section, {}), name, kind, f"{path}: [{section}]")


def _bands(data, path):
    rows = data.get("band")
    if not isinstance(rows, list) or not rows:
        raise VorsaError(f"{path}: no [[band]] table")
    bands = []
    for number, row in enumerate(rows, 1):
        values = [table_value(row, name, kind, f"{path}: [[band]] {number}") for name, kind in
                  (("name", str), ("device", str), ("bottom_um", float), ("top_um", float))]
        band = Band(*values)
        if band.top_um <= band.bottom_um:
            raise VorsaError(f"{path}: band {band.name} is empty")
        bands.append(band)
    return bands


def load(path=None):
    path = Path(path) if path else DEFAULT_PATH
    return Template(read_toml(path), path)
