#!/usr/bin/env python3
"""Lock transient plot from the loop bench's waveform file (writes a PNG)."""

import importlib.util
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from wolquad import measure  # noqa: E402

# the bench's own list of saved vectors and the names it reads them back under
BENCH = Path(__file__).resolve().parent.parent / "benches" / "loop.py"
spec = importlib.util.spec_from_file_location("loop_bench", BENCH)
loop_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_bench)


def main(run_dir, png):
    run_dir = Path(run_dir)
    waves = measure.read_wrdata(run_dir / "loop_wave.txt", loop_bench.WAVES)
    data = {"time": waves["time"], **{name: waves[wave] for wave, name in zip(loop_bench.WAVES, loop_bench.NAMES)}}
    t = data["time"]
    vdd = float((run_dir / "vdd.txt").read_text())
    ref_edges = measure.crossings(t, data["ref"], vdd / 2)
    div_edges = measure.crossings(t, data["fdiv"], vdd / 2)
    errors = measure.edge_errors(ref_edges, div_edges)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(div_edges[:len(errors)] * 1e6, errors * 1e12, ".-", markersize=3)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("fdiv - ref (ps)")
    top.set_title("wolquad loop on transistors, tt (array extracted)")
    bottom.plot(t * 1e6, data["vtune"], linewidth=0.8)
    bottom.set_ylabel("vtune (V)")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_lock.py RUN_DIR PNG")
    main(sys.argv[1], sys.argv[2])
