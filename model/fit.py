"""Block measurements on transistors at one corner, and the loop parameters fitted from them."""

import contextlib
import json
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from model import loop
from wolquad import loopsim, measure

FREF = 78.125e6
TREF = 1 / FREF
N_DIV = 32
ICODE = 2
KVCO_STEP = 0.05
TABLE_VTUNE = (0.4, 0.85, 1.3)
BANDS = 16

PARAM_KEYS = (
    "fref_hz", "n_div", "band_table_hz", "kvco_hz_per_v", "lock_band", "lock_vtune_v", "icp_a",
    "r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f", "vmid_v", "vend_v", "div_latency_s",
    "retime_delay_s", "pfd_reset_s", "preset_tau_s", "droop_v_per_s", "trim_step_deg", "sensor_offset_deg",
    "vdd_v",
)

# keys this bench leaves as null at every corner, and why
NOT_MEASURED = {
    "trim_step_deg": "the trim's phase step needs two more QVCO runs; not measured by this bench yet",
    "sensor_offset_deg": "the sensor's threshold needs its own comparator run; not measured by this bench yet",
}


class FitError(RuntimeError):
    """A measurement that could not be made or read."""


# signal arithmetic

def kvco_slope(f_low, f_high, v_low, v_high):
    """Local oscillator gain in Hz/V from two tuning points."""
    values = [f_low, f_high, v_low, v_high]
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in values):
        raise FitError(f"tuning points must be finite numbers: {values}")
    if v_high <= v_low:
        raise FitError(f"vtune points out of order: {v_low} V then {v_high} V")
    slope = (f_high - f_low) / (v_high - v_low)
    if slope <= 0:
        raise FitError(f"oscillator gain {slope:.4g} Hz/V is not positive")
    return slope


def spur_dbc(kvco_hz_per_v, ripple_v, fref=FREF):
    """Sideband of narrowband FM: vtune ripple of amplitude A at fref through Kvco."""
    if not (kvco_hz_per_v > 0 and ripple_v > 0 and fref > 0):
        raise FitError(f"spur needs positive Kvco, ripple and fref, not "
                       f"{kvco_hz_per_v}, {ripple_v}, {fref}")
    return 20 * math.log10(kvco_hz_per_v * ripple_v / (2 * fref))


def fourier_amplitude(t, v, frequency, t_start, cycles, points_per_cycle=400):
    """Amplitude of the component at frequency over whole cycles from t_start.

    The straight line through the window's end points is taken off first, because a
    loop that is not exactly balanced leaves a slow ramp on vtune, and a ramp has a
    large component at the window's own frequency.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise FitError("waveform must be two equal one-dimensional arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise FitError("waveform has a non-finite sample or time that does not increase")
    if frequency <= 0 or cycles < 1:
        raise FitError("need a positive frequency and at least one cycle")
    t_stop = t_start + cycles / frequency
    if t_start < t[0] or t_stop > t[-1] * (1 + 1e-9):
        raise FitError(f"window {t_start:.4g} to {t_stop:.4g} s is outside the run "
                       f"({t[0]:.4g} to {t[-1]:.4g} s)")

    grid = np.linspace(t_start, min(t_stop, t[-1]), cycles * points_per_cycle + 1)
    samples = np.interp(grid, t, v)
    samples -= np.linspace(samples[0], samples[-1], len(samples))

    phase = 2 * np.pi * frequency * (grid - t_start)
    span = grid[-1] - grid[0]
    real = np.trapezoid(samples * np.cos(phase), grid) * 2 / span
    imaginary = np.trapezoid(samples * np.sin(phase), grid) * 2 / span
    return float(math.hypot(real, imaginary))


def overlap_widths(t, a, b, level):
    """Length of each interval in which a and b are both above level."""
    t = np.asarray(t, dtype=float)
    intervals = []
    for signal in (a, b):
        try:
            rises = measure.crossings(t, signal, level, "rise")
            falls = measure.crossings(t, signal, level, "fall")
        except measure.MeasureError as error:
            raise FitError(f"no whole pulse: {error}") from error
        index = np.searchsorted(falls, rises)
        whole = index < len(falls)
        intervals.append(np.column_stack([rises[whole], falls[index[whole]]]))
    widths = [min(end_a, end_b) - max(start_a, start_b)
              for start_a, end_a in intervals[0] for start_b, end_b in intervals[1]
              if min(end_a, end_b) > max(start_a, start_b)]
    if not widths:
        raise FitError("the two signals are never high together")
    return np.array(widths)


def first_edge_after(t, v, level, start):
    edges = measure.crossings(t, v, level, "rise")
    later = edges[edges > start]
    if len(later) == 0:
        raise FitError(f"no rising edge after {start:.4g} s")
    return float(later[0])


def divider_latency(release, first_edge, osc_period, ratio=N_DIV):
    """First divider edge after release, less the ideal ratio of oscillator periods."""
    if not (first_edge > release and osc_period > 0):
        raise FitError(f"edge {first_edge} before release {release}, or period {osc_period}")
    return first_edge - release - ratio * osc_period


def replica_delay(t, ref, late, level, limit=TREF / 2):
    """Mean delay from each rising reference edge to the next rising edge of its delayed copy.

    Every reference edge but a last one cut off by the end of the run needs its own
    delayed edge within limit, so a missing or swapped edge raises.
    """
    try:
        ref_edges = measure.crossings(t, ref, level, "rise")
        late_edges = measure.crossings(t, late, level, "rise")
    except measure.MeasureError as error:
        raise FitError(f"reference or its delayed copy: {error}") from error
    delays = []
    for index, edge in enumerate(ref_edges):
        after = late_edges[late_edges > edge]
        if len(after) == 0 and index == len(ref_edges) - 1:
            break
        if len(after) == 0 or after[0] - edge > limit:
            raise FitError(f"no delayed edge within {limit * 1e9:.2f} ns of the reference edge "
                           f"at {edge:.4g} s")
        delays.append(after[0] - edge)
    if not delays:
        raise FitError("no reference edge with its delayed copy")
    if np.ptp(delays) > 0.05 * max(np.mean(delays), 1e-12) + 2e-12:
        raise FitError(f"the delay moves from {min(delays) * 1e12:.1f} to "
                       f"{max(delays) * 1e12:.1f} ps between edges")
    return float(np.mean(delays))


def release_error(latency, replica):
    """First divider edge after release less the detector's delayed reference edge."""
    values = [latency, replica]
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in values):
        raise FitError(f"latency and replica delay must be finite numbers: {values}")
    if replica < 0:
        raise FitError(f"replica delay {replica} is negative")
    return latency - replica


