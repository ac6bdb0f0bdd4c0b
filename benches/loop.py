#!/usr/bin/env python3
"""Closed loop: lock point, settling run, transistor cycles and the comparison with the model."""

import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.loop_deck import phase_loop  # noqa: E402
from wolquad import measure  # noqa: E402
from wolquad.loopsim import (ICODE, MAX_STEP, TARGET_HZ, TREF, code_sources, deck_head,  # noqa: E402
                             env, fit_tuning, lock_curve, read_run, run_ngspice)


# run plan
RELEASE_CYCLE = 4              # reference cycles for bias and oscillator start
RELEASE_OFFSET = 0.15e-9       # div_rst falls this long after a reference edge
STOP_TIME = 1.6e-6
WHOLE_LOOP_CORNERS = ("tt",)

# two-run form at the other corners
SETTLE_TIME = 3.0e-6           # phase-domain settling run
SETTLE_STEP = 800e-12          # its first edge error, as a whole transistor run starts
CYCLES = 10                    # transistor run, started in lock
STEP = 30e-12                  # added to the static error; 40 ps of movement already fails lock_ratio
VTUNE_WINDOW = 5e-3
RETUNE_LIMIT = 0.5e-3          # free-running error, in volts of vtune, that earns a second release run

# The transistor cycles release the dividers early and start at the first divider edge after
# CYCLES_START. The oscillator's frequency still rises for about 25 ns after start-up, and the
# release kicks it for about 12 ns and then leaves it about 110 ppm lower, so the free-running
# frequency is measured only after both have settled.
EARLY_RELEASE = 1.5 * TREF + RELEASE_OFFSET
FREE_RUN_FROM = 3 * TREF
CYCLES_START = (RELEASE_CYCLE + 1) * TREF

# the reference crosses half supply about this long after its pulse starts (50 ps edge, 50 Ohm)
REF_LAG = 25e-12
# fdiv of the phase-domain divider lags its phase crossing by about this much (two gate stages)
DIVIDER_LAG = 20e-12

# The up flop is clocked by ref_late, the reference delayed by the detector's replica of the
# dividers' release path, so every transistor run reads that node back as ref and each edge
# error is taken at the detector's own inputs.
WAVES = ("v(xpll.xpfd.ref_late)", "v(fdiv)", "v(vtune)", "v(clk_ip)", "i(vdd)")
NAMES = ["ref", "fdiv", "vtune", "clk_ip", "i(vdd)"]

# The whole run at tt moves the reference this much earlier and keeps the release where it was
# against the oscillator's start. The first divider edge then stays put and meets a step of
# about 800 ps at ref_late; moving the release instead would step the error by whole
# oscillator periods.
REF_ADVANCE = 0.684e-9

# The transistor cycles count the I tank itself, because the buffers' swing is smallest at ss_cold.
TANK = ("v(xpll.ip)", "v(xpll.in)")
TANK_NAMES = ["xpll.ip", "xpll.in"]


def release_time():
    return RELEASE_CYCLE * TREF + TREF / 2 + RELEASE_OFFSET


def transistor_deck(workdir, name, header, netlist, vdd, band, vtune, stop, ref_delay=TREF / 2,
                    pfd_release=None, release=None, tank=False):
    """The whole loop on transistors. With pfd_release None the detector stays in reset. With
    tank the I tank's two sides are written too."""
    waves = WAVES + (TANK if tank else ())
    names = NAMES + (TANK_NAMES if tank else [])
    release = release_time() if release is None else release
    edge = 50e-12
    stop = float(f"{stop:.6e}")
    lines = deck_head("* wolquad closed loop on transistors", header, netlist, vdd)
    if ref_delay != TREF / 2:
        standard = f"pulse(0 {vdd} {TREF / 2:.5e} "
        if sum(standard in line for line in lines) != 1:
            raise SystemExit("loop: no reference source to move in the deck head")
        lines = [line.replace(standard, f"pulse(0 {vdd} {ref_delay:.6e} ") for line in lines]
    lines += code_sources(vdd, band)
    pfd = (f"pwl(0 {vdd} {pfd_release:.6e} {vdd} {pfd_release + edge:.6e} 0)"
           if pfd_release is not None else f"{vdd}")
    lines += [
        f"v_div_rst div_rst 0 pwl(0 {vdd} {release:.5e} {vdd} {release + edge:.5e} 0)",
        f"v_pfd_rst pfd_rst 0 {pfd}",

        # preset vtune
        f".ic v(xpll.vcp)={vtune:.5f} v(xpll.xlpf.nz)={vtune:.5f} v(vtune)={vtune:.5f}",
        f".save {' '.join(waves)}",
        ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale", "set numdgt=12",
        f"tran 5p {stop:.6e} 0 {MAX_STEP}",
        f"wrdata {workdir / f'{name}_wave.txt'} {' '.join(waves)}",
        ".endc", ".end",
    ]
    deck = workdir / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    run_ngspice(deck, workdir / f"{name}.log")
    data = read_run(workdir / f"{name}_wave.txt", waves, stop)
    return {"time": data["time"], **{key: data[wave] for wave, key in zip(waves, names)}}


