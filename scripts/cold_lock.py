#!/usr/bin/env python3
"""Cold lock of the logic in d_cosim around the phase-domain model, with its plot."""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import fit, lock_runs  # noqa: E402
from wolquad import measure  # noqa: E402

PARAMS = ROOT / "model" / "params_tt.json"


def cold_lock(params, folder):
    """Bench model's cold lock run, with its waveforms kept for the plot."""
    deck, notes = lock_runs.deck_params(params, params["ref_replica_s"],
                                        lock_runs.standby_droop(params["droop_v_per_s"]))
    waves, parts = lock_runs.cold_lock_run(deck, folder)
    return deck, notes, waves, parts


def plot(deck, waves, parts, png):
    vdd = deck["vdd_v"]
    t = waves["time"]
    ref_edges = measure.crossings(t, waves["ref"], vdd / 2)
    releases = measure.crossings(t, waves["div_rst"], vdd / 2, "fall")
    div_edges = measure.crossings(t, waves["fdiv"], vdd / 2)
    div_edges = div_edges[div_edges > releases[-1]]
    # the detector compares fdiv with ref_late, the reference after its replica
    errors = measure.edge_errors(ref_edges, div_edges) - deck["ref_replica_s"]

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 5.5), sharex=True)
    top.plot(t * 1e6, waves["vtune"], linewidth=0.8)
    top.set_ylabel("vtune (V)")
    top.set_title("wolquad cold lock, logic in d_cosim, model at tt")
    middle.step(t * 1e6, np.round(waves["band"]), where="post", label="band")
    middle.step(t * 1e6, np.round(waves["trim"]), where="post", label="trim")
    middle.plot(t * 1e6, 16 * waves["lock"] / vdd, linewidth=0.8, label="lock")
    middle.set_ylabel("code")
    middle.legend(loc="upper right", fontsize=7)
    bottom.plot(div_edges[:len(errors)] * 1e6, errors * 1e12, ".", markersize=2)
    bottom.axhline(0, color="grey", linewidth=0.5)
    bottom.axvline((lock_runs.RESET_RELEASE + parts["lock_s"]) * 1e6, color="grey",
                   linestyle="--", linewidth=0.8)
    bottom.set_ylabel("fdiv - ref_late (ps)")
    bottom.set_ylim(-1000, 1000)
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(PARAMS), help="fitted parameters (JSON)")
    parser.add_argument("--folder", default=str(ROOT / "build" / "cold_lock"))
    parser.add_argument("--plot", help="PNG to write")
    args = parser.parse_args(argv)

    try:
        params = fit.load_params(args.params)
        deck, notes, waves, parts = cold_lock(params, Path(args.folder))
    except (fit.FitError, lock_runs.LockRunError, measure.MeasureError) as error:
        raise SystemExit(f"cold_lock: {error}")
    for note in notes:
        print(note)
    print(f"cold_lock_us = {parts['lock_s'] * 1e6:.3f}")
    print(f"flag_us = {parts['flag_s'] * 1e6:.3f}")
    print(f"settled_us = {parts['settled_s'] * 1e6:.3f}")
    print(f"final_error_ps = {(parts['final_error_s'] - deck['ref_replica_s']) * 1e12:+.1f} "
          "(fdiv against ref_late)")
    print(f"band = {parts['band']}, trim = {parts['trim']}, icode = {parts['icode']}")
    if args.plot:
        plot(deck, waves, parts, args.plot)
        print(f"plot written to {args.plot}")


if __name__ == "__main__":
    main()
