# ----------------------------------------------------------------------
# flow.py               Build a placed and routed block
# ----------------------------------------------------------------------
import datetime
import json
import shutil
import time
from collections import Counter
from pathlib import Path

from .. import cells, tech
from ..errors import VorsaError
from ..files import Outputs, make_folder, reason
from . import lef, netlist, openroad, stream

TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
STREAM_MAP = "libs.tech/klayout/tech/sg13g2.map"
SITE_LEF = "vorsa_hv_site.lef"


def inputs(build):
    """Cell LEFs read and checked, and the GDS of each, from an earlier vorsa cell."""
    macros = [lef.read(build / "lef" / f"{name}.lef", name) for name in cells.BUILT]
    site = build / "lef" / SITE_LEF
    if not site.is_file():
        raise VorsaError(f"{site} not found (vorsa cell builds it)")
    gds = [(build / "gds" / f"{name}.gds").resolve() for name in cells.BUILT]
    return macros, site, gds


def tracks(macros, placed):
    """(cell, pin) of the power tracks of the placed cells, each backup supply of a circuit table among them."""
    used = [macro for macro in macros if macro.name in placed]
    found = openroad.track_pins(used)
    for macro in used:
        for supply in cells.get(macro.name).supplies:
            if supply.kind == "backup_power" and (macro.name, supply.name) not in found:
                raise VorsaError(f"{macro.path}: {macro.name} has no {openroad.TRACK_LAYER} power pin "
                                 f"{supply.name} for its backup supply")
    return found


def build(template, build, output, stages, command, kit=tech.KIT, cores=None):
    """Run the block flow into output; return the run record."""
    started = time.monotonic()
    macros, site, gds = inputs(build)
    for macro in macros:
        if macro.site != template.site_name or abs(macro.height_um - template.row_height_um) > 1e-6:
            raise VorsaError(f"{macro.path}: SITE {macro.site}, {macro.height_um} um tall, "
                             f"not the template's {template.site_name} of {template.row_height_um} um")
    tech_lef = tech.kit_file(TECH_LEF, kit)
    stream_map = tech.kit_file(STREAM_MAP, kit)
    plan = netlist.plan(macros, stages, template.site_width_um, template.row_height_um)
    joined = tracks(macros, {*plan.chain, plan.tap})

    output = make_folder(output)
    work = make_folder(output / "work")
    netlist_path = work / "netlist.v"
    netlist_path.write_text(netlist.verilog(plan))
    cell_lefs = [site.resolve()] + [Path(macro.path).resolve() for macro in macros]

    with Outputs() as outputs:
        targets = {kind: output / f"{plan.top}.{kind}" for kind in ("odb", "def", "gds")}
        targets["verilog"] = output / f"{plan.top}.v"

        # OpenROAD products in work, copied out once streamed
        written = {kind: (work / targets[kind].name).resolve() for kind in ("odb", "def", "verilog")}
        written["drc"] = (work / "drc.rpt").resolve()
        for path in written.values():
            path.unlink(missing_ok=True)

        script_path = work / "block.tcl"
        script_path.write_text(openroad.script(plan, template, tech_lef, cell_lefs, netlist_path.resolve(),
                                               written, tech.rule("LU.a"), tracks=joined))
        used = openroad.run(script_path, work / "openroad.log", written["drc"], cores)
        placed = Counter(stream.stream(written["def"], [tech_lef, *cell_lefs], gds, stream_map,
                                       outputs.path(targets["gds"])).values())
        for kind in ("odb", "def", "verilog"):
            try:
                shutil.copyfile(written[kind], outputs.path(targets[kind]))
            except OSError as error:
                raise VorsaError(f"{written[kind]}: cannot copy to {targets[kind]} ({reason(error)})") from None

        record = {
            "command": command,
            "date": datetime.date.today().isoformat(),
            "top": plan.top,
            "stages": len(plan.chain),
            "rows": plan.rows,
            "sites": plan.sites,
            "threads": used,
            "seed": openroad.SEED,
            "instances": dict(sorted(placed.items())),
            "seconds": round(time.monotonic() - started, 1),
        }
        outputs.write_text(output / "run.json", json.dumps(record, indent=2) + "\n")
    return record, targets