def settle(workdir, header, netlist, vdd, band, vtune):
    release = release_time()
    data = transistor_deck(workdir, "loop", header, netlist, vdd, band, vtune, STOP_TIME,
                           ref_delay=TREF / 2 - REF_ADVANCE, pfd_release=release + TREF / 2)
    (workdir / "vdd.txt").write_text(f"{vdd}\n")
    return data


# figures

def loop_errors(data, vdd, start=0.0):
    """Reference and divider edges and the divider's error, for divider edges after start."""
    t = data["time"]
    ref_edges = measure.crossings(t, data["ref"], vdd / 2)
    div_edges = measure.crossings(t, data["fdiv"], vdd / 2)
    div_edges = div_edges[div_edges > start]
    return ref_edges, div_edges, measure.edge_errors(ref_edges, div_edges)


def figures(data, vdd):
    t = data["time"]
    ref_edges, div_edges, errors = loop_errors(data, vdd)
    out_edges = measure.crossings(t, data["clk_ip"], vdd / 2)

    last = div_edges[len(errors) - 1]
    window = (last - 10 * TREF, last)
    return {
        "step_ps": abs(errors[0]) * 1e12,
        "correction_pct": measure.correction_pct(errors, cycles=10),
        "lock_pp_ps": measure.settled_spread(errors, last=10) * 1e12,
        "final_error_ps": errors[-1] * 1e12,
        "ratio": measure.cycle_ratio(out_edges, ref_edges, cycles=10),
        "power_mw": measure.mean_power(t, data["i(vdd)"], vdd, *window) * 1e3,
        "cycles": len(errors),
    }


def settled_state(errors, last=10):
    """Static error and spread of the last cycles."""
    spread = measure.settled_spread(errors, last)
    return {"static": float(np.mean(errors[-last:])), "spread": spread}


def agreement_pct(transistor, transistor_static, model, model_static):
    """Largest difference of two step responses over the transistor run, as a share of the step.

    Each edge-error sequence is taken about its own static error and scaled by its own first
    value, so both start from a unit step. The model needs at least as many edges.
    """
    transistor = np.asarray(transistor, dtype=float) - transistor_static
    model = np.asarray(model, dtype=float) - model_static
    if transistor.size < 2 or model.size < transistor.size:
        raise measure.MeasureError(f"{model.size} model edges for {transistor.size} transistor edges")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise measure.MeasureError("non-finite edge error")
    if transistor[0] == 0 or model[0] == 0:
        raise measure.MeasureError("a response starts from no step")
    if np.sign(transistor[0]) != np.sign(model[0]):
        raise measure.MeasureError("the two runs start from steps of opposite sign")
    model = model[:transistor.size]
    return float(100 * np.max(np.abs(transistor / transistor[0] - model / model[0])))


def step_sign(static):
    """Add the step on the side of the static error, so the start is never near zero."""
    return -1.0 if static < 0 else 1.0


# phase-domain runs

def oscillator_card(curve, vtune_center, frequency, slope, curvature, first_edge, start_vtune):
    """wq_qvco parameters of the fitted oscillator, with the phase that puts the first divider
    edge at first_edge while it free-runs at start_vtune."""
    offset = start_vtune - vtune_center
    free = frequency + slope * offset + curvature * offset ** 2
    phase0 = (-free * (first_edge - DIVIDER_LAG)) % 32
    card = {f"f{curve.band}": frequency, "kvco": slope, "kvco2": curvature,
            "vcenter": vtune_center, "phase0": phase0}
    return card, free


def phase_run(workdir, name, transistors, supply, curve, fit, start_vtune, first_error, stop,
              header=None, netlist=None):
    """Loop with the fitted phase-domain oscillator, closed at the standard release time."""
    vtune_center, frequency, slope, curvature = fit
    pfd_release = release_time() + TREF / 2
    first_ref = TREF / 2 + (RELEASE_CYCLE + 1) * TREF + REF_LAG
    card, _ = oscillator_card(curve, vtune_center, frequency, slope, curvature,
                              first_ref + first_error, start_vtune)
    deck = phase_loop(transistors, supply=supply, band=curve.band, icode=ICODE, oscillator=card,
                      vtune=start_vtune, ref_delay=TREF / 2, pfd_release=pfd_release, stop=stop,
                      output=workdir / f"{name}_wave.txt", netlist=netlist, header=header)
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    run_ngspice(path, workdir / f"{name}.log")
    data = read_run(workdir / f"{name}_wave.txt", ["ref", "fdiv", "vtune"], stop)
    _, _, errors = loop_errors(data, supply, pfd_release)
    return data, errors


