# ----------------------------------------------------------------------
# magic.py              Device layouts from Magic's generators
# ----------------------------------------------------------------------
import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import tech
from .errors import VorsaError

GENERATORS = ("sg13_hv_nmos", "sg13_hv_pmos", "rppd")


@dataclass(frozen=True)
class DeviceLayout:
    """One call of a Magic device generator."""

    generator: str
    params: tuple                  # ((key, value), ...) in call order

    @property
    def name(self):
        words = [self.generator]
        for key, value in self.params:
            text = f"{value:g}" if isinstance(value, float) else str(value)
            words.append(f"{key}{text.replace('.', 'p').replace('-', 'm')}")
        return "_".join(words)


def mos(generator, w, l, fingers=1, gate_contact="top", **extra):
    """A MOS device wired in Metal1 only, with its gate contact on one side."""
    if generator not in ("sg13_hv_nmos", "sg13_hv_pmos"):
        raise VorsaError(f"no MOS generator {generator}")
    if gate_contact not in ("top", "bottom", "both", "none"):
        raise VorsaError(f"gate contact side {gate_contact!r} is not top, bottom, both or none")
    top = 1 if gate_contact in ("top", "both") else 0
    bottom = 1 if gate_contact in ("bottom", "both") else 0

    # Vias off: Magic's small Metal2 pieces break M2.d, and cells wire in Metal1
    params = [("w", float(w)), ("l", float(l)), ("nf", int(fingers)), ("m", 1),
              ("topc", top), ("botc", bottom),
              ("viasrc", 0), ("viadrn", 0), ("viagate", 0), ("guard", 0)]
    params += list(extra.items())
    return DeviceLayout(generator, tuple(params))


def rppd(w, l):
    """A p+ poly resistor with plain contact heads: no guard ring, no vias, no
    contact bar (CntB.h1)."""
    return DeviceLayout("rppd", (("w", float(w)), ("l", float(l)), ("bar", 0), ("guard", 0), ("vias", 0)))


def tcl_script(devices, folder):
    lines = ["# written by vorsa", "drc off", "crashbackups stop"]
    for device in devices:
        arguments = " ".join(f"{key} {value}" for key, value in device.params)
        gds = Path(folder) / f"{device.name}.gds"
        lines += [
            f"set cell [magic::gencell_makecell sg13g2::{device.generator} {arguments}]",
            "load $cell",
            "select top cell",
            f"gds write {gds}",
            f'puts "vorsa-device {device.name} $cell"',
        ]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def generate(devices, folder, kit=tech.KIT):
    """Write one GDS per device into folder; return {name: path}."""
    devices = list(dict.fromkeys(devices))
    folder = Path(folder)
    magic = shutil.which("magic")
    if magic is None:
        raise VorsaError("magic not found on PATH")
    rcfile = tech.kit_file("libs.tech/magic/ihp-sg13g2.magicrc", kit)

    for device in devices:
        if device.generator not in GENERATORS:
            raise VorsaError(f"no generator {device.generator}")

    script = folder / "devices.tcl"
    script.write_text(tcl_script(devices, folder.resolve()))
    for device in devices:
        (folder / f"{device.name}.gds").unlink(missing_ok=True)

    environment = dict(os.environ, HOME=str(folder.resolve()))
    try:
        run = subprocess.run(
            [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script.resolve())],
            cwd=folder, capture_output=True, text=True, env=environment, timeout=600,
            stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise VorsaError(f"magic timed out on {script}") from None
    (folder / "magic.log").write_text(run.stdout + run.stderr)

    done = {line.split()[1] for line in run.stdout.splitlines() if line.startswith("vorsa-device ")}
    paths = {}
    for device in devices:
        path = folder / f"{device.name}.gds"
        if device.name not in done or not path.exists() or path.stat().st_size < 200:
            raise VorsaError(f"magic did not write {path} (see {folder / 'magic.log'})")
        paths[device.name] = path
    return paths