def settling_tau(t, v, start, v_start, v_final):
    """Time from start until v has covered 1 - 1/e of the way from v_start to v_final."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if v_final == v_start:
        raise FitError("start and final values are equal")
    target = v_final - (v_final - v_start) / math.e
    edge = "rise" if v_final > v_start else "fall"
    after = t >= start
    try:
        reached = measure.crossings(t[after], v[after], target, edge, hysteresis=0)
    except measure.MeasureError as error:
        raise FitError(f"never reached {target:.4f} V: {error}") from error
    return float(reached[0] - start)


def charge(t, i, t0, t1):
    """Integral of a current over [t0, t1]."""
    t, i = np.asarray(t, dtype=float), np.asarray(i, dtype=float)
    if not t[0] <= t0 < t1 <= t[-1] * (1 + 1e-9):
        raise FitError(f"window {t0:.4g} to {t1:.4g} s outside the run")
    t1 = min(t1, t[-1])
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, i)], i[inside], [np.interp(t1, t, i)]))
    return float(np.trapezoid(values, times))


def filter_admittance(f, r1, c1, c2, r3, c3):
    """Admittance at vcp of the filter alone, vtune open."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return s * c2 + s * c1 / (1 + s * r1 * c1) + s * c3 / (1 + s * r3 * c3)


def fit_filter(f, admittance, guess):
    """R1, C1, C2, R3, C3 from the admittance at vcp, by least squares on log values."""
    f = np.asarray(f, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if len(f) < 10 or len(f) != len(admittance) or not np.all(np.isfinite(admittance)):
        raise FitError("admittance sweep is short or not finite")

    def residual(x):
        model = filter_admittance(f, *np.exp(x))
        error = (model - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, np.log(guess), x_scale=1.0, xtol=1e-12, ftol=1e-12)
    worst = float(np.abs(residual(result.x)).max())
    if worst > 0.02:
        raise FitError(f"filter fit leaves a {100 * worst:.1f} % error")
    return tuple(float(x) for x in np.exp(result.x)), worst


# corner and runs

class Corner:
    def __init__(self):
        self.name = loopsim.env("SIGNOFF_CORNER")
        self.header = loopsim.env("SIGNOFF_HEADER")
        self.netlist = loopsim.env("SIGNOFF_NETLIST")
        self.workdir = Path(loopsim.env("SIGNOFF_DIR"))
        self.vdd = float(loopsim.env("SIGNOFF_VDD"))
        self.temp = float(loopsim.env("SIGNOFF_TEMP"))


class Timer:
    """Wall time of each part of the bench, printed as it ends."""

    def __init__(self):
        self.times = {}

    @contextlib.contextmanager
    def part(self, name):
        start = time.monotonic()
        yield
        self.times[name] = time.monotonic() - start
        print(f"time_{name}_s = {self.times[name]:.1f}", flush=True)


def block_head(title, corner):
    return [title, f".include {corner.header}", f".include {corner.netlist}",
            ".option method=trap", f"vdd vdd 0 {corner.vdd}"]


FATAL = re.compile(r"Timestep too small.*|simulation\(s\) aborted.*|no convergence.*"
                   r"|Error: no such vector.*|could not find.*|Error on line.*|unknown subckt.*",
                   re.IGNORECASE)


def run_ngspice(deck_path, log_path):
    """ngspice in batch mode; a fatal message or a non-zero exit raises.

    A singular matrix reported while gmin stepping searches for the operating point is
    not fatal here (ff_cold shows one on the varactor wells and then converges). A run
    that really stops leaves a short wrdata file or a missing echo, and the readers
    catch that.
    """
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=log,
                                stderr=subprocess.STDOUT, cwd=deck_path.parent)
    text = Path(log_path).read_text(errors="replace")
    failure = FATAL.search(text)
    if result.returncode != 0 or failure:
        sys.stdout.write(text[-4000:])
        raise FitError(f"ngspice failed on {deck_path.name}: "
                       f"{failure.group(0).strip() if failure else result.returncode}")
    return text