# the ten transistor cycles

def tank_edges(data):
    """Rising zero crossings of the I tank's differential voltage."""
    return measure.crossings(data["time"], data["xpll.ip"] - data["xpll.in"], 0.0)


def free_run(data, start):
    """Frequency of the free-running oscillator after start, from the I tank."""
    edges = tank_edges(data)
    edges = edges[edges > start]
    if len(edges) < 2:
        raise measure.MeasureError("the oscillator does not run after start-up")
    return float((len(edges) - 1) / (edges[-1] - edges[0]))


def release_run(workdir, name, header, netlist, vdd, band, vtune):
    """Dividers released early with the detector in reset: the divider edge that the cycles
    start from, and the output frequency once start-up and release have settled."""
    stop = CYCLES_START + TREF + 1.5e-9
    data = transistor_deck(workdir, name, header, netlist, vdd, band, vtune, stop,
                           release=EARLY_RELEASE, tank=True)
    t = data["time"]
    ref_edges = measure.crossings(t, data["ref"], vdd / 2)
    try:
        div_edges = measure.crossings(t, data["fdiv"], vdd / 2)
    except measure.MeasureError:
        raise measure.MeasureError("the dividers do not toggle after release") from None
    div_edges = div_edges[div_edges > EARLY_RELEASE]
    start = div_edges[div_edges > CYCLES_START]
    if len(start) == 0:
        raise measure.MeasureError("no divider edge after the cycles' start")
    return {"first_edge": float(start[0]), "latency": float(div_edges[0] - EARLY_RELEASE - TREF),
            "ref_lag": float(ref_edges[0] - TREF / 2),
            "frequency": free_run(data, FREE_RUN_FROM), "vtune": vtune}


def cycles_run(workdir, header, netlist, vdd, band, release, first_error):
    """CYCLES reference cycles from the release run's state, reference moved for first_error."""
    first_ref = release["first_edge"] - first_error
    ref_delay = (first_ref - release["ref_lag"]) % TREF
    pfd_release = first_ref - TREF / 2
    stop = first_ref + CYCLES * TREF + 1.5e-9
    data = transistor_deck(workdir, "cycles", header, netlist, vdd, band, release["vtune"], stop,
                           ref_delay=ref_delay, pfd_release=pfd_release, release=EARLY_RELEASE,
                           tank=True)
    ref_edges, div_edges, errors = loop_errors(data, vdd, pfd_release)
    out_edges = tank_edges(data)
    start_vtune = float(np.interp(first_ref, data["time"], data["vtune"]))
    return {
        "errors": errors,
        "ratio": measure.cycle_ratio(out_edges, ref_edges, cycles=CYCLES),
        "correction_pct": measure.correction_pct(errors, cycles=CYCLES),
        "start_vtune": start_vtune,
    }


# bench

def timed(log, label, function, *args, **kwargs):
    start = time.time()
    result = function(*args, **kwargs)
    log[label] = time.time() - start
    print(f"time_{label}_s = {log[label]:.0f}", flush=True)
    return result


def print_figures(values):
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


def fitted(curve):
    fit = fit_tuning(curve.points)
    print_figures({"fit_vtune_v": fit[0], "fit_kvco_mhz_per_v": fit[2] / 1e6,
                   "fit_curvature_mhz_per_v2": fit[3] / 1e6})
    return fit


def whole_loop(workdir, header, netlist, vdd, curve, log):
    data = timed(log, "settle", settle, workdir, header, netlist, vdd, curve.band, curve.vtune)
    values = figures(data, vdd)
    print("run: every figure below comes from the whole loop on transistors (schematic)")
    print_figures(values)
    sys.stdout.flush()
    fit = fitted(curve)

    # the model from the same preset and first error, over the same time
    _, _, errors = loop_errors(data, vdd)
    state = settled_state(errors)
    _, model = timed(log, "model", phase_run, workdir, "model", [], vdd, curve, fit, curve.vtune,
                     errors[0], STOP_TIME)
    model_state = settled_state(model)
    print("run: agree_pct compares the model (every block behavioural, fitted here) with the "
          "whole transistor run above, from the same preset vtune and first error")
    print_figures({"model_step_ps": model[0] * 1e12,
                   "agree_pct": agreement_pct(errors, state["static"], model, model_state["static"])})


