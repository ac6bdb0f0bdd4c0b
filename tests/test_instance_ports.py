import ast
import re
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
CHECKED = ("pfd", "div16_tspc", "pll")
INSTANCE = re.compile(r"^x\S+\s+(.*)\s+(" + "|".join(CHECKED) + r")\s*$", re.IGNORECASE)


def spice_lines(text):
    """Lines with '+' continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def subckt_ports(path):
    ports = {}
    for line in spice_lines(path.read_text()):
        words = line.split()
        if words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    return ports


def python_strings(path):
    tree = ast.parse(path.read_text())
    return [node.value for node in ast.walk(tree)
            if isinstance(node, ast.Constant) and isinstance(node.value, str)]


def instances():
    found = []
    for pattern in ("spice/*.spice", "model/standin/*.spice", "benches/*.sp", "model/*.sp"):
        for path in sorted(REPO.glob(pattern)):
            found += [(path, line) for line in spice_lines(path.read_text())]
    for pattern in ("model/*.py", "benches/*.py", "wolquad/*.py"):
        for path in sorted(REPO.glob(pattern)):
            found += [(path, text.strip()) for text in python_strings(path)]
    return [(path, match.group(2), match.group(1).split())
            for path, line in found if (match := INSTANCE.match(line))]


PORTS = {
    "pfd": "ref fdiv rst up upb dn dnb rst_logic rst_div ref_late vdd vss",
    "div16_tspc": "in rst out win out_logic vdd vss",
}


@pytest.mark.parametrize("name", sorted(PORTS))
def test_transistor_and_standin_ports_agree(name):
    assert subckt_ports(REPO / "spice" / f"{name}.spice")[name] == PORTS[name].split()
    assert subckt_ports(REPO / "model" / "standin" / f"{name}.spice")[name] == PORTS[name].split()


def test_pll_adds_the_logic_outputs_after_iq_cmp():
    ports = subckt_ports(REPO / "spice" / "pll.spice")["pll"]
    assert ports[ports.index("iq_cmp"):] == ["iq_cmp", "fdiv_logic", "ref_late", "vtune", "vdd",
                                            "vss"]


def test_every_instance_has_the_full_port_list():
    ports = {"pll": subckt_ports(REPO / "spice" / "pll.spice")["pll"]}
    ports.update({name: PORTS[name].split() for name in PORTS})
    seen = instances()
    assert {name for _, name, _ in seen} == set(CHECKED)
    wrong = [f"{path.relative_to(REPO)}: {name} with {len(nodes)} nodes"
             for path, name, nodes in seen if len(nodes) != len(ports[name])]
    assert not wrong


def test_a_short_instance_is_caught(tmp_path):
    line = "xpfd ref fdiv rst up upb dn dnb vdd vss pfd"
    match = INSTANCE.match(spice_lines(line)[0])
    assert match and len(match.group(1).split()) != len(PORTS["pfd"].split())
