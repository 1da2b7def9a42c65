# ----------------------------------------------------------------------
# stream.py             Routed DEF and cell GDS to the block GDS
# ----------------------------------------------------------------------
import re
from pathlib import Path

import klayout.db as db

from ..errors import VorsaError
from ..files import read_text


def components(path):
    """Master of each instance in a DEF's COMPONENTS section."""
    text = read_text(path)
    if not re.search(r"^\s*END\s+DESIGN\s*$", text, re.M):
        raise VorsaError(f"{path}: no END DESIGN, so the DEF is cut short")
    section = re.search(r"^\s*COMPONENTS\s+(\d+)\s*;(.*?)^\s*END\s+COMPONENTS", text, re.S | re.M)
    if not section:
        raise VorsaError(f"{path}: no COMPONENTS section")
    masters = re.findall(r"^\s*-\s+(\S+)\s+(\S+)", section.group(2), re.M)
    if len(masters) != int(section.group(1)):
        raise VorsaError(f"{path}: COMPONENTS gives {section.group(1)} instances but lists {len(masters)}")
    return {instance: master for instance, master in masters}


def stream(def_path, lef_paths, gds_paths, map_path, output):
    """Write output from the DEF, with each master's cell read from its GDS,
    and return the DEF's master of each instance.

    A master that no GDS holds is an error, because KLayout would leave an
    empty cell in its place."""
    for path in [def_path, *lef_paths, *gds_paths, map_path]:
        if not Path(path).is_file():
            raise VorsaError(f"{path} not found")
    placed = components(def_path)

    config = db.LEFDEFReaderConfiguration()
    config.lef_files = [str(path) for path in lef_paths]
    config.macro_resolution_mode = 2
    config.macro_layout_files = [str(path) for path in gds_paths]
    config.map_file = str(map_path)
    config.read_lef_with_def = False
    options = db.LoadLayoutOptions()
    options.lefdef_config = config
    layout = db.Layout()
    try:
        layout.read(str(def_path), options)
    except RuntimeError as error:
        raise VorsaError(f"{def_path}: KLayout cannot read it ({str(error).splitlines()[0]})") from None

    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise VorsaError(f"{def_path}: read as {len(tops)} top cells, not one")
    missing = [name for name in sorted(set(placed.values()))
               if layout.cell(name) is None or layout.cell(name).bbox().empty()]
    if missing:
        raise VorsaError(f"{def_path}: {', '.join(missing)} placed, but no cell GDS holds "
                         f"{'it' if len(missing) == 1 else 'them'} ({', '.join(map(str, gds_paths))})")
    layout.write(str(output))
    return placed
