"""Node names of a flattened SPICE hierarchy, as ngspice names them."""

import re

from model import fit

# nodes of each primitive element, by its first letter
PRIMITIVE_NODES = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "m": 4, "q": 3,
                   "e": 4, "g": 4, "f": 2, "h": 2, "k": 0}
GLOBAL = {"0", "gnd"}


def logical_lines(text):
    """Lines with continuations joined, comments dropped, lowercased as ngspice reads them."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise fit.FitError(f"continuation line with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [re.sub(r"\s*=\s*", "=", line).lower() for line in lines]


def subckt_definitions(text):
    """Every .subckt in text: name to (ports, element lines)."""
    definitions, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise fit.FitError(f".subckt {words[1]} inside .subckt {current}")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            definitions[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise fit.FitError(".ends without .subckt")
            current = None
        elif current is not None and not words[0].startswith("."):
            definitions[current][1].append(words)
    if current is not None:
        raise fit.FitError(f".subckt {current} has no .ends")
    return definitions


def element_nodes(words):
    """Nodes and, for a subckt instance, the subckt name of one element line."""
    kind = words[0][0]
    if kind == "x":
        names = [word for word in words[1:] if "=" not in word]
        if len(names) < 2:
            raise fit.FitError(f"instance without nodes or subckt: {' '.join(words)}")
        return names[:-1], names[-1]
    if kind not in PRIMITIVE_NODES:
        raise fit.FitError(f"unknown element {words[0]}")
    count = PRIMITIVE_NODES[kind]
    if len(words) < count + 1:
        raise fit.FitError(f"element with too few nodes: {' '.join(words)}")
    return words[1:count + 1], None


def internal_nodes(definitions, subckt, prefix):
    """Hierarchical names of every node inside an instance of subckt, its ports excepted.

    Instances of subckts that are not in definitions (the kit's devices) are leaves.
    """
    if subckt not in definitions:
        raise fit.FitError(f"subckt {subckt} is not defined")
    ports, elements = definitions[subckt]
    nodes = []
    for words in elements:
        names, child = element_nodes(words)
        for name in names:
            if name not in ports and name not in GLOBAL and f"{prefix}.{name}" not in nodes:
                nodes.append(f"{prefix}.{name}")
        if child in definitions:
            nodes += [node for node in internal_nodes(definitions, child, f"{prefix}.{words[0]}")
                      if node not in nodes]
    return nodes
