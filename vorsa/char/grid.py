# ----------------------------------------------------------------------
# grid.py               Index grids of the delay tables
# ----------------------------------------------------------------------
import math

from ..errors import VorsaError

RATIO       = 3.0               # largest step between neighbouring entries
LIGHT_RATIO = 2.0               # largest step from a load entry under LIGHT_PF
LIGHT_PF    = 0.010
SLACK       = 1e-9              # relative, so that a step of exactly the ratio passes


def largest_step(low, loads):
    """The largest step allowed from entry low of a slew index or, with loads, of a load index.

    At slow input slews the delay grows as the load to a power near 0.45, so a
    load step of 3 under 10 fF is still read about 7 % low between its entries."""
    return LIGHT_RATIO if loads and low < LIGHT_PF * (1 - SLACK) else RATIO


def rising(index):
    index = tuple(index)
    if not index or any(not math.isfinite(value) or value <= 0 for value in index) or list(index) != sorted(set(index)):
        raise VorsaError(f"index {index} is not rising and positive")
    return index


def check(index, what, loads=False):
    """Refuse an index with a step past the largest allowed; what names it in the message."""
    index = rising(index)
    for low, high in zip(index, index[1:]):
        limit = largest_step(low, loads)
        if high / low > limit * (1 + SLACK):
            light = f" from a load under {LIGHT_PF * 1e3:g} fF" if limit == LIGHT_RATIO else ""
            raise VorsaError(f"{what}: the step from {low:g} to {high:g} is a factor of {high / low:.4g}, "
                             f"past the {limit:g} allowed{light}")
    return index


def refined(index, loads=False):
    """The index with geometric entries added wherever a step is past the largest allowed.

    Every given entry is kept. A step that starts under LIGHT_PF on a load index
    is divided as a whole by LIGHT_RATIO."""
    index = rising(index)
    entries = [index[0]]
    for value in index[1:]:
        low = entries[-1]
        limit = largest_step(low, loads)
        steps = math.ceil(math.log(value / low) / math.log(limit) - SLACK)
        entries += [round(low * (value / low) ** (step / steps), 6) for step in range(1, steps)]
        entries.append(value)
    return tuple(entries)
