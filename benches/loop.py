#!/usr/bin/env python3
"""Closed loop: lock point, settling run, transistor cycles and the comparison with the model."""

import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import fit as block_fit  # noqa: E402
from model.lock_runs import LockRunError, upper_band  # noqa: E402
from model.loop_deck import LOGIC_WAVES, REFERENCE, phase_loop  # noqa: E402
from wolquad import measure  # noqa: E402
from wolquad.loopsim import (FAST_START, ICODE, MAX_STEP, SLOW_START, TARGET_HZ,  # noqa: E402
                             TREF, TRIM_CODE, band_search, calibration_curve, code_sources,
                             deck_head, env, fit_tuning, read_run, run_ngspice)


# run plan
RELEASE_CYCLE = 4              # reference cycles for bias and oscillator start
RELEASE_OFFSET = 0.15e-9       # div_rst falls this long after a falling reference edge
STOP_TIME = 1.6e-6

# The whole transistor run at tt takes about an hour, so the bench runs the two-run form at every
# corner and keeps the whole run for a make target that sets this variable to 1.
WHOLE_LOOP_VARIABLE = "WOLQUAD_LOOP_WHOLE"
WHOLE_LOOP_CORNERS = ("tt",)
POWER_CORNERS = ("tt",)

# two-run form at the other corners
SETTLE_TIME = 3.0e-6           # phase-domain settling run
SETTLE_STEP = 800e-12          # its first edge error, as a whole transistor run starts
CYCLES = 10                    # transistor run, started in lock
STEP = 30e-12                  # added to the static error; 40 ps of movement already fails lock_ratio

# The balance runs start at these edge errors, which lie around or close to the transistor
# loop's own static error at every corner (-17 to +1 ps so far), so their decks do not depend
# on the settling run.
BALANCE_ERRORS = (-10e-12, -40e-12)
VTUNE_WINDOW = 5e-3

# The settling run's logic in d_cosim holds the codes through its forced-code registers, written
# after reset, and releases the dividers, enables the pump and raises lock itself. Its flops take
# the reset on the first clock edge, since rst_n is low from the operating point on and never falls.
LIBRARY = ROOT / "build" / "rtl" / "wolquad_ctrl_cosim.so"
RESET_RELEASE = TREF
FORCE_ALL = 7                  # force_band, force_trim and force_icode enabled
BAND_SPACING = 30e6            # the table's other bands, used only before the forced band is written

# The phase-domain dividers take their latency from the release run, lengthened so that the first
# divider edge meets SETTLE_STEP at ref_late. The release run also gives the delay from the
# reference pulse's start to rst_div falling through the detector's retiming flop, which then
# places the dividers' release in the settling run.

# The transistor runs of the two-run form release the dividers through the retiming flop on
# reference edge EARLY_CYCLE and start the cycles at the first divider edge after CYCLES_START.
# The oscillator's frequency still rises for about 25 ns after start-up, and the release kicks
# it for about 12 ns and then leaves it about 110 ppm lower, so the free-running frequency is
# read only after both have settled.
EARLY_CYCLE = 1
FREE_RUN_FROM = 3 * TREF
CYCLES_START = 5 * TREF

# The start vtune is a mean over the reference cycle that ends this long before the first edge,
# because the carrier puts about 10 mV pp of ripple on vtune at ff_cold.
START_GUARD = 0.5e-9

# Pump charge is read as the step of vcp over one pump pulse, each level a mean over one
# carrier period, with the drift of the cycle before taken out.
KICK_AVERAGE = 0.4e-9
KICK_BEFORE = 0.4e-9
KICK_AFTER = 1.2e-9
KICK_SLOPE = 4.0e-9
BALANCE_STOP = 3e-9            # balance runs end this long after their first active edge

# fdiv of the phase-domain divider lags its phase crossing by about this much (two gate stages)
DIVIDER_LAG = 20e-12

# The up flop is clocked by ref_late, the reference delayed by the detector's replica of the
# dividers' release path, so every transistor run reads that node back as ref and each edge
# error is taken at the detector's own inputs.
WAVES = ("v(ref_late)", "v(fdiv)", "v(vtune)", "v(clk_ip)", "i(vdd)", "v(xpll.rst_div)")
NAMES = ["ref", "fdiv", "vtune", "clk_ip", "i(vdd)", "rst_div"]

