#!/usr/bin/env python3
"""Reference-to-divider edge error of a loop run, read from its wrdata file."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wolquad.measure import MeasureError, crossings, edge_errors, read_wrdata, settled_spread  # noqa: E402

VECTORS = ("ref", "fdiv", "vtune", "clk_ip")


def settling_time(ref_edges, errors, band):
    """Time of the reference edge after which every error stays within band of the last one."""
    outside = np.flatnonzero(np.abs(errors - errors[-1]) > band)
    if len(outside) == 0:
        return ref_edges[0]
    if outside[-1] + 1 >= len(errors):
        raise MeasureError("the error never settles")
    return ref_edges[outside[-1] + 1]


def report(path, supply=1.8, last=10, band=10e-12):
    data = read_wrdata(path, VECTORS)
    time = data["time"]
    ref_edges = crossings(time, data["ref"], supply / 2, "rise")
    div_edges = crossings(time, data["fdiv"], supply / 2, "rise")
    errors = edge_errors(ref_edges, div_edges)
    paired = ref_edges[np.searchsorted(ref_edges, div_edges - errors - 1e-15)]

    print(f"run: {path}, {len(time)} time points to {time[-1] * 1e6:.3f} us")
    print(f"first edge error: {errors[0] * 1e12:+.1f} ps at {div_edges[0] * 1e9:.2f} ns")
    print(f"last {last} edge errors (ps):")
    for edge, error in zip(paired[-last:], errors[-last:]):
        print(f"  {edge * 1e9:9.2f} ns  {error * 1e12:+8.2f}")
    spread = settled_spread(errors, last)
    print(f"spread of the last {last}: {spread * 1e12:.2f} ps pp, mean {errors[-last:].mean() * 1e12:+.2f} ps")
    settled = settling_time(paired, errors, band)
    print(f"within {band * 1e12:.0f} ps of the final error from {settled * 1e6:.3f} us")
    print(f"vtune at the end: {data['vtune'][-1]:.4f} V")
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file with time, ref, fdiv, vtune, clk_ip")
    parser.add_argument("--supply", type=float, default=1.8)
    parser.add_argument("--last", type=int, default=10)
    args = parser.parse_args(argv)
    try:
        report(args.data, args.supply, args.last)
    except (MeasureError, OSError) as error:
        sys.exit(f"lock_report: {error}")


if __name__ == "__main__":
    main()
