# ----------------------------------------------------------------------
# function.py           Liberty Boolean functions
# ----------------------------------------------------------------------
import re

from .errors import VorsaError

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
