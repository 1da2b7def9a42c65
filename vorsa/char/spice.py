# ----------------------------------------------------------------------
# spice.py              ngspice decks, runs and their outputs
# ----------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from .. import tech
from ..errors import VorsaError

MODELS = "libs.tech/ngspice/models"
SPICEINIT = "libs.tech/ngspice/.spiceinit"

# A line of these in the log voids the run
FAILED = re.compile(r"^\s*(error\b|error:|fatal\b)|simulation\(s\) aborted|timestep too small|"
                    r"unable to open|no such command|singular matrix|too (few|many) parameters|"
                    r"could not find|unknown subckt|is not a valid .* line", re.I)
PRINTED = re.compile(r"^\s*([\w().#:\-+*/]+)\s*=\s*(\S+)\s*$")


def model_lines(corner, kit=tech.KIT):
    """The kit's model sections for a corner, as signoff loads them."""
    folder = tech.kit_file(MODELS, kit)
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = [("MOSlv", f"mos_{corner.process}"), ("MOShv", f"mos_{corner.process}"),
                ("RES", f"res_{corner.res}"), ("CAP", f"cap_{corner.cap}"),
                ("HBT", "hbt_typ"), ("DIO", f"dio_{diode}")]
    return [f".lib {folder}/corner{name}.lib {section}" for name, section in sections]


def deck(title, corner, netlist, body, control, kit=tech.KIT):
    """A whole deck: title line, models, temperature, the cell and the control block."""
    if "\n" in title:
        raise VorsaError(f"deck title {title!r} spans lines")
    lines = [f"* {title}", *model_lines(corner, kit), f".temp {number(corner.temp)}",
             f'.include "{Path(netlist).resolve()}"', *body,
             ".control", "set num_threads=1", *control, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def number(value):
    return f"{value:.9g}"


def prepare(folder, text, kit=tech.KIT):
    """Empty a run folder and write its deck with the kit's .spiceinit beside it."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(tech.kit_file(SPICEINIT, kit), folder / ".spiceinit")
    path = folder / "deck.sp"
    path.write_text(text)
    return path


def environment(kit=tech.KIT):
    variables = dict(os.environ)
    variables["PDK_ROOT"] = str(tech.kit_root(kit).parent)
    variables["PDK"] = kit
    # ngspice reads a .spiceinit in HOME as well; the deck's own must be the only one
    variables["HOME"] = "/nonexistent"
    return variables


def run(path, kit=tech.KIT):
    """Run one deck in its folder; return what it printed, or fail naming the deck."""
    path = Path(path)
    if shutil.which("ngspice") is None:
        raise VorsaError("ngspice not found on the path")
    # stderr apart, because its notes can land inside a printed line
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, env=environment(kit),
                          capture_output=True, stdin=subprocess.DEVNULL)
    text, notes = (stream.decode(errors="replace") for stream in (done.stdout, done.stderr))
    path.with_name("run.log").write_text(text + notes)
    failed = [line.strip() for line in (text + "\n" + notes).splitlines() if FAILED.search(line)]
    if done.returncode != 0 or failed:
        reason = failed[0] if failed else f"exit code {done.returncode}"
        raise VorsaError(f"ngspice failed on {path}: {reason[:160]}")
    return text


def read_columns(path, count, deck_path):
    """Rows of a wrdata file with a single time scale and count value columns."""
    path = Path(path)
    if not path.exists():
        raise VorsaError(f"{deck_path}: ngspice wrote no {path.name}")
    rows = []
    for number_, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise VorsaError(f"{path}: line {number_} is not numbers: {line.strip()[:60]!r}") from None
        if len(values) != count + 1 or not all(math.isfinite(value) for value in values):
            raise VorsaError(f"{path}: line {number_} has {len(values)} values, not {count + 1} finite ones")
        rows.append(values)
    if len(rows) < 2:
        raise VorsaError(f"{path}: no waveform from {deck_path}")
    times = [row[0] for row in rows]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise VorsaError(f"{path}: time runs backwards")
    return [list(column) for column in zip(*rows)]


def read_printed(text, names, deck_path):
    """Values that the deck printed as 'name = number', one each."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match and match.group(1).lower() in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise VorsaError(f"{deck_path}: {match.group(1)} is {match.group(2)!r}, not a number") from None
            if not math.isfinite(value):
                raise VorsaError(f"{deck_path}: {match.group(1)} is not finite")
            found[match.group(1).lower()] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise VorsaError(f"{deck_path}: ngspice printed no {', '.join(missing)}")
    return found