# The retiming flop releases the dividers on a reference edge, so the first error is the
# release error whatever the reference's phase. The whole run at tt therefore moves the
# reference this much earlier only after the release, which gives a step of about 800 ps at
# ref_late.
WHOLE_SHIFT = -0.8e-9

# The ladder run reads vend before its preset step, so the varactor load, which sets only that
# step's time constant, is the logic model's typical value.
LADDER_VARACTOR = 0.96e-12

# The transistor cycles count the I tank itself, because the buffers' swing is smallest at ss_cold.
TANK = ("v(xpll.ip)", "v(xpll.in)")
TANK_NAMES = ["xpll.ip", "xpll.in"]
PUMP = ("v(xpll.vcp)",)
PUMP_NAMES = ["xpll.vcp"]
PRESET_NODES = ("xpll.vcp", "xpll.xlpf.nz", "vtune")


# a shorter low phase would meet the pulse's own edges
MIN_SHIFT = -TREF / 2 + 0.2e-9


def release_edge(cycle):
    """Time of a rising edge of the standard reference's source pulse."""
    return TREF / 2 + cycle * TREF


def reference_edges(shift, release_cycle, stop):
    """Rising edges of the reference source: standard up to the release edge, then moved by
    shift, so the release stays where the oscillator's start put it."""
    if not MIN_SHIFT <= shift < TREF:
        raise SystemExit(f"loop: reference shift {shift * 1e9:.3f} ns would cut a low phase short")
    edges = []
    cycle = 0
    while release_edge(cycle) < stop:
        edges.append(release_edge(cycle) + (shift if cycle > release_cycle else 0.0))
        cycle += 1
    return edges


