# ----------------------------------------------------------------------
# logic.py              Arcs of Liberty functions
# ----------------------------------------------------------------------
import itertools
from dataclasses import dataclass

from ..errors import VorsaError
from ..function import Function


@dataclass(frozen=True)
class Arc:
    """One input to one output, with the side input levels that let it through."""
    pin: str
    related: str
    sense: str                     # positive_unate, negative_unate
    sides: tuple                   # ((pin, level), ...) for each allowed side state

    def output_rises(self, input_rises):
        return input_rises == (self.sense == "positive_unate")


def arcs(inputs, outputs):
    """Arcs of a combinational cell: inputs in order, outputs as {pin: function}."""
    found = []
    for pin, text in outputs.items():
        function = Function(text)
        unknown = [name for name in function.names if name not in inputs]
        if unknown:
            raise VorsaError(f"function of {pin} names {', '.join(unknown)}, which are no inputs "
                             f"(a state of the cell, which the characteriser does not handle yet)")
        for related in inputs:
            others = [name for name in inputs if name != related]
            states = {"positive_unate": [], "negative_unate": []}
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                low, high = function.value(side | {related: 0}), function.value(side | {related: 1})
                if low != high:
                    states["positive_unate" if high else "negative_unate"].append(tuple(side.items()))
            for sense, sides in states.items():
                if sides:
                    found.append(Arc(pin, related, sense, tuple(sides)))
    return found
