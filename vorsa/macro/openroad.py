# ----------------------------------------------------------------------
# openroad.py           OpenROAD script and run of a block
# ----------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

from ..char.run import workers as threads
from ..errors import VorsaError
from ..files import read_text

PLATFORM = Path(__file__).resolve().parents[2] / "platform"
SEED = 1
TAIL = 15
STEP = "vorsa step:"
SUPPLIES = ("VDD", "VSS")
TRACK_LAYER = "Metal3"


def quote(value):
    """A Tcl word for a path or name."""
    text = str(value)
    if not re.fullmatch(r"[\w./+:=-]+", text):
        raise VorsaError(f"{text!r} cannot be written into the OpenROAD script")
    return text


def track_pins(macros):
    """(cell, pin) of each power pin other than the block's supplies with a shape on the track layer."""
    found = []
    for macro in macros:
        for pin, (_, use) in macro.pins.items():
            layers = {layer for layer, _ in macro.shapes.get(pin, ())}
            if use == "POWER" and pin not in SUPPLIES and TRACK_LAYER in layers:
                found.append((macro.name, pin))
    return found


def script(plan, template, tech_lef, cell_lefs, netlist, outputs, tap_distance_um, platform=PLATFORM, tracks=()):
    """The OpenROAD Tcl of one block; outputs maps odb, def, verilog and drc to paths,
    and tracks lists the (cell, pin) power tracks joined to VDD after placement."""
    for name in ("config", "floorplan", "tracks", "tapcell", "pdn", "track_vias"):
        if not (Path(platform) / f"{name}.tcl").is_file():
            raise VorsaError(f"{Path(platform) / name}.tcl not found")
    settings = [
        ("platform",     quote(Path(platform).resolve())),
        ("top",          quote(plan.top)),
        ("site",         quote(template.site_name)),
        ("site_width",   template.site_width_um),
        ("row_height",   template.row_height_um),
        ("track_pitch",  template.grid_track_pitch_um),
        ("rail_layer",   quote(template.rails_layer)),
        ("rail_width",   template.rails_width_um),
        ("rows",         plan.rows),
        ("sites",        plan.sites),
        ("tap",          quote(plan.tap)),
        ("tap_distance", tap_distance_um),
        ("seed",         SEED),
    ]
    if tracks:
        settings += [
            ("track_layer",  quote(TRACK_LAYER)),
            ("track_pins",   "{" + " ".join(f"{quote(cell)} {quote(pin)}" for cell, pin in tracks) + "}"),
        ]
    width = max(len(name) for name, _ in settings)
    lines = [f"# block.tcl  written by vorsa block for {plan.top}", ""]
    lines += [f"set vorsa({name}){' ' * (width - len(name))} {value}" for name, value in settings]
    lines += [
        f"source $vorsa(platform)/config.tcl",
        "",
        "proc step {name} {",
        f"    puts \"{STEP} $name\"",
        "}",
        "",
        "step read",
        f"read_lef {quote(tech_lef)}",
        *[f"read_lef {quote(path)}" for path in cell_lefs],
        f"read_verilog {quote(netlist)}",
        "link_design $vorsa(top)",
        "",
        "step floorplan",
        "source $vorsa(platform)/floorplan.tcl",
        "source $vorsa(platform)/tracks.tcl",
        "",
        "step taps",
        "source $vorsa(platform)/tapcell.tcl",
        "",
        "step grid",
        "source $vorsa(platform)/pdn.tcl",
        "",
        "step pins",
        "place_pins -hor_layers $vorsa(pins_horizontal) -ver_layers $vorsa(pins_vertical)",
        "",
        "# Gaps of two sites leave NWells closer than NW.b, so every gap is filled",
        "step place",
        "global_placement -density 0.6",
        "detailed_placement",
        "filler_placement $vorsa(tap)",
        "check_placement",
        "",
        *(["step vias", "source $vorsa(platform)/track_vias.tcl", ""] if tracks else []),
        "step route",
        "global_route",
        f"detailed_route -output_drc {quote(outputs['drc'])} -or_seed $vorsa(seed) -verbose 0",
        "",
        "step write",
        f"write_db {quote(outputs['odb'])}",
        f"write_def {quote(outputs['def'])}",
        f"write_verilog {quote(outputs['verilog'])}",
        "step done",
    ]
    return "\n".join(lines) + "\n"


def last_step(log_text):
    steps = [line[len(STEP):].strip() for line in log_text.splitlines() if line.startswith(STEP)]
    return steps[-1] if steps else "start"


def tail(log_text, count=TAIL):
    return "\n".join("    " + line for line in log_text.splitlines()[-count:])


def run(script_path, log_path, drc_path, cores=None, program="openroad"):
    """Run the script; a failed step is an error naming it with the log's last lines."""
    if shutil.which(program) is None:
        raise VorsaError(f"{program} not found on the path")
    cores = cores or threads()
    command = [program, "-exit", "-no_init", "-no_splash", "-threads", str(cores), str(Path(script_path).name)]
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=Path(script_path).parent, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = read_text(log_path)
    step = last_step(text)
    if result.returncode != 0 or step != "done":
        reason = f"exit {result.returncode}" if result.returncode != 0 else "the script stopped early"
        raise VorsaError(f"OpenROAD failed in step {step} ({reason}); {log_path} ends:\n{tail(text)}")

    report = Path(drc_path)
    if not report.is_file():
        raise VorsaError(f"OpenROAD wrote no routing report {report}")
    violations = read_text(report).strip()
    if violations:
        count = sum(1 for line in violations.splitlines() if line.startswith("violation type"))
        raise VorsaError(f"detailed routing left {count or 'unparsed'} violations; {report} begins:\n"
                         + "\n".join("    " + line for line in violations.splitlines()[:TAIL]))
    return cores
