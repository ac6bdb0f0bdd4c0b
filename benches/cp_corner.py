#!/usr/bin/env python3
"""Run a stand-alone block testbench at one corner: cp_corner.py DECK CORNER [WORKDIR] [--vdd V] [--temp C]."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path


# process, supply, temperature, resistor and capacitor corner
CORNERS = {
    "tt": ("tt", 1.8, 27, "typical", "typical"),
    "ss_hot": ("ss", 1.71, 125, "high", "high"),
    "ss_cold": ("ss", 1.71, -40, "high", "high"),
    "ff_cold": ("ff", 1.89, -40, "low", "low"),
    "ff_hot": ("ff", 1.89, 125, "low", "low"),
}

STARTUP = Path(__file__).resolve().parent / ".spiceinit"
HSA_NOTE = re.compile(r"Compatibility modes selected:\s*hs\s+a\b")

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$")
FATAL = re.compile(r"Timestep too small|simulation\(s\) aborted|no convergence|singular matrix"
                   r"|error|failed|could not find", re.IGNORECASE)


class BenchError(RuntimeError):
    """A deck that can't be set up or a run that can't be judged."""


def kit_library():
    """The kit's combined library folder, under PDK_ROOT."""
    if "PDK_ROOT" not in os.environ:
        raise BenchError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"


def process_library(process, res, cap, kit=None):
    """The kit's own .lib section for a process, with its resistor and capacitor files."""
    kit = kit_library() if kit is None else kit
    parameter = {"typical": "nom"}
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {kit}/continuous/parameters_fet_{process}.spice",
        f".include {kit}/continuous/parameters_res_{parameter.get(res, res)}.spice",
        f".include {kit}/continuous/parameters_cap_{parameter.get(cap, cap)}.spice",
    ]
    lines += [f".include {kit}/continuous/models_{name}.spice"
              for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [
        f".include {kit}/corners/{process}.spice",
        f".include {kit}/corners/{process}/specialized_cells.spice",
        f".include {kit}/rescap/res_{res}__cap_{cap}.spice",
        f".include {kit}/rescap/res_{res}__cap_{cap}__lin.spice",
    ]
    return "\n".join(lines) + "\n"


def corner_library(corner):
    """The library of one of the corners above."""
    if corner not in CORNERS:
        raise BenchError(f"unknown corner {corner!r}")
    process, _, _, res, cap = CORNERS[corner]
    return process_library(process, res, cap)


def startup_file(text, root):
    """The benches' start-up file for a run folder elsewhere, its source path pointed at the root."""
    lines = text.splitlines()
    if not any(re.fullmatch(r"\s*set\s+ngbehavior\s*=\s*hsa\s*", line) for line in lines):
        raise BenchError("the start-up file does not set ngbehavior=hsa")
    source = [k for k, line in enumerate(lines) if re.match(r"\s*setcs\s+sourcepath\b", line)]
    if len(source) != 1:
        raise BenchError("the start-up file needs exactly one 'setcs sourcepath' line")
    lines[source[0]] = f"setcs sourcepath = ( $sourcepath '{root}' )"
    return "\n".join(lines) + "\n"


def check_startup(log):
    """ngspice names the compatibility modes that it took from the start-up file."""
    if not HSA_NOTE.search(log):
        raise BenchError("ngspice did not take ngbehavior=hsa from the start-up file")


def corner_deck(text, corner, library, bench_dir, vdd=None, temp=None):
    """Swap the deck's tt .lib line for the corner's library, set vdd and temperature."""
    _, corner_vdd, corner_temp, _, _ = CORNERS[corner]
    vdd = corner_vdd if vdd is None else vdd
    temp = corner_temp if temp is None else temp
    lines = text.splitlines()
    lib = [k for k, line in enumerate(lines) if re.match(r"\s*\.lib\s+\S+\s+tt\s*$", line, re.I)]
    supply = [k for k, line in enumerate(lines) if re.match(r"\s*\.param\s+vdd\s*=", line, re.I)]
    if len(lib) != 1 or len(supply) != 1:
        raise BenchError("the deck needs exactly one '.lib ... tt' line and one '.param vdd=' line")
    if any(re.match(r"\s*\.temp\b", line, re.I) for line in lines):
        raise BenchError("the deck sets its own temperature")

    lines[lib[0]] = f".include {library}\n.temp {temp}"
    lines[supply[0]] = f".param vdd={vdd}"
    for k, line in enumerate(lines):
        match = re.match(r"(\s*\.include\s+)(\.\./\S+)\s*$", line, re.I)
        if match:
            lines[k] = match.group(1) + str((bench_dir / match.group(2)).resolve())
    return "\n".join(lines) + "\n"


def figures(log, temp):
    """Figures printed as 'name = number'; any fatal line or a run at the wrong temperature fails."""
    # The kit's poly resistor model overflows cosh at some Newton trial points of the first
    # operating point at the cold corners, and ngspice recovers by gmin stepping. Only that
    # message is let through, and the decks print their settled values so a false state shows.
    fatal = [line for line in log.splitlines()
             if FATAL.search(line) and not line.lstrip().startswith("Warning:")
             and not re.fullmatch(r"Error: \S+ out of range for cosh", line.strip())]
    if fatal:
        raise BenchError(f"simulation failed: {fatal[0].strip()}")
    temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    if temperatures != {float(temp)}:
        raise BenchError(f"ran at {sorted(temperatures)} C, expected {temp} C")
    found = {}
    for line in log.splitlines():
        if line.startswith("|") and re.search(r"\|\s*\|", line):
            raise BenchError(f"empty cell in a result row: {line.strip()}")
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"unreadable figure: {line.strip()}") from None
        if not math.isfinite(value):
            raise BenchError(f"figure is not a number: {line.strip()}")
        found[match.group(1)] = value
    if not found:
        raise BenchError("no figures printed")
    return found