def run(corner, name, lines):
    deck = corner.workdir / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return run_ngspice(deck, corner.workdir / f"{name}.log")


def echoed(text, names):
    """Values printed by 'echo NAME = value' lines, every one required."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FitError(f"{name} printed {len(found)} times")
        try:
            values[name] = float(found[0])
        except ValueError as error:
            raise FitError(f"{name} = {found[0]} is not a number") from error
        if not math.isfinite(values[name]):
            raise FitError(f"{name} = {found[0]} is not finite")
    return values


# ladder taps at 1.8 V, for the operating point's starting guess
LADDER = {"vcas": 1.5, "vb2": 1.25, "vb1": 0.85, "xbias.lmid": 0.85, "vmid": 0.85, "vb0": 0.45,
          "vend": 0.45}


def bias_nodeset(vdd, prefix=""):
    """Start the operating point from the ladder's own taps.

    Without it the operating point of the bias block at ff_cold lands on a false state
    (vmid -1.16 V, vend 2.53 V) and the transient keeps it.
    """
    taps = " ".join(f"v({prefix}{node})={volts * vdd / 1.8:.4f}" for node, volts in LADDER.items())
    return f".nodeset {taps}"


def check_ladder(vmid, vend, vdd):
    # vmid is a ladder tap on vdd; vend comes from the PNP reference and not from the supply
    for name, value, expected in (("vmid", vmid, 0.85 * vdd / 1.8), ("vend", vend, 0.45)):
        if not 0.8 * expected < value < 1.2 * expected:
            raise FitError(f"{name} = {value:.3f} V is far from {expected:.3f} V: "
                           f"the bias block is in a false state")


def bias_and_pump(corner, up, dn, cp_en=1, vpre=0, vpsel=0, pump_out="vcp"):
    """The bias block feeding the pump, with its codes at icode 2."""
    vdd = corner.vdd
    lines = ["xbias en nb pb ipump vcas vb0 vb1 vb2 vmid vend vdd 0 bias", bias_nodeset(vdd),
             f"xcp {up} {dn} cp_en icode0 icode1 icode2 vpre vpsel vmid vend {pump_out} "
             f"nb ipump vdd 0 cp",
             f"v_en en 0 {vdd}", f"v_cp_en cp_en 0 {vdd * cp_en}",
             f"v_vpsel vpsel 0 {vdd * vpsel}"]
    if vpre is not None:
        lines.append(f"v_vpre vpre 0 {vdd * vpre}")
    lines += [f"v_icode{k} icode{k} 0 {vdd * bit:.4f}"
              for k, bit in enumerate(loopsim.bits(ICODE, 3))]
    return lines


def static_switches(vdd, up_on, dn_on):
    """Pump switch gates held at CMOS levels for a DC reading."""
    return [f"v_up up 0 {vdd * up_on}", f"v_upb upb 0 {vdd * (1 - up_on)}",
            f"v_dn dn 0 {vdd * dn_on}", f"v_dnb dnb 0 {vdd * (1 - dn_on)}"]


# lock point, oscillator gain and band table

# Open-loop tuning runs. The tanks reach their swing within 1 % about 5 ns after the kick and
# the frequency settles sooner, so a point is read from 5 to 12 ns. A slower drift remains, so a
# 14 to 24 ns window reads every band up to 0.2 MHz lower (tt).
TUNE_STOP = 12e-9
TUNE_FROM = 5e-9
TARGET = N_DIV * FREF


def tuning(corner, points, name):
    """Open loop, every load in place, vtune forced: frequency at each (band, vtune) point."""
    return loopsim.tuning(corner.workdir, corner.header, corner.netlist, corner.vdd, points, name,
                          loopsim.Start(stop=TUNE_STOP, read_from=TUNE_FROM), runner=run_ngspice)


def band_search(corner):
    """The calibration's binary search at vmid: the highest band at or below 2.5 GHz, and the
    frequency of every band it read."""
    return loopsim.binary_band_search(
        lambda trial: tuning(corner, [(trial, 0.85)], f"band{trial}")[(trial, 0.85)], TARGET)


def open_loop_run(corner, band, vtune, name, stop, div_release=None, tune_step=None):
    """One open-loop run of the whole loop with vtune forced, optionally stepped."""
    vdd = corner.vdd
    lines = loopsim.deck_head(f"* wolquad open loop at the lock point ({name})",
                              corner.header, corner.netlist, vdd)
    lines += loopsim.code_sources(vdd, band)
    if div_release is None:
        lines.append(f"v_div_rst div_rst 0 {vdd}")
    else:
        lines.append(f"v_div_rst div_rst 0 pwl(0 {vdd} {div_release:.5e} {vdd} "
                     f"{div_release + 50e-12:.5e} 0)")
    lines.append(f"v_pfd_rst pfd_rst 0 {vdd}")
    if tune_step is None:
        lines.append(f"v_tune vtune 0 {vtune:.5f}")
    else:
        at, height = tune_step
        lines.append(f"v_tune vtune 0 pwl(0 {vtune:.5f} {at:.5e} {vtune:.5f} "
                     f"{at + 0.5e-9:.5e} {vtune + height:.5f})")
    # Under the kit's hsa mode the operating point can land with vcp above the supply and the
    # short R3 conducting tens of mA, and a .nodeset does not stop it, so the filter nodes are
    # held at vtune for the operating point.
    lines.append(f".ic v(xpll.vcp)={vtune:.5f} v(xpll.xlpf.nz)={vtune:.5f}")
    # the detector's retiming flop starts holding the dividers in reset, as the logic leaves it
    lines.append(f".ic v(xpll.xpfd.ty)={vdd:.4f} v(xpll.xpfd.tq)=0")
    waves = ["v(xpll.ip)", "v(xpll.in)", "v(fdiv)", "i(v_tune)", "v(ref)", "v(ref_late)",
             "v(xpll.rst_div)"]
    lines += [f".save {' '.join(waves)}",
              ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
              f"tran 5p {stop:.5e} 0 {loopsim.MAX_STEP}",
              f"wrdata {corner.workdir / (name + '.txt')} {' '.join(waves)}",
              ".endc", ".end"]
    run(corner, name, lines)
    data = loopsim.read_run(corner.workdir / f"{name}.txt",
                            ["xpll.ip", "xpll.in", "fdiv", "i(v_tune)", "ref", "ref_late",
                             "xpll.rst_div"], stop)
    data["diff"] = data["xpll.ip"] - data["xpll.in"]
    return data


def lpf_step_charge(corner, vtune, at, height, t0, t1):
    """Charge that the filter alone takes from vtune for the same step, vcp left floating."""
    stop = float(f"{t1 + 1e-9:.5e}")
    lines = block_head("* wolquad filter alone under the vtune step", corner)
    lines += ["xlpf vcp vtune vpre vdd 0 lpf", "v_vpre vpre 0 0",
              f"v_tune vtune 0 pwl(0 {vtune:.5f} {at:.5e} {vtune:.5f} "
              f"{at + 0.5e-9:.5e} {vtune + height:.5f})",
              ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
              f"tran 5p {stop:.5e} 0 {loopsim.MAX_STEP}",
              f"wrdata {corner.workdir / 'lpf_step.txt'} i(v_tune)", ".endc", ".end"]
    run(corner, "lpf_step", lines)
    data = loopsim.read_run(corner.workdir / "lpf_step.txt", ["i(v_tune)"], stop)
    return -charge(data["time"], data["i(v_tune)"], t0, t1)


# Settle, window and step times of the two runs around the lock point (s). The logic's
# div_rst falls at LAUNCH, and the detector's retiming flop releases the dividers on the
# reference edge at 6.4 ns.
SETTLE = 6e-9
WINDOW = 10e-9
LAUNCH = 2e-9
STEP_AT = 22.6e-9
STEP_HEIGHT = 0.02
STEP_STOP = 27e-9
LEAK_LIMIT = 1e-4


def oscillator_at_lock(corner, band, vtune):
    """Kvco from +-50 mV about the lock vtune, the divider's latency, the detector's replica
    of it and the varactor load.

    Both runs release the dividers at the same time and are read over the same window,
    so any drift of the start-up cancels in the slope. The lower run then steps vtune up
    by 20 mV, and the charge that the varactors take, over whole oscillator periods, gives
    their capacitance on vtune.
    """
    low = open_loop_run(corner, band, vtune - KVCO_STEP, "kvco_low", STEP_STOP,
                        div_release=LAUNCH, tune_step=(STEP_AT, STEP_HEIGHT))
    high = open_loop_run(corner, band, vtune + KVCO_STEP, "kvco_high", STEP_AT,
                         div_release=LAUNCH)

    from model import retime  # it imports this module

    frequencies, latencies, replicas, retimes = [], [], [], []
    for data in (low, high):
        replicas.append(replica_delay(data["time"], data["ref"], data["ref_late"],
                                      corner.vdd / 2))
        retimes.append(retime.retime_delay(data["time"], data["ref"], data["xpll.rst_div"],
                                           corner.vdd / 2))
        release = measure.crossings(data["time"], data["xpll.rst_div"], corner.vdd / 2, "fall")[0]
        keep = (data["time"] > SETTLE) & (data["time"] < SETTLE + WINDOW)
        f = measure.frequency(data["time"][keep], data["diff"][keep], 0.0)
        frequencies.append(f)
        try:
            edge = first_edge_after(data["time"], data["fdiv"], corner.vdd / 2, release)
            latencies.append(divider_latency(release, edge, 1 / f))
        except (FitError, measure.MeasureError):
            latencies.append(None)
    latency_missing = None
    if None in latencies:
        swing = np.ptp(high["diff"][high["time"] > STEP_AT - 2e-9])
        latency_missing = (f"no divider edge within {(STEP_AT - release) * 1e9:.1f} ns of release "
                           f"(tank swing {swing:.3f} V peak to peak at the end of the run)")
    kvco = kvco_slope(frequencies[0], frequencies[1], vtune - KVCO_STEP, vtune + KVCO_STEP)

    # whole oscillator periods on either side of the step
    rises = measure.crossings(low["time"], low["diff"], 0.0, "rise")
    t0 = rises[rises < STEP_AT - 0.2e-9][-1]
    t1 = rises[rises < STEP_STOP - 0.1e-9][-1]
    before = rises[(rises > SETTLE) & (rises < t0)]
    total = -charge(low["time"], low["i(v_tune)"], t0, t1)
    leak = -charge(low["time"], low["i(v_tune)"], before[0], before[-1]) / (before[-1] - before[0])
    if abs(leak) > LEAK_LIMIT:
        raise FitError(f"vtune draws {leak:.3e} A before the step: a false operating point")
    filter_share = lpf_step_charge(corner, vtune - KVCO_STEP, STEP_AT, STEP_HEIGHT, t0, t1)
    c_varactor = (total - leak * (t1 - t0) - filter_share) / STEP_HEIGHT
    if not 0 < c_varactor < 20e-12:
        raise FitError(f"varactor load {c_varactor:.3e} F is not plausible")
    latency = None if latency_missing else float(np.mean(latencies))
    replica = float(np.mean(replicas))
    delay = float(np.mean(retimes))
    return {"kvco": kvco, "f_low": frequencies[0], "f_high": frequencies[1],
            "div_latency": latency, "div_latency_missing": latency_missing,
            "ref_replica": replica, "retime_delay": delay,
            "release_error": None if latency is None else release_error(delay + latency, replica),
            "c_varactor": c_varactor}


def band_table(corner, points, name, known=None, table=None):
    """Frequencies at (band, vtune) points on the 0.4, 0.85 and 1.3 V grid, None elsewhere.

    Points already in known (band to frequency at 0.85 V, as the search reads them) or in
    table are not run again, and table's entries are kept.
    """
    known = known or {}
    table = table or [[None] * len(TABLE_VTUNE) for _ in range(BANDS)]
    measured = {(b, v): f for b, row in enumerate(table) for v, f in zip(TABLE_VTUNE, row)
                if f is not None}
    measured.update({(b, 0.85): f for b, f in known.items()})
    points = [point for point in points if point not in measured]
    if points:
        measured.update(tuning(corner, points, name))
    return [[measured.get((b, v)) for v in TABLE_VTUNE] for b in range(BANDS)]


def table_points(band, full=False):
    """Every point, or the lock band alone at the three voltages."""
    bands = range(BANDS) if full else [band]
    return [(b, v) for b in bands for v in TABLE_VTUNE]


# pump current

# At tt with vcp at 0.6468 V the up point's gmin stepping ended in a false solution with the
# source bias at 127 V and no up current, while 10 mV either side gave 288 uA. A point that
# gives a current of the wrong sign is taken again this far off, on each side in turn.
PUMP_RETRY_V = 0.01


def pump_point(corner, vcp):
    """Up and down currents at one vcp, each from an operating point of its own."""
    lines = block_head("* wolquad pump current at the lock vtune, icode 2", corner)
    lines += bias_and_pump(corner, "up upb", "dn dnb")
    lines += static_switches(corner.vdd, 1, 0)
    lines += [f"v_cp vcp 0 {vcp:.5f}", ".control", "set num_threads=1"]
    sweeps = {"up": (1, 0), "down": (0, 1)}
    for name, (up_on, dn_on) in sweeps.items():
        lines += [f"alter v_up dc = {corner.vdd * up_on}", f"alter v_upb dc = {corner.vdd * (1 - up_on)}",
                  f"alter v_dn dc = {corner.vdd * dn_on}", f"alter v_dnb dc = {corner.vdd * (1 - dn_on)}",
                  "op", f"let pump_{name} = i(v_cp)", f'echo "pump_{name} = $&pump_{name}"']
    lines += [".endc", ".end"]
    values = echoed(run(corner, "pump", lines), [f"pump_{name}" for name in sweeps])

    # current into the source's + terminal: up pushes into it, down pulls out
    return {"up": values["pump_up"], "down": -values["pump_down"]}


def pump_current(corner, vcp):
    """Up and down currents at icode 2 with vcp held at the lock vtune, DC, switch gates held.

    Each is an operating point of its own, since a DC sweep of vcp fell back on gmin stepping
    at every point and took about 25 s for the one value that is used.
    """
    tried = []
    for at in (vcp, vcp - PUMP_RETRY_V, vcp + PUMP_RETRY_V):
        currents = pump_point(corner, at)
        tried.append((at, currents))
        if all(value > 0 for value in currents.values()):
            if at != vcp:
                print(f"pump current taken at vcp {at:.4f} V, as the point at {vcp:.4f} V gave "
                      f"{tried[0][1]}")
            return currents["up"], currents["down"]
    raise FitError(f"pump currents have the wrong sign: {tried}")


# filter

def filter_values(corner):
    """R1, C1, C2, R3 and C3 fitted to an AC sweep of the transistor filter."""
    lines = block_head("* wolquad filter admittance at vcp", corner)
    lines += ["xlpf vcp vtune vpre vdd 0 lpf", "v_vpre vpre 0 0",
              "v_cp vcp 0 dc 0.85 ac 1",
              ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
              "ac dec 20 1k 10g",
              "let yr = real(-i(v_cp))", "let yi = imag(-i(v_cp))",
              f"wrdata {corner.workdir / 'lpf_ac.txt'} yr yi",
              ".endc", ".end"]
    run(corner, "lpf_ac", lines)
    data = measure.read_wrdata(corner.workdir / "lpf_ac.txt", ["yr", "yi"])
    guess = (14e3, 36e-12, 1.2e-12, 2e3, 0.1e-12)
    values, worst = fit_filter(data["time"], data["yr"] + 1j * data["yi"], guess)
    return dict(zip(("r1", "c1", "c2", "r3", "c3"), values)), worst


# detector, pump and filter in lock

# The mean pump current settles to within 1 nA after the first cycle (tt), and the ripple to
# 0.02 dB, so the last four of six cycles are read.
SPUR_CYCLES = 6
SPUR_READ = 4
SPUR_SOURCE_OHM = 50
SPUR_EDGE = 50e-12
SPUR_FIRST = 2e-9


def lock_run(corner, name, offset, vtune, c_varactor, waves=False):
    """PFD, pump, filter and bias in lock: fdiv offset from ref by a static phase error."""
    vdd = corner.vdd
    high = TREF / 2 - SPUR_EDGE
    stop = SPUR_FIRST + SPUR_CYCLES * TREF
    lines = block_head("* wolquad detector, pump and filter in lock", corner)
    lines += [
        f"v_ref_source ref_source 0 pulse(0 {vdd} {SPUR_FIRST:.5e} {SPUR_EDGE} {SPUR_EDGE} "
        f"{high:.5e} {TREF:.5e})",
        f"r_ref_source ref_source ref {SPUR_SOURCE_OHM}",
        f"v_div_source div_source 0 pulse(0 {vdd} {SPUR_FIRST + offset:.5e} {SPUR_EDGE} "
        f"{SPUR_EDGE} {high:.5e} {TREF:.5e})",
        f"r_div_source div_source fdiv {SPUR_SOURCE_OHM}",
        "v_pfd_rst pfd_rst 0 0",
        "xpfd ref fdiv pfd_rst up upb dn dnb 0 rst_div ref_late vdd 0 pfd",
    ]
    lines += bias_and_pump(corner, "up upb", "dn dnb", pump_out="vcp_pump")
    lines += [
        # zero-volt probe for the pump's output current
        "v_probe vcp_pump vcp 0",
        "xlpf vcp vtune vpre vdd 0 lpf",
        # the varactors' load on vtune as measured on the oscillator at the lock point
        f"c_varactor vtune 0 {c_varactor:.5e}",
        f".ic v(vcp)={vtune:.5f} v(xlpf.nz)={vtune:.5f} v(vtune)={vtune:.5f} v(vcp_pump)={vtune:.5f}",
    ]
    saved = ["v(vtune)", "i(v_probe)", "v(ref)", "v(fdiv)", "v(ref_late)"] + (
        ["v(up)", "v(dn)"] if waves else [])
    lines += [f".save {' '.join(saved)}",
              ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
              f"tran 5p {stop:.5e} 0 10p",
              f"wrdata {corner.workdir / (name + '.txt')} {' '.join(saved)}",
              ".endc", ".end"]
    run(corner, name, lines)
    names = ["vtune", "i(v_probe)", "ref", "fdiv", "ref_late"] + (["up", "dn"] if waves else [])
    data = loopsim.read_run(corner.workdir / f"{name}.txt", names, stop)
    read_start = SPUR_FIRST + (SPUR_CYCLES - SPUR_READ) * TREF
    data["read_start"] = read_start
    data["mean_current"] = charge(data["time"], data["i(v_probe)"], read_start,
                                  read_start + SPUR_READ * TREF) / (SPUR_READ * TREF)
    data["replica"] = replica_delay(data["time"], data["ref"], data["ref_late"], vdd / 2)

    # the detector compares fdiv with its delayed reference, so the error is read there
    late = measure.crossings(data["time"], data["ref_late"], vdd / 2)
    div = measure.crossings(data["time"], data["fdiv"], vdd / 2)
    div = div[div > read_start - TREF / 2]
    data["edge_error"] = float(np.mean(measure.edge_errors(late, div)))
    return data


def balance_offset(mean_current, start, slope, tolerance=2e-9, tries=8):
    """fdiv's offset from ref for zero mean pump current; returns it and the last reading.

    mean_current(index, offset) runs one lock run and returns its mean current and data. The
    first step uses slope, the pump current over the reference period, since the up pulse widens
    by the divider's extra lag, and the later ones are secant steps.
    """
    if not slope > 0:
        raise FitError(f"the starting slope {slope!r} A/s is not positive")
    offsets, currents = [start], []
    for index in range(tries):
        current, data = mean_current(index, offsets[-1])
        currents.append(current)
        print(f"spur search: offset {offsets[-1] * 1e12:8.2f} ps, "
              f"mean pump current {current * 1e9:9.2f} nA", flush=True)
        if abs(current) < tolerance:
            return offsets[-1], current, data, len(currents)
        if len(offsets) > 1:
            slope = (currents[-1] - currents[-2]) / (offsets[-1] - offsets[-2])
            if slope <= 0:
                raise FitError("mean pump current does not rise with the divider's lag")
        offsets.append(offsets[-1] - current / slope)
    raise FitError(f"mean pump current still {currents[-1] * 1e9:.1f} nA after {tries} runs")


def reference_spur(corner, vtune, c_varactor, kvco, replica, icp):
    """Static phase error for zero mean pump current, then the spur.

    The search moves fdiv against ref at the detector's ports and starts at the replica delay
    that the oscillator runs read, where fdiv meets ref_late. The static error is then read at
    the detector's own inputs, fdiv against the delayed reference.
    """
    def mean_current(index, offset):
        data = lock_run(corner, f"spur_{index}", offset, vtune, c_varactor, waves=True)
        return data["mean_current"], data

    offset, current, data, runs = balance_offset(mean_current, replica, icp / TREF)
    ripple = fourier_amplitude(data["time"], data["vtune"], FREF, data["read_start"], SPUR_READ)
    keep = data["time"] > data["read_start"] - TREF / 2
    widths = overlap_widths(data["time"][keep], data["up"][keep], data["dn"][keep], corner.vdd / 2)
    return {"static_error": data["edge_error"], "port_offset": offset,
            "ref_replica": data["replica"], "mean_current": current,
            "ripple": ripple, "spur": spur_dbc(kvco, ripple), "pfd_reset": float(np.mean(widths)),
            "runs": runs}


# preset, droop

PRESET_AT = 10e-9
PRESET_STOP = 3e-6
PRESET_FROM = 0.4

# the typical varactor load, for the ladder's run, which ends before the step
LADDER_VARACTOR_F = 0.96e-12


def preset_run(corner, c_varactor, stop, name):
    """vpre raised at PRESET_AT with vcp at 0.4 V; returns the waves, vmid and vend before it."""
    vdd = corner.vdd
    lines = block_head("* wolquad preset from 0.4 V to vmid", corner)
    lines += bias_and_pump(corner, "up upb", "dn dnb", vpre=None)
    lines += static_switches(vdd, 0, 0)
    lines += [f"v_vpre vpre 0 pwl(0 0 {PRESET_AT:.4e} 0 {PRESET_AT + 50e-12:.4e} {vdd})",
              "xlpf vcp vtune vpre vdd 0 lpf",
              f"c_varactor vtune 0 {c_varactor:.5e}",
              f".ic v(vcp)={PRESET_FROM} v(xlpf.nz)={PRESET_FROM} v(vtune)={PRESET_FROM}",
              ".save v(vcp) v(vmid) v(vend)",
              ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
              f"tran 1n {stop:.4e} 0 2n",
              f"wrdata {corner.workdir / (name + '.txt')} v(vcp) v(vmid) v(vend)",
              ".endc", ".end"]
    run(corner, name, lines)
    data = loopsim.read_run(corner.workdir / f"{name}.txt", ["vcp", "vmid", "vend"], stop)
    before = data["time"] < PRESET_AT
    vmid = float(data["vmid"][before][-1])
    vend = float(data["vend"][before][-1])
    check_ladder(vmid, vend, vdd)
    return data, vmid, vend


def ladder(corner):
    """vmid and vend from the ladder, read just before the preset step."""
    _, vmid, vend = preset_run(corner, LADDER_VARACTOR_F, PRESET_AT + 2e-9, "ladder")
    return {"vmid": vmid, "vend": vend}


def preset(corner, c_varactor):
    """vpre raised with vcp at 0.4 V: time to cover 1 - 1/e of the way to vmid."""
    data, vmid, vend = preset_run(corner, c_varactor, PRESET_STOP, "preset")
    tau = settling_tau(data["time"], data["vcp"], PRESET_AT, PRESET_FROM, vmid)
    return {"vmid": vmid, "vend": vend, "tau": tau}


# far above the standby leak at ff and 125 C (0.29 to 0.37 nA)
MAX_LEAK = 100e-9


def droop(corner, band, vtune, c_total):
    """Standby leakage on the filter: pump and oscillator off, bias on, vtune held."""
    vdd = corner.vdd
    lines = loopsim.deck_head("* wolquad standby leakage on the filter", corner.header,
                              corner.netlist, vdd)
    levels = {"en": 1, "vco_en": 0, "cp_en": 0, "sense_en": 0, "vpre": 0, "vpsel": 0}
    lines += [line for line in loopsim.code_sources(vdd, band)
              if line.split()[1] not in levels]
    lines += [f"v_{name} {name} 0 {vdd * level}" for name, level in levels.items()]
    # Without the filter's nodes set near vtune, source stepping at ss_hot ended in a solution
    # with vcp at -6.5 V and 45 V across R1, which read a leak of 45 mA.
    lines += [f"v_div_rst div_rst 0 {vdd}", f"v_pfd_rst pfd_rst 0 {vdd}",
              f"v_tune vtune 0 {vtune:.5f}", bias_nodeset(vdd, "xpll."),
              f".nodeset v(xpll.vcp)={vtune:.5f} v(xpll.xlpf.nz)={vtune:.5f}",
              ".control", "set num_threads=1", "op",
              "let leak = i(v_tune)", 'echo "leak = $&leak"', ".endc", ".end"]
    text = run(corner, "droop", lines)
    leak = echoed(text, ["leak"])["leak"]
    if not abs(leak) < MAX_LEAK:
        raise FitError(f"standby leak {leak:.3e} A on vtune is not a physical one; the operating "
                       "point is not the standby state")
    # the held source supplies what the nodes would lose, so the free node moves by i / C
    return leak / c_total, leak


# parameters

def validate_params(params):
    """The fitted dict as the logic's model deck reads it; raises on a missing or bad value.

    A value may be None only where params["not_measured"] gives the reason.
    """
    if not isinstance(params, dict):
        raise FitError("parameters must be a dict")
    reasons = params.get("not_measured", {})
    if not isinstance(reasons, dict) or not all(isinstance(r, str) and r for r in reasons.values()):
        raise FitError("not_measured must map keys to reasons")
    missing = [key for key in PARAM_KEYS if key not in params]
    if missing:
        raise FitError(f"missing parameters: {', '.join(missing)}")
    for key in PARAM_KEYS:
        value = params[key]
        if key == "band_table_hz":
            if (not isinstance(value, list) or len(value) != BANDS
                    or any(not isinstance(row, list) or len(row) != len(TABLE_VTUNE) for row in value)):
                raise FitError("band_table_hz must hold 16 rows of 3 values")
            for row in value:
                for f in row:
                    if f is not None and not (isinstance(f, (int, float)) and 1e9 < f < 5e9):
                        raise FitError(f"band table entry {f!r} is not a frequency in Hz")
            continue
        if value is None and key in reasons:
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FitError(f"{key} = {value!r} is not a finite number")
        if key not in ("droop_v_per_s", "div_latency_s", "sensor_offset_deg") and value <= 0:
            raise FitError(f"{key} = {value!r} must be positive")
    return params


def write_params(params, path):
    validate_params(params)
    Path(path).write_text(json.dumps(params, indent=1) + "\n")
    return Path(path)


def load_params(path):
    """Read the fitted parameters back, as model/logic_loop.py takes them."""
    try:
        document = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise FitError(f"{path}: {error}") from error
    if not isinstance(document, dict):
        raise FitError(f"{path}: not a parameter dict")
    return validate_params(document)


def loop_params(params, icp=None):
    """The linear loop at the fitted values; the varactors count into C3."""
    return loop.LoopParams(
        icp=params["icp_a"] if icp is None else icp, r1=params["r1_ohm"], c1=params["c1_f"],
        c2=params["c2_f"], r3=params["r3_ohm"], c3=params["c3_f"], c_varactor=0.0,
        kvco=params["kvco_hz_per_v"], n=params["n_div"], tref=1 / params["fref_hz"])


# Icp times Kvco that the pump code aims at, in uA MHz/V at 100 uA a code step
PUMP_TARGET = 20000


def pump_code(kvco_hz_per_v):
    """The pump code that brings 100 uA (icode + 1) Kvco nearest PUMP_TARGET."""
    if not kvco_hz_per_v > 0:
        raise FitError(f"oscillator gain {kvco_hz_per_v} is not positive")
    return min(7, max(0, round(PUMP_TARGET / (100 * kvco_hz_per_v / 1e6)) - 1))


def loop_figures(params, icp=None):
    p = loop_params(params, icp)
    return {"bw_mhz": loop.closed_loop_bw_hz(p) / 1e6, "pm_deg": loop.phase_margin_deg(p),
            "crossover_mhz": loop.crossover_hz(p) / 1e6}
