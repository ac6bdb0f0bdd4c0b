#!/usr/bin/env python3
"""Coupling-ratio sweep of the QVCO at tt: I/Q phase error against phase noise."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import fit, noise  # noqa: E402
from wolquad import measure  # noqa: E402

CORE_UNITS = 96
DESIGN_UNITS = 66
RATIOS = (0.3, 0.4, 0.5, 0.6, DESIGN_UNITS / CORE_UNITS, 0.8, 0.9)

# tt lock point of bench model in the CI run on a clean clone of 4b4d81a
LOCK_BAND = 9
LOCK_VTUNE = 0.741

COIL_HENRY = 4e-9
F_NOMINAL = 2.5e9
MISMATCH = 0.01

# coupling pairs and cascodes keep their six fingers and scale in width, the tails and their
# enables scale with the coupling current
SCALED_WIDTH = ("xm_icp", "xm_icn", "xm_qcp", "xm_qcn", "xm_ikp", "xm_ikn", "xm_qkp", "xm_qkn",
                "xm_icen", "xm_qcen")
TAILS = ("xm_ict", "xm_qct")
GEOMETRY = ("w", "ad", "as", "pd", "ps")

PHASE_STOP = 30e-9
PHASE_FROM = 15e-9
PHASE_STEP = 5e-12
SETTLED_DEG = 0.2
OFFSETS = (1e6, 3e6)

# bench model's kicks, so that the design point gives its figures
KICK_SPACING = noise.KICK_SPACING
KICK_SETTLE = noise.KICK_SETTLE

CORNER_FILES = ("parameters_fet_tt.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice",
                "models_global.spice", "models_fet.spice", "models_bjt.spice",
                "models_diodes.spice", "models_resistors.spice", "models_capacitors.spice")
SCHEMATIC_BLOCKS = ("bias", "qvco_core", "div2_cml", "div16_tspc", "cml2cmos")


class SweepError(Exception):
    """A sweep point that could not be built, simulated or read."""


# netlist patch

def coupling_units(ratio):
    units = round(ratio * CORE_UNITS)
    if units < 1:
        raise SweepError(f"ratio {ratio} leaves no tail unit")
    return units


def _scaled(line, factor):
    def scale(match):
        return f"{match.group(1)}={float(match.group(2)) * factor:.6g}"
    for key in GEOMETRY:
        line, count = re.subn(rf"\b({key})=([0-9.eE+-]+)", scale, line, count=1)
        if count != 1:
            raise SweepError(f"no {key}= on line: {line}")
    return line


def patch_array(text, ratio):
    """The extracted array with its coupling tails set to ratio of the core's 96 units."""
    units = coupling_units(ratio)
    factor = units / DESIGN_UNITS
    seen = {name: 0 for name in SCALED_WIDTH + TAILS}
    lines = []
    for line in text.splitlines():
        name = line.split(" ", 1)[0].lower()
        if name in SCALED_WIDTH:
            line = _scaled(line, factor)
            seen[name] += 1
        elif name in TAILS:
            line, count = re.subn(rf"\bm={DESIGN_UNITS}\b", f"m={units}", line)
            if count != 1:
                raise SweepError(f"{name} does not have {DESIGN_UNITS} units: {line}")
            seen[name] += 1
        lines.append(line)
    wrong = {name: count for name, count in seen.items() if count != 1}
    if wrong:
        raise SweepError(f"devices found other than once in the array: {wrong}")
    return "\n".join(lines) + "\n"


# measurements

