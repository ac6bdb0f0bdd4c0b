#!/usr/bin/env python3
"""Fold the parallel transistor fingers of an extracted netlist into one instance each."""

# Magic writes every finger of a transistor as its own instance, which puts about 350 BSIM4
# instances into the extracted qvco_array against about 40 in its schematic and doubles the
# loop's simulation time. Fingers with the same terminals, bulk, model, length and width are
# folded into one instance with m equal to their count. Drain and source are summed node by
# node, because Magic draws alternate fingers with the two swapped, so each folded area and
# perimeter stays on the net that it loads. Each folded transistor and each resistor takes the
# name of the schematic device on the same nets, so probes and the noise budget see the
# schematic's names. Capacitors and MIMs pass unchanged.

import argparse
import sys
from collections import OrderedDict
from pathlib import Path

TRANSISTORS = ("sky130_fd_pr__nfet_", "sky130_fd_pr__pfet_")
RESISTORS = ("sky130_fd_pr__res_",)
JUNCTION = ("ad", "as", "pd", "ps")


class FoldError(Exception):
    pass


def parse_transistor(fields, number):
    if len(fields) < 8:
        raise FoldError(f"line {number}: a transistor needs four nodes, a model and l, w")
    name, drain, gate, source, bulk, model = fields[:6]
    params = {}
    for field in fields[6:]:
        key, sep, value = field.partition("=")
        if not sep or not value:
            raise FoldError(f"line {number}: cannot read parameter '{field}'")
        try:
            params[key.lower()] = float(value)
        except ValueError:
            raise FoldError(f"line {number}: parameter '{field}' is not a number") from None
    missing = [key for key in ("l", "w") + JUNCTION if key not in params]
    if missing:
        raise FoldError(f"line {number}: {name} has no {', '.join(missing)}")
    extra = set(params) - {"l", "w", *JUNCTION}
    if extra:
        raise FoldError(f"line {number}: {name} has parameters {sorted(extra)} that folding "
                        "would not carry")
    return {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": model, **params}


def folded_line(fingers):
    first = fingers[0]
    count = len(fingers)
    drain, source = first["drain"], first["source"]
    if drain == source:
        sums = {key: sum(f[key] for f in fingers) for key in JUNCTION}
    else:
        flipped = [f["drain"] != drain for f in fingers]
        sums = {
            "ad": sum(f["as"] if flip else f["ad"] for f, flip in zip(fingers, flipped)),
            "as": sum(f["ad"] if flip else f["as"] for f, flip in zip(fingers, flipped)),
            "pd": sum(f["ps"] if flip else f["pd"] for f, flip in zip(fingers, flipped)),
            "ps": sum(f["pd"] if flip else f["ps"] for f, flip in zip(fingers, flipped)),
        }
    junction = " ".join(f"{key}={sums[key] / count:.6g}" for key in JUNCTION)
    return (f"{first['name']} {drain} {first['gate']} {source} {first['bulk']} {first['model']} "
            f"l={first['l']:.6g} w={first['w']:.6g} m={count} {junction}")


def transistor_key(drain, gate, source, bulk, model):
    return ("transistor", frozenset((drain, source)), gate, bulk, model)


def resistor_key(fields):
    return ("resistor", frozenset(fields[1:3]), fields[3])


def schematic_names(text):
    """Schematic device names by their nets; a key that two devices share maps to None."""
    names = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 5 or fields[0][0] not in "Xx":
            continue
        if len(fields) > 5 and fields[5].startswith(TRANSISTORS):
            key = transistor_key(*fields[1:6])
        elif fields[4].startswith(RESISTORS):
            key = resistor_key(fields)
        else:
            continue
        names[key] = None if key in names else fields[0]
    return names


def schematic_name(names, key, what):
    if key not in names:
        raise FoldError(f"{what} matches no device of the schematic")
    if names[key] is None:
        raise FoldError(f"{what} matches two devices of the schematic")
    return names[key]


def fold(text, schematic):
    lines = text.splitlines()
    subckts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(subckts) != 1:
        raise FoldError(f"expected one .subckt, found {len(subckts)}")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise FoldError("the netlist has no .ends")

    names = schematic_names(schematic)
    kept, groups = [], OrderedDict()
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if fields and fields[0][0] in "Xx" and len(fields) > 5 and fields[5].startswith(TRANSISTORS):
            finger = parse_transistor(fields, number)
            key = (frozenset((finger["drain"], finger["source"])), finger["gate"],
                   finger["bulk"], finger["model"], finger["l"], finger["w"])
            groups.setdefault(key, []).append(finger)
        elif fields and fields[0][0] in "Xx" and len(fields) > 4 and fields[4].startswith(RESISTORS):
            name = schematic_name(names, resistor_key(fields), f"line {number}: resistor {fields[0]}")
            kept.append(" ".join([name] + fields[1:]))
        else:
            kept.append(line)
    if not groups:
        raise FoldError("the netlist has no transistor")

    start = next(index for index, line in enumerate(kept) if line.lower().startswith(".subckt"))
    folded, taken = [], set()
    for fingers in groups.values():
        first = fingers[0]
        key = transistor_key(first["drain"], first["gate"], first["source"], first["bulk"],
                             first["model"])
        first["name"] = schematic_name(names, key, f"transistor {first['name']}")
        if first["name"] in taken:
            raise FoldError(f"two folded transistors take the name {first['name']}")
        taken.add(first["name"])
        folded.append(folded_line(fingers))
    count = sum(len(fingers) for fingers in groups.values())
    header = f"* {count} transistor fingers folded into {len(folded)} instances by scripts/fold_fingers.py"
    return "\n".join(kept[:start + 1] + [header] + folded + kept[start + 1:]) + "\n", count, len(folded)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=Path, help="netlist written by signoff extract")
    parser.add_argument("schematic", type=Path, help="the block's schematic, for device names")
    parser.add_argument("folded", type=Path, help="netlist to write")
    args = parser.parse_args(argv)
    try:
        text, fingers, instances = fold(args.extracted.read_text(), args.schematic.read_text())
    except (OSError, FoldError) as error:
        print(f"fold_fingers: {error}", file=sys.stderr)
        return 1
    args.folded.parent.mkdir(parents=True, exist_ok=True)
    args.folded.write_text(text)
    print(f"{args.folded}: {fingers} fingers folded into {instances} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
