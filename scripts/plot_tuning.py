#!/usr/bin/env python3
"""Tuning curves from a vco bench log (writes a PNG)."""

import re
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LINE = re.compile(r"^band (\d+) vtune ([\d.]+) start (iahead|qahead) f_ghz ([\d.eE+-]+)")


def read_bands(log):
    """Frequency of every band at each vtune. The bench reads 0.85 V after the start with Q
    ahead has turned round; a log that has both starts at one point gives the I-ahead one."""
    found = defaultdict(dict)
    for line in Path(log).read_text().splitlines():
        match = LINE.match(line.strip())
        if match:
            band, vtune, start, f = int(match[1]), float(match[2]), match[3], float(match[4])
            if (vtune, start) in found[band]:
                raise SystemExit(f"{log}: band {band} at {vtune} V from a start with {start} twice")
            found[band][vtune, start] = f
    curves = {band: {vtune: points.get((vtune, "iahead"), points.get((vtune, "qahead")))
                     for vtune, _ in points} for band, points in found.items()}
    if len(curves) != 16 or any(len(points) != 3 for points in curves.values()):
        raise SystemExit(f"{log}: expected 16 bands at three vtune points, found {dict(curves)}")
    return curves


def main(log, png, title):
    curves = read_bands(log)
    figure, axes = plt.subplots(figsize=(6, 4))
    for band in sorted(curves):
        points = sorted(curves[band].items())
        axes.plot([v for v, _ in points], [f for _, f in points], ".-", linewidth=0.8)
    axes.axhspan(2.44, 2.56, color="grey", alpha=0.15, label="2.44 to 2.56 GHz")
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title)
    axes.legend(loc="lower right")
    figure.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_tuning.py RUN_LOG PNG TITLE")
    main(*sys.argv[1:])
