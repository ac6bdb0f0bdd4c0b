#!/usr/bin/env python3
"""Specification table of the datasheet, from a signoff run's spec/values.csv and the locked limits."""

import argparse
import csv
import io
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = "<!-- specification table: generated, do not edit -->"
END = "<!-- end of specification table -->"
HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "extracted", "configured")

# where each bench's figures come from
SOURCES = {
    "loop": "schematic, array extracted",
    "vco": "schematic, array extracted",
    "iq": "schematic, array extracted",
    "duty": "schematic, array extracted",
    "model": "model",
    "logic": "RTL",
    "flow": "flow",
}

# short names of the rows; a row not listed here shows its figure's name
TITLES = {
    "lock_typical": "lock spread, last ten cycles",
    "lock": "lock spread, last ten cycles",
    "lock_step": "starting edge error",
    "lock_ratio": "output cycles per reference cycle",
    "lock_correction": "error removed in ten cycles",
    "model_agreement": "model against transistors, share of the step",
    "power": "power, four phases into 100 fF",
    "bandwidth": "closed-loop bandwidth",
    "phase_margin": "phase margin",
    "ref_spur": "reference spur",
    "cold_lock": "cold lock from reset",
    "relock": "relock from standby",
    "jitter": "random jitter, 10 kHz to 39 MHz, estimate",
    "jitter_stretch": "random jitter, 10 kHz to 39 MHz, estimate",
    "logic_bench": "failed checks of the logic's bench",
    "logic_cases": "cases of the logic's bench",
    "logic_reset": "unknown outputs after reset",
    "range_low": "lowest frequency",
    "range_high": "highest frequency",
    "band_overlap": "smallest band overlap",
    "iq_order": "Q lag behind I before trim",
    "iq_phase": "I/Q phase error after trim, 3 sigma",
    "duty": "duty cycle error, 3 sigma",
    "setup_slack": "setup slack",
    "hold_slack": "hold slack",
    "route_violations": "routing violations",
}


class TableError(Exception):
    """Input that cannot give a trustworthy table."""


def read_limits(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from error
    corners = [corner["name"] for corner in data.get("corner", [])]
    rows = data.get("spec", [])
    if not corners or not rows:
        raise TableError(f"{path} holds no corners or no [[spec]] rows")
    for row in rows:
        if "min" not in row and "max" not in row:
            raise TableError(f"row {row.get('name')} has no limit")
        bench = row["figure"].split(".", 1)[0]
        if bench not in SOURCES:
            raise TableError(f"row {row['name']}: no source known for bench {bench}")
    return corners, rows


def read_values(text):
    """{row: {where: [values]}} with each row's unit, from the text of a values.csv."""
    reader = csv.reader(io.StringIO(text))
    lines = list(reader)
    if not lines or lines[0] != HEADER:
        raise TableError(f"values.csv must begin with {','.join(HEADER)}")
    values, units = {}, {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise TableError(f"values.csv line {number}: {len(line)} fields, not {len(HEADER)}")
        row, where, value, unit, netlist = (field.strip() for field in line)
        if not row or not where:
            raise TableError(f"values.csv line {number}: no row or place")
        if netlist not in NETLISTS:
            raise TableError(f"values.csv line {number}: unknown netlist '{netlist}'")
        try:
            number_value = float(value)
        except ValueError as error:
            raise TableError(f"values.csv line {number}: '{value}' is not a number") from error
        if not math.isfinite(number_value):
            raise TableError(f"values.csv line {number}: '{value}' is not finite")
        if units.setdefault(row, unit) != unit:
            raise TableError(f"values.csv line {number}: row {row} in {unit}, elsewhere {units[row]}")
        values.setdefault(row, {}).setdefault(where, []).append(number_value)
    return values, units


def margin(value, row):
    """Distance inside the nearer limit (negative outside)."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides)


def places(row, corner):
    """The places a corner's figure must come from: the corner, each point of its 'at', or the
    corner's mismatch statistic, which signoff writes as its two ends about the mean."""
    at = row.get("at", {})
    if "samples" in row:
        if at:
            raise TableError(f"row {row['name']}: 'at' with samples is not known here")
        return [f"{corner}, {row.get('statistic', 'every sample')} of {row['samples']} samples"]
    if not at:
        return [corner]
    if list(at) != ["temp"]:
        raise TableError(f"row {row['name']}: only 'at' over temp is known here")
    return [f"{corner} temp={temp}" for temp in at["temp"]]


def judge(row, corner, found):
    """(worst value, met) at one corner, or None where any of its places has no value."""
    readings = []
    for place in places(row, corner):
        if not found.get(place):
            return None
        readings += found[place]
    worst = min(readings, key=lambda value: margin(value, row))
    return worst, margin(worst, row) >= 0


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def figure_text(value, row):
    """Four significant digits, or more until the rounding is a tenth of the margin at most."""
    limits = [row[key] for key in ("min", "max") if key in row]
    for digits in range(4, 9):
        text = f"{value:.{digits}g}"
        if value in limits:
            return text
        rounded = float(text)
        if rounded not in limits and abs(rounded - value) <= 0.1 * abs(margin(value, row)):
            return text
    return text


def cell(row, corner, corners_held, found):
    if corner not in corners_held:
        return "not held"
    verdict = judge(row, corner, found)
    if verdict is None:
        return "not measured"
    value, met = verdict
    return f"{figure_text(value, row)}, {'met' if met else 'not met'}"


def table(corners, rows, values, units, run):
    lines = [f"Generated by `scripts/datasheet_table.py` (`make datasheet`) from the `spec/values.csv` "
             f"of {run}, with the locked limits. Do not edit by hand.", "",
             "| row | figure | limit | " + " | ".join(corners) + " | source | bench |",
             "|---|---|---|" + "---|" * len(corners) + "---|---|"]
    for row in rows:
        name = row["name"]
        found = values.get(name, {})
        if name in units and units[name] != row.get("unit", ""):
            raise TableError(f"row {name} is in '{units[name]}' in values.csv, "
                             f"'{row.get('unit', '')}' in the limits")
        held = row.get("corners", corners)
        bench = row["figure"].split(".", 1)[0]
        label = f"`{name}`" + (" (stretch)" if row.get("stretch") else "")
        cells = [cell(row, corner, held, found) for corner in corners]
        title = TITLES.get(name, row["figure"])
        lines.append("| " + " | ".join([label, title, limit_text(row)] + cells
                                       + [SOURCES[bench], f"`{bench}`"]) + " |")
    unknown = sorted(set(values) - {row["name"] for row in rows})
    if unknown:
        raise TableError(f"values.csv holds rows that the limits do not: {unknown}")
    return lines


def insert(document, lines):
    """The document with lines between its two marker lines."""
    text = document.splitlines()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise TableError("the datasheet must hold each marker line exactly once")
    first, last = text.index(BEGIN), text.index(END)
    if last < first:
        raise TableError("the end marker comes before the begin marker")
    return "\n".join(text[:first + 1] + lines + text[last:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, help="spec/values.csv of a signoff run")
    parser.add_argument("--run", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff" / "wolquad.limits.toml")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "datasheet.md")
    args = parser.parse_args(argv)
    try:
        if not args.run.strip():
            raise TableError("--run must name the run")
        corners, rows = read_limits(args.limits)
        try:
            text = args.values.read_text()
        except OSError as error:
            raise TableError(f"{args.values}: {error}") from error
        values, units = read_values(text)
        try:
            document = args.doc.read_text()
        except OSError as error:
            raise TableError(f"{args.doc}: {error}") from error
        args.doc.write_text(insert(document, table(corners, rows, values, units, args.run)))
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