def _window(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 8:
        raise SweepError("a waveform needs matching time and values of at least 8 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise SweepError("a waveform has a non-finite sample or time that does not increase")
    return t, v


def whole_periods(t, v):
    """Frequency and the span of whole periods between the first and last rising zero crossings."""
    t, v = _window(t, v)
    try:
        rises = measure.crossings(t, v, 0.0, "rise")
    except measure.MeasureError as error:
        raise SweepError(f"no oscillation: {error}") from error
    if len(rises) < 5:
        raise SweepError(f"{len(rises)} rising crossings, fewer than five")
    return (len(rises) - 1) / (rises[-1] - rises[0]), rises[0], rises[-1]


def fundamental(t, v, frequency, start, stop):
    """Complex amplitude of v at frequency over [start, stop] (peak volts), trapezoid rule."""
    t, v = _window(t, v)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 8:
        raise SweepError("too few samples in the window")
    ts, vs = t[inside], v[inside]
    product = vs * np.exp(-2j * np.pi * frequency * ts)
    integral = np.sum((product[1:] + product[:-1]) * np.diff(ts)) / 2
    return 2 * integral / (ts[-1] - ts[0])


def q_lag_deg(t, i_diff, q_diff):
    """Phase by which Q's fundamental lags I's, in degrees in (-180, 180], with the frequency and
    the fundamental's peak swing of each tank, over the whole periods of I."""
    frequency, start, stop = whole_periods(t, i_diff)
    i_wave = fundamental(t, i_diff, frequency, start, stop)
    q_wave = fundamental(t, q_diff, frequency, start, stop)
    if abs(q_wave) < 0.05 * abs(i_wave):
        raise SweepError("the Q tank has no fundamental beside I's")
    lag = math.degrees(np.angle(i_wave / q_wave))
    return {"lag": lag, "frequency": frequency, "swing_i": abs(i_wave), "swing_q": abs(q_wave)}


def settled_lag(t, i_diff, q_diff, begin, end):
    """q_lag_deg over [begin, end], and the change between its halves, which must be small."""
    t, i_diff = _window(t, i_diff)
    _, q_diff = _window(t, q_diff)
    middle = (begin + end) / 2
    parts = []
    for low, high in ((begin, middle), (middle, end), (begin, end)):
        keep = (t >= low) & (t <= high)
        parts.append(q_lag_deg(t[keep], i_diff[keep], q_diff[keep]))
    drift = parts[1]["lag"] - parts[0]["lag"]
    if abs(drift) > SETTLED_DEG:
        raise SweepError(f"the I/Q phase still moves by {drift:.3f} deg between the window's halves")
    return {**parts[2], "drift": drift}


def mismatch_mim_um(fraction, f0=F_NOMINAL, henry=COIL_HENRY):
    """Side of a square MIM from each side of a tank to vss that adds fraction of the
    differential capacitance that the coil resonates at f0 (2 fF/um^2, 0.15 um grown on a side)."""
    c_diff = 1 / ((2 * np.pi * f0) ** 2 * henry)
    c_side = 2 * fraction * c_diff
    return math.sqrt(c_side / 2e-15) - 0.15


# runs

class Corner:
    """tt at 27 C, 1.8 V, as signoff's runs set it up, with the cells of one sweep point."""

    name = "tt"
    vdd = 1.8
    temp = 27.0

    def __init__(self, workdir, netlist):
        self.workdir = workdir
        self.netlist = netlist
        self.header = workdir / "header.spice"


def write_corner(workdir, ratio):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SweepError("PDK_ROOT is not set")
    combined = Path(pdk) / "sky130A" / "libs.tech" / "combined"
    includes = [combined / "continuous" / name for name in CORNER_FILES]
    includes += [combined / "corners" / "tt.spice", combined / "corners" / "tt" / "specialized_cells.spice",
                 combined / "rescap" / "res_typical__cap_typical.spice",
                 combined / "rescap" / "res_typical__cap_typical__lin.spice"]
    missing = [str(path) for path in includes if not path.is_file()]
    if missing:
        raise SweepError(f"kit files missing: {missing}")
    extracted = ROOT / "build" / "extracted" / "qvco_array_folded.spice"
    if not extracted.is_file():
        raise SweepError(f"{extracted} is missing; run make build")

    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text((ROOT / "benches" / ".spiceinit").read_text())
    params = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
              ".param process_mc_factor=1", ".param mismatch_factor=1"]
    header = ["* tt"] + params + [f".include {path}" for path in includes]
    header += [".option seed=1 method=trap", ".temp 27", ".param vdd=1.8"]
    (workdir / "header.spice").write_text("\n".join(header) + "\n")

    cells = [f"* cells of the coupling sweep, coupling ratio {ratio:.4f}",
             patch_array(extracted.read_text(), ratio)]
    cells += [(ROOT / "spice" / f"{block}.spice").read_text() for block in SCHEMATIC_BLOCKS]
    (workdir / "cells.spice").write_text("\n".join(cells))
    return Corner(workdir, workdir / "cells.spice")


def phase_run(corner, band, vtune, side_um):
    """Two loaded QVCOs from one start with I ahead: xa balanced, xb with a MIM from each side of
    its Q tank to vss. Returns the settled figures of each and the QVCO's power of xa."""
    copies = ("xa", "xb")
    lines = noise.qvco_lines(corner, "* wolquad coupling sweep, I/Q phase", band, vtune, copies)
    waves = []
    for copy in copies:
        ip, in_, qp, qn = noise.tank_names(copy)
        lines += [f"i_start_i_{copy} {ip} {in_} pulse(0 {noise.START_KICK:.4g} 20p 20p 20p 60p 1)",
                  f"i_start_q_{copy} {qp} {qn} pulse(0 {noise.START_KICK:.4g} 120p 20p 20p 60p 1)"]
        waves += [ip, in_, qp, qn]
    lines += [f"xc_mis_p xb.qp 0 sky130_fd_pr__cap_mim_m3_1 W={side_um:.4f} L={side_um:.4f}",
              f"xc_mis_n xb.qn 0 sky130_fd_pr__cap_mim_m3_1 W={side_um:.4f} L={side_um:.4f}",
              f"v_rst rst_div 0 pwl(0 {corner.vdd} 2n {corner.vdd} 2.05n 0)"]
    saved = " ".join(f"v({wave})" for wave in waves)
    path = corner.workdir / "phase.txt"
    lines += [f".save {saved} i(v_vco)", ".control", "set num_threads=1", "set wr_vecnames",
              "set wr_singlescale", f"tran 1p {PHASE_STOP:.4e} 0 {PHASE_STEP:.4e}",
              f"wrdata {path} {saved} i(v_vco)", ".endc", ".end"]
    fit.run(corner, "phase", lines)
    try:
        data = measure.read_wrdata(path, waves + ["i(v_vco)"])
    except (OSError, measure.MeasureError) as error:
        raise SweepError(f"phase run: {error}") from error
    if data["time"][-1] < PHASE_STOP * (1 - 1e-6):
        raise SweepError(f"phase run ends at {data['time'][-1]:.4e} s")
    t = data["time"]
    result = {}
    for copy in copies:
        i_diff = data[f"{copy}.ip"] - data[f"{copy}.in"]
        q_diff = data[f"{copy}.qp"] - data[f"{copy}.qn"]
        result[copy] = settled_lag(t, i_diff, q_diff, PHASE_FROM, PHASE_STOP)
    try:
        # both copies share v_vco, so each draws half
        result["power"] = measure.mean_power(t, data["i(v_vco)"], corner.vdd, PHASE_FROM,
                                             PHASE_STOP * 0.999) / 2
    except measure.MeasureError as error:
        raise SweepError(f"power: {error}") from error
    return result


def phase_noise(corner, band, vtune):
    """The QVCO's own free-running phase noise at OFFSETS (dBc/Hz), by model/noise.py's ISF and
    held .noise, with the kicked run's power."""
    run = noise.kick_run(corner, band, vtune)
    isf = noise.sensitivity(run)
    held, _ = noise.held_noise(corner, band, vtune, run)
    samples = run["samples"]
    i_diff = samples[f"{noise.KICKED}.ip"] - samples[f"{noise.KICKED}.in"]
    q_diff = samples[f"{noise.KICKED}.qp"] - samples[f"{noise.KICKED}.qn"]
    at_bias = noise.periodic(isf["bias_theta"], isf["theta"], isf["per_coulomb"])
    groups = noise.vco_phase_noise(at_bias, held, i_diff, q_diff, np.array(OFFSETS))
    total = noise.dbc_per_hz(sum(groups.values()))
    coupling = noise.dbc_per_hz(groups.get("coupling", np.zeros(len(OFFSETS))))
    fom = total[0] - 20 * math.log10(noise.F0 / OFFSETS[0]) + 10 * math.log10(run["power"] / 1e-3)
    return {"pn": [float(x) for x in total], "pn_coupling": float(coupling[0]),
            "fom": fom, "power_kicked": run["power"], "recovery": isf["recovery"]}


def plain(value):
    """value with numpy scalars turned into floats, for JSON."""
    if isinstance(value, dict):
        return {key: plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [plain(item) for item in value]
    if isinstance(value, np.generic):
        return value.item()
    return value


def sweep_point(run_dir, ratio, band, vtune, side_um):
    workdir = run_dir / f"ratio_{ratio:.4f}"
    corner = write_corner(workdir, ratio)
    start = time.monotonic()
    point = {"ratio": ratio, "units": coupling_units(ratio), "band": band, "vtune": vtune,
             "kicks": [noise.KICK_SPACING, noise.KICK_SETTLE]}
    try:
        point["phase"] = phase_run(corner, band, vtune, side_um)
    except (SweepError, fit.FitError, SystemExit) as error:
        point["phase_error"] = str(error)
    try:
        point["noise"] = phase_noise(corner, band, vtune)
    except (SweepError, fit.FitError, SystemExit) as error:
        point["noise_error"] = str(error)
    point["seconds"] = time.monotonic() - start
    point = plain(point)
    (workdir / "point.json").write_text(json.dumps(point, indent=1) + "\n")
    return point


def kept_point(run_dir, ratio, band, vtune):
    """A point that an earlier run of the same settings left in run_dir, or None."""
    path = run_dir / f"ratio_{ratio:.4f}" / "point.json"
    if not path.is_file():
        return None
    try:
        point = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SweepError(f"{path}: {error}") from error
    same = (point.get("units") == coupling_units(ratio) and point.get("band") == band
            and point.get("vtune") == vtune
            and point.get("kicks") == [noise.KICK_SPACING, noise.KICK_SETTLE])
    return point if same else None


# table

def _cell(value, fmt):
    return fmt.format(value) if value is not None else "not run"


def table_rows(points):
    rows = []
    for point in sorted(points, key=lambda point: point["ratio"]):
        phase = point.get("phase")
        estimate = point.get("noise")
        label = f"{point['ratio']:.2f} ({point['units']} units)"
        if point["units"] == DESIGN_UNITS:
            label += ", design"
        if phase:
            balanced, detuned = phase["xa"], phase["xb"]
            cells = [f"{balanced['frequency'] / 1e9:.4f}", f"{balanced['swing_i']:.3f}",
                     f"{balanced['lag'] - 90:+.2f}", f"{detuned['lag'] - 90:+.2f}",
                     f"{detuned['lag'] - balanced['lag']:+.2f}", f"{phase['power'] * 1e3:.2f}"]
        else:
            cells = ["failed"] * 6
        if estimate:
            cells += [f"{estimate['pn'][0]:.1f}", f"{estimate['pn'][1]:.1f}",
                      f"{estimate['pn_coupling']:.1f}", f"{-estimate['fom']:.1f}"]
        else:
            cells += ["not estimated"] * 4
        rows.append("| " + " | ".join([label] + cells) + " |")
    return rows


def failure_notes(points):
    notes = []
    for point in sorted(points, key=lambda point: point["ratio"]):
        if "phase_error" in point:
            notes.append(f"At {point['ratio']:.2f} the phase run failed: {point['phase_error']}.")
        if "noise_error" in point:
            notes.append(f"At {point['ratio']:.2f} the phase-noise estimate failed: "
                         f"{point['noise_error']}.")
    return notes


def write_table(points, path, commit, side_um, band, vtune, seconds):
    spacing, settle = noise.KICK_SPACING, noise.KICK_SETTLE
    head = [
        "# Coupling-ratio sweep",
        "",
        f"Generated by `scripts/coupling_sweep.py` (`make coupling-sweep`) on commit {commit}, at tt "
        f"(1.8 V, 27 C), band {band} at vtune {vtune} V, the lock point of bench `model` at tt in "
        "the CI run on a clean clone of 4b4d81a. Do not edit by hand.",
        "",
        "Each point patches a copy of the extracted array (`build/extracted/qvco_array_folded.spice`) "
        "so that each coupling tail has the given share of the core tail's 96 units, with the "
        "coupling pairs, their cascodes and their enables scaled in width by the same factor. "
        "The core tails stay at 96 units, so the QVCO's current grows with the ratio. "
        "The product's netlists are not changed. The cores, bias block, divide-by-2, "
        "divide-by-16 and the four buffers into 100 fF are schematic, and the QVCO is fed by the "
        "bias block as in bench `vco`.",
        "",
        f"The I/Q phase comes from the fundamentals of the tanks' differential voltages over "
        f"{PHASE_FROM * 1e9:.0f} to {PHASE_STOP * 1e9:.0f} ns of a start with I ahead. Two copies "
        f"share the run: one balanced at trim code 16, and one with a {side_um:.2f} um MIM from "
        f"each side of its Q tank to vss, which adds {MISMATCH * 100:.0f} % of the differential "
        "capacitance that 4 nH resonates at 2.5 GHz. The phase noise is the QVCO's own, an estimate "
        "from the charge-kick ISF and `.noise` at 16 bias points of the cycle (`model/noise.py`), "
        f"with the kick pairs {spacing} periods apart and read from {settle} periods after them, "
        "and without the bias block's noise on nb and vcas. The figure of merit is "
        "20 log10(f0 / 1 MHz) - L(1 MHz) - 10 log10(P / 1 mW), with P the QVCO's power.",
        "",
        "| coupling ratio | frequency (GHz) | I swing, peak differential (V) | "
        "Q lag - 90, balanced (deg) | Q lag - 90, Q tank +1 % (deg) | "
        "change from the mismatch (deg) | QVCO power (mW) | L(1 MHz), estimate (dBc/Hz) | "
        "L(3 MHz), estimate (dBc/Hz) | coupling devices' part at 1 MHz (dBc/Hz) | "
        "figure of merit at 1 MHz (dB) |",
        "|" + "---|" * 11,
    ]
    notes = failure_notes(points)
    tail = ["", f"The points took {seconds / 60:.1f} minutes of wall time in all, one ngspice run at "
                "a time."]
    text = "\n".join(head + table_rows(points) + ([""] + notes if notes else []) + tail) + "\n"
    path.write_text(text)


def commit_of(root):
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, check=True,
                              capture_output=True, text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "spice", "build/extracted"],
                               cwd=root, check=True, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise SweepError(f"git: {error}") from error
    return head + (" with uncommitted changes to spice/" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-dir", type=Path, default=ROOT / "build" / "coupling_sweep")
    parser.add_argument("--table", type=Path, default=ROOT / "doc" / "coupling_sweep.md")
    parser.add_argument("--ratios", type=float, nargs="+", default=list(RATIOS))
    parser.add_argument("--band", type=int, default=LOCK_BAND)
    parser.add_argument("--vtune", type=float, default=LOCK_VTUNE)
    parser.add_argument("--kick-spacing", type=int, default=KICK_SPACING)
    parser.add_argument("--kick-settle", type=int, default=KICK_SETTLE)
    parser.add_argument("--resume", action="store_true",
                        help="keep the points that an earlier run of the same settings finished")
    args = parser.parse_args(argv)
    if not 2 <= args.kick_settle < args.kick_spacing:
        parser.error("the kicks must be read at least two periods after them and before the next")
    noise.KICK_SPACING, noise.KICK_SETTLE = args.kick_spacing, args.kick_settle

    side_um = mismatch_mim_um(MISMATCH)
    commit = commit_of(ROOT)
    run_dir = args.run_dir.resolve()
    points = []
    for ratio in args.ratios:
        point = kept_point(run_dir, ratio, args.band, args.vtune) if args.resume else None
        if point is None:
            point = sweep_point(run_dir, ratio, args.band, args.vtune, side_um)
        points.append(point)
        print(json.dumps(point), flush=True)
    write_table(points, args.table, commit, side_um, args.band, args.vtune,
                sum(point["seconds"] for point in points))
    failed = [point["ratio"] for point in points if "phase_error" in point or "noise_error" in point]
    if failed:
        print(f"coupling sweep: runs failed at ratios {failed}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
