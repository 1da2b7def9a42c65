# ----------------------------------------------------------------------
# logic.py              Liberty functions and the arcs they give
# ----------------------------------------------------------------------
import itertools
import re
from dataclasses import dataclass

from ..errors import VorsaError

TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|([01])|(\S))")


class Function:
    """A Liberty Boolean function: ! and postfix ' invert, then ^ is XOR, then
    & * and juxtaposition are AND, then | + OR."""

    def __init__(self, text):
        self.text = text
        self.tokens = [match for match in TOKEN.findall(text) if any(match)]
        self.at = 0
        try:
            self.tree = self.either()
        except IndexError:
            raise VorsaError(f"function {text!r} ends too early") from None
        if self.at != len(self.tokens):
            raise VorsaError(f"function {text!r}: unexpected {''.join(self.tokens[self.at])!r}")
        self.names = sorted(set(self._names(self.tree)))

    def _peek(self):
        return self.tokens[self.at] if self.at < len(self.tokens) else ("", "", "")

    def _symbol(self, *symbols):
        if self._peek()[2] in symbols:
            self.at += 1
            return True
        return False

    def either(self):
        tree = self.both()
        while self._symbol("|", "+"):
            tree = ("or", tree, self.both())
        return tree

    def both(self):
        tree = self.exclusive()
        while True:
            if self._symbol("&", "*"):
                tree = ("and", tree, self.exclusive())
            elif self._peek()[0] or self._peek()[1] or self._peek()[2] in ("(", "!"):
                tree = ("and", tree, self.exclusive())
            else:
                return tree

    def exclusive(self):
        tree = self.unary()
        while self._symbol("^"):
            tree = ("xor", tree, self.unary())
        return tree

    def unary(self):
        if self._symbol("!"):
            return ("not", self.unary())
        name, constant, symbol = self.tokens[self.at]
        self.at += 1
        if name:
            tree = ("pin", name)
        elif constant:
            tree = ("constant", int(constant))
        elif symbol == "(":
            tree = self.either()
            if not self._symbol(")"):
                raise VorsaError(f"function {self.text!r}: missing )")
        else:
            raise VorsaError(f"function {self.text!r}: unexpected {symbol!r}")
        while self._symbol("'"):
            tree = ("not", tree)
        return tree

    def _names(self, tree):
        if tree[0] == "pin":
            yield tree[1]
        elif tree[0] != "constant":
            for branch in tree[1:]:
                yield from self._names(branch)

    def value(self, levels):
        return self._value(self.tree, levels)

    def _value(self, tree, levels):
        kind = tree[0]
        if kind == "pin":
            if tree[1] not in levels:
                raise VorsaError(f"function {self.text!r} needs pin {tree[1]}")
            return int(levels[tree[1]])
        if kind == "constant":
            return tree[1]
        if kind == "not":
            return 1 - self._value(tree[1], levels)
        left, right = self._value(tree[1], levels), self._value(tree[2], levels)
        return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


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
