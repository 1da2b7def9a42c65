# ----------------------------------------------------------------------
# stage.py              One stage of a header column, EN to ACK
# ----------------------------------------------------------------------
from pathlib import Path

from . import corners, tech
from .char import spice
from .errors import VorsaError

DRIVER = "HVSWDRV"
HEADER = "HVHDR_X8"
EN_RAMP_NS = 0.1                # EN's full swing, from the previous stage's ACK
STOP_NS = 10.0
STEP_PS = 1.0
LEAST_NS = 0.5                  # least stage delay at every corner (finding 11)

# The stage under test drives its finger, and its ACK drives the next
# stage's EN, whose G drives a finger of its own. VDDV is held at 0 V, as
# at turn-on, where Liberty's G capacitance is taken too.
CIRCUIT = """\
vvdd     vdd   0  {vdd}
vvss     vss   0  0
vvddv    vddv  0  0
ven      en    0  pwl(0 0 0.2n 0 {ramp}n {vdd})
xdrive   en    gi   g    ack   vdd  vss  HVSWDRV
xfinger  g     gi   vdd  vddv  vss  HVHDR_X8
xnext    ack   gin  gn   ackn  vdd  vss  HVSWDRV
xnextf   gn    gin  vdd  vddv  vss  HVHDR_X8"""


def deck(corner, netlists, kit=tech.KIT):
    """The bench at one corner, on the extracted netlists {cell: path}."""
    missing = [name for name in (DRIVER, HEADER) if name not in netlists]
    if missing:
        raise VorsaError(f"the stage bench needs the netlist of {missing[0]}")
    half = corner.vdd / 2
    body = [f'.include "{Path(netlists[HEADER]).resolve()}"',
            CIRCUIT.format(vdd=spice.number(corner.vdd), ramp=spice.number(0.2 + EN_RAMP_NS)),
            ".option method=gear reltol=1e-4"]
    control = [f"tran {STEP_PS}p {STOP_NS}n 0 {STEP_PS}p",
               f"meas tran en_at when v(en)={half:g} rise=1",
               f"meas tran g_at when v(g)={half:g} fall=1",
               f"meas tran gi_at when v(gi)={half:g} fall=1",
               f"meas tran ack_at when v(ack)={half:g} rise=1",
               "print en_at g_at gi_at ack_at"]
    title = f"{DRIVER} and {HEADER}, one stage of a column from EN to ACK at {corner.name}"
    return spice.deck(title, corner, netlists[DRIVER], body, control, kit)


def times(text, deck_path):
    """{event: ns after EN crosses half of VDD} from a run's printed lines."""
    printed = spice.read_printed(text, ["en_at", "g_at", "gi_at", "ack_at"], deck_path)
    start = printed["en_at"]
    found = {name.removesuffix("_at"): (value - start) * 1e9 for name, value in printed.items() if name != "en_at"}
    if not 0 < found["g"] < found["gi"] < found["ack"]:
        raise VorsaError(f"{deck_path}: G, GI and ACK do not follow EN in turn: {found}")
    return found


def measure(netlists, folder, names=None, kit=tech.KIT):
    """{corner: {event: ns}} of one stage at the analog corners, each run in its own folder."""
    found = {}
    for corner in corners.chosen(names, "analog") if names else corners.load("analog"):
        path = spice.prepare(Path(folder) / corner.name, deck(corner, netlists, kit), kit)
        found[corner.name] = times(spice.run(path, kit), path)
    return found
