#!/usr/bin/env python3
"""Phase noise at the output by source, from bench model's noise_spectra.csv (writes a PNG)."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import noise  # noqa: E402

LABELS = {"vco": "QVCO", "pump": "pump", "pfd": "detector and replica", "div": "dividers",
          "filter": "filter resistors", "bias": "bias"}


def main(run, png, title):
    spectra = noise.read_spectra(Path(run) / "noise_spectra.csv")
    f = spectra["frequency_hz"]
    figure, axes = plt.subplots(figsize=(6, 4))
    axes.semilogx(f, spectra["free_running_vco_dbc"], color="grey", linestyle="--",
                  linewidth=0.8, label="QVCO free-running")
    for source, label in LABELS.items():
        axes.semilogx(f, spectra[f"{source}_dbc"], linewidth=0.9, label=label)
    axes.semilogx(f, spectra["total_dbc"], color="black", linewidth=1.4, label="total")
    axes.set_xlabel("offset from 2.5 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(max(spectra["total_dbc"].max() + 10, -60) - 90,
                  max(spectra["total_dbc"].max() + 10, -60))
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=7)
    figure.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_phase_noise.py RUN_FOLDER OUT.png TITLE")
    try:
        main(*sys.argv[1:])
    except noise.NoiseError as error:
        raise SystemExit(f"plot_phase_noise: {error}")
