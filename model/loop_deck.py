#!/usr/bin/env python3
"""Write a loop deck with a chosen set of blocks as transistors and the rest as stand-ins."""

import argparse
import re
import sys
from pathlib import Path

MODEL = Path(__file__).resolve().parent
REPO = MODEL.parent
TEMPLATE = MODEL / "loop_behavioural.sp"
PDK_LIBRARY = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"

BLOCKS = ("bias", "pfd", "cp", "lpf", "qvco", "div2_cml", "div16_tspc", "cml2cmos", "iqsense")

# qvco.spice is the level above its leaves and does not include them
TRANSISTOR_FILES = {
    "qvco": ("qvco", "qvco_core", "qvco_array", "coil"),
}

INCLUDE = re.compile(r"^\.include\s+standin/(\w+)\.spice\s*$")
PATH_LINE = re.compile(r"^(\.include|pre_osdi)\s+(\S+)\s*$")
PARAM = re.compile(r"^\.param\s+(\w+)\s*=")
TRAN = re.compile(r"^\.tran\s")


def transistor_includes(block, spice_dir):
    lines = []
    for name in TRANSISTOR_FILES.get(block, (block,)):
        path = spice_dir / f"{name}.spice"
        if not path.is_file():
            raise FileNotFoundError(f"no transistor netlist {path} for block {block}")
        lines.append(f".include {path}")
    return lines


def build(transistors, header=None, corner="tt", params=None, tran=None, output="loop.txt",
          spice_dir=REPO / "spice"):
    transistors = set(transistors)
    unknown = transistors - set(BLOCKS)
    if unknown:
        raise ValueError(f"unknown blocks: {', '.join(sorted(unknown))}")
    params = dict(params or {})

    lines = []
    for number, line in enumerate(TEMPLATE.read_text().splitlines()):
        if number == 0:
            kind = ", ".join(sorted(transistors)) if transistors else "none"
            lines.append(f"{line}, transistor blocks: {kind}")
            continue

        include = INCLUDE.match(line)
        if include and include.group(1) in transistors:
            lines.extend(transistor_includes(include.group(1), spice_dir))
            continue

        path = PATH_LINE.match(line)
        if path:
            target = (MODEL / path.group(2)).resolve()
            if target.name == "pll.spice" and transistors:
                # the kit goes ahead of the first transistor block
                lines.append(f".include {Path(header).resolve()}" if header
                             else f".lib {PDK_LIBRARY} {corner}")
            lines.append(f"{path.group(1)} {target}")
            continue

        param = PARAM.match(line)
        if param and param.group(1) in params:
            lines.append(f".param {param.group(1)}={params.pop(param.group(1))}")
            continue

        if tran and TRAN.match(line):
            lines.append(f".tran {tran}")
            continue

        if line.startswith("wrdata "):
            line = re.sub(r"^wrdata\s+\S+", f"wrdata {output}", line)

        lines.append(line)

    if params:
        raise ValueError(f"no .param line for: {', '.join(sorted(params))}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--transistors", default="",
                        help="comma-separated blocks taken from spice/: " + ", ".join(BLOCKS))
    parser.add_argument("--header", help="corner header to include instead of the PDK library")
    parser.add_argument("--corner", default="tt", help="PDK library section when no header is given")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                        help="override a .param of the deck, e.g. t_release=2.3n")
    parser.add_argument("--tran", help="replacement .tran arguments, e.g. '2p 1u 0 4p'")
    parser.add_argument("--data", default="loop.txt", help="wrdata output file")
    parser.add_argument("--out", required=True, help="deck to write")
    args = parser.parse_args(argv)

    transistors = [name for name in args.transistors.split(",") if name]
    params = dict(item.split("=", 1) for item in args.param)
    try:
        deck = build(transistors, args.header, args.corner, params, args.tran, args.data)
    except (ValueError, FileNotFoundError) as error:
        sys.exit(f"loop_deck: {error}")
    Path(args.out).write_text(deck)


if __name__ == "__main__":
    main()