def run_deck(deck, text, corner, workdir, vdd=None, temp=None):
    """Run a deck's text at a corner in its own folder; the figures and the log."""
    if not STARTUP.is_file():
        raise BenchError(f"no start-up file {STARTUP}")
    workdir.mkdir(parents=True, exist_ok=True)
    root = Path(__file__).resolve().parent.parent
    (workdir / ".spiceinit").write_text(startup_file(STARTUP.read_text(), root))
    library = workdir / "corner.lib"
    library.write_text(corner_library(corner))
    run = workdir / deck.name
    run.write_text(corner_deck(text, corner, library, deck.parent, vdd, temp))
    result = subprocess.run(["ngspice", "-b", run.name], cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / "run.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}")
    check_startup(log)
    return figures(log, CORNERS[corner][2] if temp is None else temp), log


def main(argv):
    parser = argparse.ArgumentParser(prog="cp_corner.py", description=__doc__.strip())
    parser.add_argument("deck")
    parser.add_argument("corner")
    parser.add_argument("workdir", nargs="?")
    parser.add_argument("--vdd", type=float, help="supply in V instead of the corner's")
    parser.add_argument("--temp", type=float, help="temperature in C instead of the corner's")
    args = parser.parse_args(argv[1:])

    deck = Path(args.deck).resolve()
    corner = args.corner
    root = Path(__file__).resolve().parent.parent
    name = f"{deck.stem}_{corner}"
    if args.vdd is not None:
        name += f"_{args.vdd:g}V"
    if args.temp is not None:
        name += f"_{args.temp:g}C"
    workdir = Path(args.workdir) if args.workdir else root / "build" / "benches" / name

    try:
        if corner not in CORNERS:
            raise BenchError(f"unknown corner {corner!r}")
        found, log = run_deck(deck, deck.read_text(), corner, workdir, args.vdd, args.temp)
    except (BenchError, OSError) as error:
        raise SystemExit(f"{deck.name} at {corner}: {error} (log in {workdir})")

    print(f"corner = {corner}")
    print(f"vdd = {CORNERS[corner][1] if args.vdd is None else args.vdd:g}")
    print(f"temp = {CORNERS[corner][2] if args.temp is None else args.temp:g}")
    for line in log.splitlines():
        if line.startswith("|"):
            print(line)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
