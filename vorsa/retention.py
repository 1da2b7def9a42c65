# ----------------------------------------------------------------------
# retention.py          Readings of the retention flip-flop's deck
# ----------------------------------------------------------------------
import math

from .char import spice
from .errors import VorsaError

# Q levels the deck prints, in the order of its sequence
LEVELS = ("q_saved", "q_opposite", "q_restored", "q_end")

# Mean current drawn from VDDR over the whole hold, and over its last
# 20 ns, once the nodes of the collapsed side have settled
CURRENTS = ("vddr_hold", "vddr_late")


def read(text, deck):
    """The deck's Q levels in V and the mean currents drawn from VDDR in A."""
    printed = spice.read_printed(text, [*LEVELS, *CURRENTS], deck)

    # The source's current flows into its plus terminal, so a drawn current prints negative
    return {name: printed[name] for name in LEVELS}, {name: -printed[name] for name in CURRENTS}


def expected(stored, restored):
    """The rail (0 or 1) of each Q level for a stored level, with RESTORE pulsed or held low."""
    if stored not in (0, 1):
        raise VorsaError(f"stored level must be 0 or 1, not {stored!r}")
    after = stored if restored else 1 - stored
    return {"q_saved": stored, "q_opposite": 1 - stored, "q_restored": after, "q_end": after}


def worst_level(levels, rails, vdd):
    """The Q level furthest from its rail, as its name and that distance in V."""
    if not (math.isfinite(vdd) and vdd > 0):
        raise VorsaError(f"supply of {vdd!r} V is no positive voltage")
    if set(levels) != set(rails) or not levels:
        raise VorsaError(f"Q levels {sorted(levels)} do not match the expected {sorted(rails)}")

    distances = {}
    for name, rail in rails.items():
        if rail not in (0, 1):
            raise VorsaError(f"{name}: rail must be 0 or 1, not {rail!r}")
        if not math.isfinite(levels[name]):
            raise VorsaError(f"{name}: Q level {levels[name]!r} is not finite")
        distances[name] = abs(levels[name] - rail * vdd)
    name = max(distances, key=distances.get)
    return name, distances[name]


def passes(levels, rails, vdd, fraction):
    """Whether every Q level lies within fraction of vdd of its rail."""
    if not 0 < fraction < 0.5:
        raise VorsaError(f"pass fraction {fraction!r} is not between 0 and 0.5")
    return worst_level(levels, rails, vdd)[1] <= fraction * vdd