def two_runs(workdir, header, netlist, vdd, curve, log):
    corner = env("SIGNOFF_CORNER")
    fit = fitted(curve)
    vtune_center = fit[0]

    # settling run: transistor bias, detector, pump and filter
    data, errors = timed(log, "settle", phase_run, workdir, "settle", ["bias", "pfd", "cp", "lpf"],
                         vdd, curve, fit, vtune_center, SETTLE_STEP, SETTLE_TIME,
                         header=header, netlist=netlist)
    state = settled_state(errors)
    state["vtune"] = float(data["vtune"][-1])
    print(f"run: lock_pp_ps and step_ps come from the settling run at {corner}, with the oscillator "
          "and dividers behavioural (fitted to the open-loop runs above) and bias, pfd, cp and lpf "
          "on transistors")
    print_figures({"step_ps": abs(errors[0]) * 1e12, "lock_pp_ps": state["spread"] * 1e12,
                   "static_error_ps": state["static"] * 1e12, "settled_vtune_v": state["vtune"],
                   "settle_cycles": len(errors)})

    # release run at the settled vtune, once more if the oscillator runs off 2.5 GHz there
    release = timed(log, "release", release_run, workdir, "release", header, netlist, vdd,
                    curve.band, state["vtune"])
    retune = (TARGET_HZ - release["frequency"]) / fit[2]
    if abs(retune) > RETUNE_LIMIT:
        vtune = state["vtune"] + float(np.clip(retune, -VTUNE_WINDOW, VTUNE_WINDOW))
        release = timed(log, "retune", release_run, workdir, "retune", header, netlist, vdd,
                        curve.band, vtune)
    print_figures({"div_latency_ps": release["latency"] * 1e12,
                   "free_run_offset_ppm": (release["frequency"] / TARGET_HZ - 1) * 1e6,
                   "start_vtune_offset_mv": (release["vtune"] - state["vtune"]) * 1e3})

    # ten cycles on transistors from the settled state plus the step
    first_error = state["static"] + step_sign(state["static"]) * STEP
    cycles = timed(log, "cycles", cycles_run, workdir, header, netlist, vdd, curve.band, release,
                   first_error)
    if abs(cycles["start_vtune"] - state["vtune"]) > VTUNE_WINDOW:
        raise SystemExit(f"loop: the transistor cycles start at vtune {cycles['start_vtune']:.4f} V, "
                         f"more than 5 mV from the settled {state['vtune']:.4f} V")
    transistor = cycles["errors"]
    print(f"run: ratio and correction_pct come from {CYCLES} reference cycles of the whole loop on "
          f"transistors at {corner}, started from the settled state plus a step (ratio counts the "
          "I tank)")
    print_figures({"cycles_first_error_ps": transistor[0] * 1e12, "ratio": cycles["ratio"],
                   "correction_pct": cycles["correction_pct"]})

    # the model from the same step and free-running offset
    step = transistor[0] - state["static"]
    model_vtune = vtune_center + (release["frequency"] - TARGET_HZ) / fit[2]
    _, model = timed(log, "model", phase_run, workdir, "model", [], vdd, curve, fit, model_vtune,
                     step, STOP_TIME)
    model_state = settled_state(model)
    print(f"run: agree_pct compares the model (every block behavioural, fitted at {corner}) with "
          f"the {CYCLES} transistor cycles, from the same step and free-running offset")
    print("edge errors of the settling run, first cycles (ps): "
          + " ".join(f"{error * 1e12:.1f}" for error in errors[:CYCLES + 1]))
    print("edge errors of the transistor cycles (ps): "
          + " ".join(f"{error * 1e12:.2f}" for error in transistor[:CYCLES + 1]))
    print("edge errors of the model (ps): "
          + " ".join(f"{error * 1e12:.2f}" for error in model[:CYCLES + 1])
          + f", settled at {model_state['static'] * 1e12:.2f}")
    print_figures({"model_step_ps": model[0] * 1e12,
                   "agree_pct": agreement_pct(transistor[:CYCLES + 1], state["static"],
                                              model, model_state["static"])})


def main():
    corner = env("SIGNOFF_CORNER")
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    workdir = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    log = {}

    curve = timed(log, "lock_point", lock_curve, workdir, header, netlist, vdd)
    print_figures({"preset_band": curve.band, "preset_vtune_v": curve.vtune,
                   "kvco_mhz_per_v": curve.kvco / 1e6, "pump_code": ICODE})

    try:
        if corner in WHOLE_LOOP_CORNERS:
            whole_loop(workdir, header, netlist, vdd, curve, log)
        else:
            two_runs(workdir, header, netlist, vdd, curve, log)
    except (measure.MeasureError, ValueError) as error:
        raise SystemExit(f"loop: {error}")
    print(f"time_total_s = {sum(log.values()):.0f}")


if __name__ == "__main__":
    main()
