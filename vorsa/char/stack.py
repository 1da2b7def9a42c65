# ----------------------------------------------------------------------
# stack.py              Output edges that pass through a series stack
# ----------------------------------------------------------------------
import re

from ..errors import VorsaError
from ..files import read_text

KINDS = {"nmos": "fall", "pmos": "rise"}


def devices(path, name):
    """[(kind, drain, gate, source)] of every MOS device in .subckt name, and its ports."""
    text = re.sub(r"\n\+", " ", read_text(path))
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)\n(.*?)^\.ends\b", text, re.I | re.M | re.S)
    if not match:
        raise VorsaError(f"{path}: no .subckt {name} with its .ends")
    ports = tuple(word for word in match.group(1).split() if "=" not in word and word.lower() != "params:")
    defined = {found.lower() for found in re.findall(r"^\.subckt\s+(\S+)", text, re.I | re.M)}
    found = []
    for number, line in enumerate(match.group(2).splitlines(), 1):
        words = line.split()
        if not words or words[0][0] in "*$" or words[0][0].lower() not in "mx":
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if not plain:
            raise VorsaError(f"{path}: {words[0]} names no model")
        model, nets = plain[-1].lower(), plain[:-1]
        if model in defined:
            raise VorsaError(f"{path}: {words[0]} is an instance of {plain[-1]}, and a nested "
                             f"subcircuit hides its stacks")
        kind = next((kind for kind in KINDS if kind in model), None)
        if kind is None:
            continue
        if len(nets) != 4:
            raise VorsaError(f"{path}: MOS device {words[0]} has {len(nets)} nets, not drain, gate, source and bulk")
        drain, gate, source, _ = nets
        found.append((kind, drain, gate, source))
    return found, ports


def stacked(path, name, inputs):
    """The output edges ("rise", "fall") that pass through two or more devices in series.

    A node between two devices of one kind, with no gate and no port on it, lies
    in a series stack: a PMOS stack slows rising outputs and an NMOS stack falling
    ones. Where a gate sits on an internal node the cell has stages, and the
    edge that reaches a stack is not traced, so a stack of either kind counts
    for both edges."""
    found, ports = devices(path, name)
    if not found:
        return frozenset()
    terminals = {}
    gates = set()
    for kind, drain, gate, source in found:
        gates.add(gate)
        for net in (drain, source):
            terminals.setdefault(net, []).append(kind)
    inner = {kinds[0] for net, kinds in terminals.items()
             if net not in ports and net not in gates and len(kinds) >= 2 and len(set(kinds)) == 1}
    if not inner:
        return frozenset()
    staged = any(gate not in inputs for gate in gates)
    return frozenset(KINDS.values()) if staged else frozenset(KINDS[kind] for kind in inner)