def reference_source(vdd, edges, edge=50e-12):
    points = [(0.0, 0.0)]
    for rise in edges:
        points += [(rise, 0.0), (rise + edge, vdd), (rise + TREF / 2, vdd), (rise + TREF / 2 + edge, 0.0)]
    return "v_ref_source ref_source 0 pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def transistor_deck(workdir, name, header, netlist, vdd, band, vtune, stop, shift=0.0,
                    release_cycle=EARLY_CYCLE, pfd_release=None, tank=False, pump=False,
                    kick=FAST_START.kick, trim=TRIM_CODE, icode=ICODE):
    """The whole loop on transistors. div_rst falls before the reference edge release_cycle, on
    which the detector's retiming flop releases the dividers, and the reference moves by shift
    after that edge. With pfd_release None the detector stays in reset. With tank the I tank's
    two sides are written too, and with pump vcp."""
    waves = WAVES + (TANK if tank else ()) + (PUMP if pump else ())
    names = NAMES + (TANK_NAMES if tank else []) + (PUMP_NAMES if pump else [])
    launch = release_cycle * TREF + RELEASE_OFFSET
    edge = 50e-12
    stop = float(f"{stop:.6e}")
    lines = deck_head("* wolquad closed loop on transistors", header, netlist, vdd, kick)
    sources = [k for k, line in enumerate(lines) if line.startswith("v_ref_source ")]
    if len(sources) != 1:
        raise SystemExit("loop: no reference source to replace in the deck head")
    lines[sources[0]] = reference_source(vdd, reference_edges(shift, release_cycle, stop))
    lines += code_sources(vdd, band, trim, icode)
    pfd = (f"pwl(0 {vdd} {pfd_release:.6e} {vdd} {pfd_release + edge:.6e} 0)"
           if pfd_release is not None else f"{vdd}")
    lines += [
        f"v_div_rst div_rst 0 pwl(0 {vdd} {launch:.5e} {vdd} {launch + edge:.5e} 0)",
        f"v_pfd_rst pfd_rst 0 {pfd}",

        # preset vtune, and the retiming flop holding the dividers, as the logic leaves it
        " ".join([".ic"] + [f"v({node})={vtune:.5f}" for node in PRESET_NODES]
                 + [f"v(xpll.xpfd.ty)={vdd:.4f}", "v(xpll.xpfd.tq)=0"]),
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
    data = transistor_deck(workdir, "loop", header, netlist, vdd, band, vtune, STOP_TIME,
                           shift=WHOLE_SHIFT, release_cycle=RELEASE_CYCLE,
                           pfd_release=release_edge(RELEASE_CYCLE) + TREF / 2, kick=SLOW_START.kick)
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


# The stand-in detector's latches switch at a time point, not at their clock's crossing, so
# the model alone runs with a fine step; at 20 ps its edge errors jumped by up to 1 ps a cycle.
MODEL_MAX_STEP = 2e-12


def phase_deck_run(workdir, name, transistors, supply, curve, card, start_vtune, stop, **blocks):
    pfd_release = release_edge(RELEASE_CYCLE) + TREF / 2
    step = {} if transistors else {"max_step": MODEL_MAX_STEP}
    deck = phase_loop(transistors, supply=supply, band=curve.band, icode=ICODE, oscillator=card,
                      vtune=start_vtune, ref_delay=TREF / 2, pfd_release=pfd_release, stop=stop,
                      output=workdir / f"{name}_wave.txt", **blocks, **step)
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    run_ngspice(path, workdir / f"{name}.log")
    data = read_run(workdir / f"{name}_wave.txt", [REFERENCE, "fdiv", "vtune"], stop)
    data["ref"] = data.pop(REFERENCE)
    return data, pfd_release


def phase_run(workdir, name, transistors, supply, curve, fit, start_vtune, first_error, stop,
              header=None, netlist=None, pump=None, lpf=None):
    """Loop with the fitted phase-domain oscillator, the detector released half a reference
    period after the standard release edge, and the first divider edge placed first_error after
    the reference at the detector (ref_late, after its replica).

    A short first run reads how far ref_late lags the reference source, as the replica's delay
    differs between the transistor detector and its stand-in.
    """
    vtune_center, frequency, slope, curvature = fit
    blocks = {"header": header, "netlist": netlist, "pump": pump, "lpf": lpf}
    card, _ = oscillator_card(curve, vtune_center, frequency, slope, curvature, 0.0, start_vtune)
    data, _ = phase_deck_run(workdir, f"{name}_lag", transistors, supply, curve, card, start_vtune,
                             TREF, **blocks)
    ref_lag = float(measure.crossings(data["time"], data["ref"], supply / 2)[0]) - TREF / 2

    first_ref = release_edge(RELEASE_CYCLE + 1) + ref_lag
    card, _ = oscillator_card(curve, vtune_center, frequency, slope, curvature,
                              first_ref + first_error, start_vtune)
    data, pfd_release = phase_deck_run(workdir, name, transistors, supply, curve, card,
                                       start_vtune, stop, **blocks)
    _, _, errors = loop_errors(data, supply, pfd_release)
    return data, errors


def shifted_fit(points, fit, frequency, vtune):
    """The fitted tuning curve moved to pass through a free-running (vtune, frequency) point.

    The open-loop points are read 14 to 24 ns after start-up, while the oscillator's swing and
    frequency still drift. The release run reads the free-running frequency later, with the
    dividers running, so the curve keeps its shape and takes that run's offset.
    """
    vtune_center, target, slope, curvature = fit
    offset = vtune - vtune_center
    shift = frequency - (target + slope * offset + curvature * offset ** 2)
    if not np.isfinite(shift):
        raise measure.MeasureError("non-finite free-running frequency")
    return fit_tuning({v: f + shift for v, f in points.items()}), shift


# the settling run with the logic

def register_writes(band, trim=TRIM_CODE, icode=ICODE):
    """Forced codes right after reset, the enable last.

    The writes go every second reference cycle, because back-to-back accesses would give the
    bus sources two steps at one time.
    """
    writes = [("force_band", band), ("force_trim", trim), ("force_icode", icode),
              ("force", FORCE_ALL)]
    return [((2 * index - 0.5) * TREF, register, value)
            for index, (register, value) in enumerate(writes, 1)]


def band_table(fit, band):
    """wq_phase_vco's table: the fitted curve at 0.4, 0.85 and 1.3 V in the locked band, and the
    same curve BAND_SPACING apart for every other band."""
    vtune_center, frequency, slope, curvature = fit
    row = [frequency + slope * (v - vtune_center) + curvature * (v - vtune_center) ** 2
           for v in (0.4, 0.85, 1.3)]
    if not all(np.isfinite(row)) or not row[0] < row[1] < row[2]:
        raise measure.MeasureError("the fitted tuning curve does not rise over 0.4 to 1.3 V")
    card = {}
    for code in range(16):
        for level, value in zip(("flo", "fmid", "fhi"), row):
            card[f"{level}{code}"] = value + (code - band) * BAND_SPACING
    if min(card.values()) <= 0:
        raise measure.MeasureError("the band table reaches zero frequency")
    return card


def falling_edges(t, wave, vdd, name, after=0.0):
    try:
        edges = measure.crossings(t, wave, vdd / 2, "fall", hysteresis=0.1 * vdd)
    except measure.MeasureError:
        raise measure.MeasureError(f"{name} never falls") from None
    edges = edges[edges > after]
    if len(edges) == 0:
        raise measure.MeasureError(f"{name} never falls")
    return edges


def lock_flag_time(t, lock, vdd):
    """Time at which the lock flag rose for good; it must be high at the end of the run."""
    lock = np.asarray(lock, dtype=float)
    try:
        rises = measure.crossings(t, lock, vdd / 2, "rise", hysteresis=0.1 * vdd)
    except measure.MeasureError:
        raise measure.MeasureError("the lock flag never rises") from None
    if not lock[-1] > vdd / 2:
        raise measure.MeasureError("the lock flag is low at the end of the run")
    return float(rises[-1])


def held_codes(data, at, expected):
    """Band, trim and pump codes at a time, each required to equal the expected one."""
    found = {name: int(round(float(np.interp(at, data["time"], data[name])))) for name in expected}
    wrong = {name: value for name, value in found.items() if value != expected[name]}
    if wrong:
        raise measure.MeasureError(f"codes {found} at {at * 1e9:.1f} ns, expected {expected}")
    return found


def logic_events(data, vdd, expected):
    """The logic's release, close and lock flag in the settling run, and the codes it held.

    Every time is taken from rst_n's release. div_rst must fall once, and pfd_rst once after it,
    one reference period later, when the retiming flop has released the dividers.
    """
    t = data["time"]
    if data["cal_err"][-1] > vdd / 2:
        raise measure.MeasureError("cal_err is set at the end of the run")
    release = falling_edges(t, data["div_rst"], vdd, "div_rst", RESET_RELEASE)
    if len(release) != 1:
        raise measure.MeasureError(f"div_rst falls {len(release)} times, the logic releases once")
    close = falling_edges(t, data["pfd_rst"], vdd, "pfd_rst", RESET_RELEASE)
    if len(close) != 1 or not release[0] + TREF / 2 < close[0] < release[0] + 1.5 * TREF:
        raise measure.MeasureError("pfd_rst does not fall once, one reference period after "
                                   "div_rst")
    held_codes(data, release[0], expected)
    codes = held_codes(data, t[-1], expected)
    return {"release": float(release[0]), "close": float(close[0]),
            "lock": lock_flag_time(t, data["lock"], vdd), "codes": codes}


def logic_settle_run(workdir, header, netlist, vdd, curve, fit, start_vtune, ref_lag, latency,
                     release_delay):
    """The settling run: transistor bias, pfd, cp and lpf, the fitted phase-domain oscillator and
    dividers, and the logic in d_cosim, which holds the codes and closes the loop."""
    expected = {"band": curve.band, "trim": TRIM_CODE, "icode": ICODE}
    card = band_table(fit, curve.band)
    card.update({"n_div": 32, "latency": SETTLE_STEP + ref_lag - release_delay})
    logic = {"library": LIBRARY, "reset_release": RESET_RELEASE,
             "writes": register_writes(curve.band)}
    transistors = ["bias", "pfd", "cp", "lpf"]
    output = workdir / "settle_wave.txt"
    deck = phase_loop(transistors, supply=vdd, band=curve.band, icode=ICODE, oscillator=card,
                      vtune=start_vtune, ref_delay=TREF / 2, pfd_release=None, stop=SETTLE_TIME,
                      output=output, netlist=netlist, header=header, logic=logic)
    path = workdir / "settle.sp"
    path.write_text(deck)
    run_ngspice(path, workdir / "settle.log")
    data = read_run(output, [REFERENCE, "fdiv", "vtune", *LOGIC_WAVES], SETTLE_TIME)
    data["ref"] = data.pop(REFERENCE)
    events = logic_events(data, vdd, expected)
    _, _, errors = loop_errors(data, vdd, events["close"])
    events["model_latency"] = card["latency"]
    return data, errors, events


# waveform figures of the transistor runs

def window_mean(t, values, t0, t1):
    """Time average of a waveform over [t0, t1]."""
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(t) < 2 or len(t) != len(values) or not np.all(np.isfinite(values)):
        raise measure.MeasureError("no waveform to average")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise measure.MeasureError(f"window [{t0:g}, {t1:g}] not inside [{t[0]:g}, {t[-1]:g}]")
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    points = np.concatenate(([np.interp(t0, t, values)], values[inside], [np.interp(t1, t, values)]))
    return float(np.trapezoid(points, times) / (t1 - t0))


def start_vtune(data, first_edge):
    """Mean vtune over the reference cycle before an edge."""
    end = first_edge - START_GUARD
    return window_mean(data["time"], data["vtune"], end - TREF, end)


def pump_kick(t, vcp, first, last):
    """Step of vcp over the pump pulse that starts at the edge first and ends after last."""
    def level(at):
        return window_mean(t, vcp, at - KICK_AVERAGE / 2, at + KICK_AVERAGE / 2)

    if last < first:
        raise measure.MeasureError("the pump pulse ends before it starts")
    before = first - KICK_BEFORE
    after = last + KICK_AFTER
    drift = (level(before) - level(before - KICK_SLOPE)) / KICK_SLOPE
    return level(after) - level(before) - drift * (after - before)


def balance_point(points):
    """Edge error at which the pump's net charge is zero, and the kick per second of error.

    points are (edge error, pump kick) pairs. A later divider edge must bring more up charge,
    so a gain that is not positive means a detector or pump of the wrong sign.
    """
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or len(points) < 2:
        raise measure.MeasureError("need two or more (error, kick) points")
    if not np.all(np.isfinite(points)):
        raise measure.MeasureError("non-finite error or kick")
    errors, kicks = points[:, 0], points[:, 1]
    if np.ptp(errors) < 1e-12:
        raise measure.MeasureError("the balance runs start from the same error")
    gain, offset = np.polyfit(errors, kicks, 1)
    if not gain > 0:
        raise measure.MeasureError("the pump's charge does not rise with the divider's lag")
    return float(-offset / gain), float(gain)


# the transistor runs

def tank_edges(data):
    """Rising zero crossings of the I tank's differential voltage."""
    return measure.crossings(data["time"], data["xpll.ip"] - data["xpll.in"], 0.0)


def free_run(data, start, stop=None):
    """Frequency of the free-running oscillator from start to stop, from the I tank."""
    edges = tank_edges(data)
    edges = edges[(edges > start) & (edges < (np.inf if stop is None else stop))]
    if len(edges) < 2:
        raise measure.MeasureError("the oscillator does not run after start-up")
    return float((len(edges) - 1) / (edges[-1] - edges[0]))


def divider_release(data, vdd):
    """rst_div's fall, which the retiming flop gives on reference edge EARLY_CYCLE."""
    try:
        falls = measure.crossings(data["time"], data["rst_div"], vdd / 2, "fall")
    except measure.MeasureError:
        raise measure.MeasureError("the retiming flop never releases the dividers") from None
    falls = falls[falls > EARLY_CYCLE * TREF]
    if len(falls) == 0 or not release_edge(EARLY_CYCLE) < falls[0] < release_edge(EARLY_CYCLE) + TREF / 2:
        raise measure.MeasureError("the dividers are not released on the reference edge after "
                                   "div_rst falls")
    return float(falls[0])


def released_edges(data, vdd):
    t = data["time"]
    release = divider_release(data, vdd)
    try:
        div_edges = measure.crossings(t, data["fdiv"], vdd / 2)
    except measure.MeasureError:
        raise measure.MeasureError("the dividers do not toggle after release") from None
    return div_edges[div_edges > release], release


def release_run(workdir, name, header, netlist, vdd, band, vtune):
    """Dividers released early with the detector in reset: the divider edge that later runs
    start from, and the free-running frequency and vtune once start-up and release have settled.
    """
    stop = CYCLES_START + TREF + 1.5e-9
    data = transistor_deck(workdir, name, header, netlist, vdd, band, vtune, stop, tank=True)
    t = data["time"]
    ref_edges = measure.crossings(t, data["ref"], vdd / 2)
    div_edges, release = released_edges(data, vdd)
    start = div_edges[div_edges > CYCLES_START]
    if len(start) == 0:
        raise measure.MeasureError("no divider edge after the cycles' start")
    edges = tank_edges(data)
    last = float(edges[-1])
    return {"first_edge": float(start[0]), "latency": float(div_edges[0] - release - TREF),
            "release_delay": release - release_edge(EARLY_CYCLE),
            "ref_lag": float(ref_edges[0] - TREF / 2), "preset": vtune,
            "frequency": free_run(data, FREE_RUN_FROM),
            "free_vtune": window_mean(t, data["vtune"], FREE_RUN_FROM, last),
            "start_vtune": start_vtune(data, float(start[0]))}


def placed_run(workdir, name, header, netlist, vdd, codes, vtune, first_edge, ref_lag, first_error,
               cycles):
    """The whole loop from a preset vtune, the detector released half a reference cycle before
    the reference edge that puts the divider edge at first_edge first_error late."""
    first_ref = first_edge - first_error
    shift = (first_ref - ref_lag - release_edge(0) + TREF / 2) % TREF - TREF / 2
    if shift < MIN_SHIFT:
        shift += TREF
    pfd_release = first_ref - TREF / 2
    stop = first_ref + (cycles * TREF + 1.5e-9 if cycles else BALANCE_STOP)
    data = transistor_deck(workdir, name, header, netlist, vdd, codes["band"], vtune, stop,
                           shift=shift, pfd_release=pfd_release, tank=True, pump=not cycles,
                           trim=codes["trim"], icode=codes["icode"])
    ref_edges, div_edges, errors = loop_errors(data, vdd, pfd_release)
    return data, ref_edges, div_edges, errors, pfd_release


def balance_run(workdir, name, header, netlist, vdd, codes, vtune, release, first_error):
    """One active edge pair: its error and pump kick, the divider edge as the running detector
    loads it, the reference's lag behind its source and the free-running frequency before."""
    data, ref_edges, div_edges, errors, pfd_release = placed_run(
        workdir, name, header, netlist, vdd, codes, vtune, release["first_edge"], release["ref_lag"],
        first_error, 0)
    edges = sorted((div_edges[0], div_edges[0] - errors[0]))
    return {"error": float(errors[0]), "kick": pump_kick(data["time"], data["xpll.vcp"], *edges),
            "first_edge": float(div_edges[0]), "ref_lag": float(ref_edges[0] - release_edge(0)),
            "frequency": free_run(data, FREE_RUN_FROM, pfd_release),
            "start_vtune": start_vtune(data, min(edges))}


def cycles_run(workdir, header, netlist, vdd, codes, vtune, balance, first_error):
    """CYCLES reference cycles from the balance run's state, reference moved for first_error."""
    data, ref_edges, div_edges, errors, _ = placed_run(
        workdir, "cycles", header, netlist, vdd, codes, vtune, balance["first_edge"],
        balance["ref_lag"], first_error, CYCLES)
    first_ref = div_edges[0] - errors[0]
    power = measure.mean_power(data["time"], data["i(vdd)"], vdd, first_ref, first_ref + CYCLES * TREF)
    return {
        "errors": errors,
        "power_mw": power * 1e3,
        "ratio": measure.cycle_ratio(tank_edges(data), ref_edges, cycles=CYCLES),
        "correction_pct": measure.correction_pct(errors, cycles=CYCLES),
        "start_vtune": start_vtune(data, min(div_edges[0], first_ref)),
    }


def corner_blocks(vtune):
    """Pump current and filter values of the transistor blocks at this corner, for the model."""
    corner = block_fit.Corner()
    up, down = block_fit.pump_current(corner, vtune)
    values, _ = block_fit.filter_values(corner)
    current = (up + down) / 2
    pump = {"iunit": current / (ICODE + 1), "mismatch": (up - down) / current}
    print_figures({"icp_up_ua": up * 1e6, "icp_dn_ua": down * 1e6,
                   "r1_kohm": values["r1"] / 1e3, "c1_pf": values["c1"] * 1e12,
                   "c2_pf": values["c2"] * 1e12, "r3_kohm": values["r3"] / 1e3,
                   "c3_pf": values["c3"] * 1e12})
    return pump, values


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
    print("run: every figure below comes from the whole loop on transistors (the array extracted, "
          "the other blocks schematic), with the codes and the release from sources")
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

    # free-running transistor oscillator at the fitted lock point; the fit moves onto it
    free = timed(log, "release", release_run, workdir, "release", header, netlist, vdd,
                 curve.band, fit[0])
    fit, shift = shifted_fit(curve.points, fit, free["frequency"], free["free_vtune"])
    vtune_center = fit[0]
    print_figures({"div_latency_ps": free["latency"] * 1e12,
                   "retime_release_ps": free["release_delay"] * 1e12,
                   "fit_shift_ppm": shift / TARGET_HZ * 1e6,
                   "startup_vtune_offset_mv": (free["start_vtune"] - free["preset"]) * 1e3,
                   "shifted_fit_vtune_v": vtune_center})

    # The settling run: transistor bias, detector, pump and filter, and the logic. The
    # transistor runs after it start from the fitted lock point with the codes that the logic is
    # given, less the vtune that the oscillator's start-up leaves behind, and the settled vtune
    # and the held codes are checked against that start.
    codes = {"band": curve.band, "trim": TRIM_CODE, "icode": ICODE}
    preset = vtune_center - (free["start_vtune"] - free["preset"])
    data, errors, events = timed(log, "settle", logic_settle_run, workdir, header, netlist, vdd,
                                 curve, fit, vtune_center, free["ref_lag"], free["latency"],
                                 free["release_delay"])

    # The whole loop balances at an error of its own, because the transistor dividers drive the
    # detector with slower edges. Two runs with one active edge pair each find it from the pump's
    # charge.
    balance = [timed(log, f"balance_{index}", balance_run, workdir, f"balance_{index}", header,
                     netlist, vdd, codes, preset, free, error)
               for index, error in enumerate(BALANCE_ERRORS)]
    static, gain = balance_point([(run["error"], run["kick"]) for run in balance])

    # ten cycles on transistors from the transistor loop's static error plus the step
    first_error = static + step_sign(static) * STEP
    cycles = timed(log, "cycles", cycles_run, workdir, header, netlist, vdd, codes, preset,
                   balance[0], first_error)

    state = settled_state(errors)
    t = data["time"]
    state["vtune"] = window_mean(t, data["vtune"], t[-1] - TREF, t[-1])
    print_figures({"fitted_latency_ps": free["latency"] * 1e12,
                   "model_latency_ps": events["model_latency"] * 1e12})
    print(f"run: lock_pp_ps and step_ps come from the settling run at {corner}, with the oscillator "
          "and dividers behavioural (fitted to the open-loop runs above, moved onto the release run), "
          "bias, pfd, cp and lpf on transistors, and the logic in d_cosim, which holds band "
          f"{codes['band']}, trim {codes['trim']} and pump code {codes['icode']} through its "
          "forced-code registers, releases the dividers, enables the pump and raises lock. "
          "vtune starts at the fitted lock point and the logic's vpre and vpsel are not connected. "
          "Times are from rst_n's release")
    print_figures({"step_ps": abs(errors[0]) * 1e12, "lock_pp_ps": state["spread"] * 1e12,
                   "static_error_ps": state["static"] * 1e12, "settled_vtune_v": state["vtune"],
                   "settle_cycles": len(errors),
                   "release_us": (events["release"] - RESET_RELEASE) * 1e6,
                   "close_us": (events["close"] - RESET_RELEASE) * 1e6,
                   "lock_rise_us": (events["lock"] - RESET_RELEASE) * 1e6})

    free_frequency = balance[0]["frequency"]
    print("balance runs, edge error (ps) and pump kick (mV): "
          + ", ".join(f"{run['error'] * 1e12:.2f} {run['kick'] * 1e3:.3f}" for run in balance))
    print_figures({"transistor_static_error_ps": static * 1e12,
                   "kick_gain_mv_per_ps": gain * 1e-9,
                   "free_run_offset_ppm": (free_frequency / TARGET_HZ - 1) * 1e6})
    print_figures({"start_vtune_offset_mv": (cycles["start_vtune"] - state["vtune"]) * 1e3})
    if abs(cycles["start_vtune"] - state["vtune"]) > VTUNE_WINDOW:
        raise SystemExit(f"loop: the transistor cycles start at vtune {cycles['start_vtune']:.4f} V, "
                         f"more than 5 mV from the settled {state['vtune']:.4f} V")
    transistor = cycles["errors"]
    print(f"run: ratio and correction_pct come from {CYCLES} reference cycles of the whole loop on "
          f"transistors at {corner} with the codes that the logic held, started within 5 mV of the "
          "settled vtune and from the transistor loop's static error plus a step (ratio counts the "
          "I tank)")
    print_figures({"cycles_first_error_ps": transistor[0] * 1e12, "ratio": cycles["ratio"],
                   "correction_pct": cycles["correction_pct"]})
    if corner in POWER_CORNERS:
        print(f"run: power_mw is the mean supply power over the same {CYCLES} transistor cycles, "
              "every block running and the four phases loaded with 100 fF")
        print_figures({"power_mw": cycles["power_mw"]})

    # the model from the same step and free-running offset, with this corner's pump and filter
    pump, lpf = timed(log, "blocks", corner_blocks, state["vtune"])
    step = transistor[0] - static
    model_vtune = vtune_center + (free_frequency - TARGET_HZ) / fit[2]
    _, model = timed(log, "model", phase_run, workdir, "model", [], vdd, curve, fit, model_vtune,
                     step, STOP_TIME, pump=pump, lpf=lpf)
    model_state = settled_state(model)
    print(f"run: agree_pct compares the model (every block behavioural, fitted at {corner}, pump "
          f"and filter measured there) with the {CYCLES} transistor cycles, from the same step and "
          "free-running offset")
    print("edge errors of the settling run, first cycles (ps): "
          + " ".join(f"{error * 1e12:.1f}" for error in errors[:CYCLES + 1]))
    print("edge errors of the transistor cycles (ps): "
          + " ".join(f"{error * 1e12:.2f}" for error in transistor[:CYCLES + 1]))
    print("edge errors of the model (ps): "
          + " ".join(f"{error * 1e12:.2f}" for error in model[:CYCLES + 1])
          + f", settled at {model_state['static'] * 1e12:.2f}")
    print_figures({"model_step_ps": model[0] * 1e12,
                   "agree_pct": agreement_pct(transistor[:CYCLES + 1], static,
                                              model, model_state["static"])})


def lock_point(workdir, header, netlist, vdd):
    """The band and vtune where the logic's calibration locks at this corner."""
    band, search = band_search(workdir, header, netlist, vdd, FAST_START)
    upper = upper_band(band, search, TARGET_HZ)
    vend = block_fit.preset(block_fit.Corner(), LADDER_VARACTOR)["vend"]
    curve, at_vend = calibration_curve(workdir, header, netlist, vdd, band, search, upper, vend,
                                       FAST_START)
    print_figures({"search_band": band, "upper_band": upper, "vend_v": vend})
    if at_vend is not None:
        print(f"band {upper} runs at {at_vend / 1e9:.4f} GHz at vend, so the calibration keeps "
              f"band {curve.band}")
    return curve


def whole_loop_asked(corner, environment=os.environ):
    """True when the whole transistor run is asked for; only tt has its placed step."""
    value = environment.get(WHOLE_LOOP_VARIABLE, "")
    if value not in ("", "0", "1"):
        raise SystemExit(f"loop: {WHOLE_LOOP_VARIABLE}={value!r}, expected 0 or 1")
    if value == "1" and corner not in WHOLE_LOOP_CORNERS:
        raise SystemExit(f"loop: the whole transistor run is placed for {', '.join(WHOLE_LOOP_CORNERS)} "
                         f"only, not {corner}")
    return value == "1"


def main():
    corner = env("SIGNOFF_CORNER")
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    workdir = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    whole = whole_loop_asked(corner)
    log = {}
    start = time.time()

    try:
        curve = timed(log, "lock_point", lock_point, workdir, header, netlist, vdd)
        print_figures({"preset_band": curve.band, "preset_vtune_v": curve.vtune,
                       "kvco_mhz_per_v": curve.kvco / 1e6, "pump_code": ICODE})
        if whole:
            whole_loop(workdir, header, netlist, vdd, curve, log)
        else:
            two_runs(workdir, header, netlist, vdd, curve, log)
    except (measure.MeasureError, block_fit.FitError, LockRunError, ValueError,
            FileNotFoundError) as error:
        raise SystemExit(f"loop: {error}")
    print(f"time_total_s = {time.time() - start:.0f}")


if __name__ == "__main__":
    main()
