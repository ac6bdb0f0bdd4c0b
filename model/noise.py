"""Random jitter of the loop at the lock point, from simulated device noise and sensitivities."""

import math
import re
from pathlib import Path

import numpy as np

from model import fit, loop, netlist
from wolquad import loopsim, measure

ROOT = Path(__file__).resolve().parent.parent
F0 = fit.N_DIV * fit.FREF
BAND = (10e3, 39e6)


class NoiseError(fit.FitError):
    """A noise figure that could not be simulated or read."""


# integration

def rms_jitter_s(f, s_phi, band=BAND, f0=F0):
    """rms jitter at f0 of a single-sided phase noise S_phi (rad^2/Hz) integrated over band.

    The spectrum is interpolated on a log-log scale, so it must be positive and cover the band.
    """
    f = np.asarray(f, dtype=float)
    s_phi = np.asarray(s_phi, dtype=float)
    if f.ndim != 1 or f.shape != s_phi.shape or len(f) < 2:
        raise NoiseError("phase noise must be two equal one-dimensional arrays")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s_phi))) or np.any(np.diff(f) <= 0):
        raise NoiseError("phase noise has a non-finite value or frequencies that do not rise")
    if np.any(s_phi < 0):
        raise NoiseError("phase noise is negative")
    if f[0] > band[0] * (1 + 1e-9) or f[-1] < band[1] * (1 - 1e-9):
        raise NoiseError(f"phase noise covers {f[0]:.4g} to {f[-1]:.4g} Hz, not the band "
                         f"{band[0]:.4g} to {band[1]:.4g} Hz")
    grid = np.geomspace(band[0], band[1], 2001)
    variance = np.trapezoid(log_interp(grid, f, s_phi), grid)
    return float(math.sqrt(variance) / (2 * math.pi * f0))


def dbc_per_hz(s_phi):
    """L(f) in dBc/Hz of a single-sided phase noise S_phi."""
    return 10 * np.log10(np.asarray(s_phi, dtype=float) / 2)


# transfer functions to the output phase

def reference_gain(f, params):
    """Output phase over a phase at the detector's input: N G / (1 + G)."""
    p = fit.loop_params(params)
    g = loop.open_loop(f, p)
    return p.n * g / (1 + g)


def oscillator_gain(f, params):
    """Output phase over the free-running oscillator's own phase: 1 / (1 + G)."""
    g = loop.open_loop(f, fit.loop_params(params))
    return 1 / (1 + g)


def vtune_gain(f, params):
    """Output phase (rad) over a voltage in series with vtune (V), loop closed."""
    p = fit.loop_params(params)
    f = np.asarray(f, dtype=float)
    return p.kvco / (1j * f) * oscillator_gain(f, params)


def pump_gain(f, params):
    """Output phase (rad) over a noise current into the filter (A), loop closed."""
    p = fit.loop_params(params)
    return 2 * math.pi / p.icp * reference_gain(f, params)


# impulse sensitivity from charge kicks

def channel_phase(t, v, period):
    """Excess phase of v's rising and of its falling zero crossings, each against a carrier of the
    given period, unwrapped and started at zero: two (times, phases) pairs."""
    channels = []
    for edge in ("rise", "fall"):
        try:
            times = measure.crossings(t, v, 0.0, edge)
        except measure.MeasureError as error:
            raise NoiseError(f"tank voltage: {error}") from error
        if len(times) < 4:
            raise NoiseError(f"only {len(times)} {edge} crossings of the tank voltage")
        phase = np.unwrap(-2 * np.pi * times / period)
        channels.append((times, phase - phase[0]))
    return channels


def tank_phases(t, i_diff, q_diff, period):
    """Excess phase of the rising and falling crossings of both tanks: four (times, phases)."""
    return channel_phase(t, i_diff, period) + channel_phase(t, q_diff, period)


def kick_steps(channels, kicks, settle, before):
    """Phase step of each kick, from one quadratic fit to the settled crossings either side.

    Every crossing channel keeps an offset of its own and shares the quadratic and the step.
    Crossings from each kick to settle after it are left out, and the fit before the first kick
    starts `before` ahead of it. Returns the steps and the rms residual of the fits.
    """
    kicks = np.asarray(kicks, dtype=float)
    if len(kicks) < 2 or np.any(np.diff(kicks) <= settle):
        raise NoiseError("kicks must be further apart than the settling time")
    starts = np.concatenate([[kicks[0] - before], kicks[:-1] + settle])
    ends = np.concatenate([kicks[1:], [kicks[-1] + (kicks[-1] - kicks[-2])]])
    if any(times[0] > starts[0] for times, _ in channels):
        raise NoiseError("the run does not cover the first kick's fit window")
    steps, residuals = [], []
    for index, kick in enumerate(kicks):
        rows, values = [], []
        for number, (times, phase) in enumerate(channels):
            # a kick's leading edge comes KICK_WIDTH before its centre
            pre = (times >= starts[index]) & (times < kick - KICK_WIDTH)
            post = (times >= kick + settle) & (times < ends[index] - KICK_WIDTH)
            if pre.sum() < 2 or post.sum() < 2:
                raise NoiseError(f"kick {index} at {kick:.4g} s has too few settled crossings "
                                 "around it")
            use = pre | post
            x = (times[use] - kick) / 1e-9
            offset = np.zeros((len(x), len(channels)))
            offset[:, number] = 1
            rows.append(np.column_stack([offset, x, x ** 2, (times[use] > kick).astype(float)]))
            values.append(phase[use])
        design, values = np.vstack(rows), np.concatenate(values)
        solution, *_ = np.linalg.lstsq(design, values, rcond=None)
        steps.append(solution[-1])
        residuals.append(values - design @ solution)
    return np.array(steps), float(np.sqrt(np.mean(np.concatenate(residuals) ** 2)))


def phase_of(t, i_diff, times):
    """Phase of the I tank (rad, 0 at its rising zero crossing) at each of times."""
    rises = measure.crossings(t, i_diff, 0.0, "rise")
    phases = []
    for moment in times:
        index = np.searchsorted(rises, moment) - 1
        if index < 0 or index + 1 >= len(rises):
            raise NoiseError(f"no whole I cycle around {moment:.4g} s")
        phases.append(2 * np.pi * (moment - rises[index]) / (rises[index + 1] - rises[index]))
    return np.array(phases)


def amplitude_recovery(t, i_diff, kicks, period, spacing):
    """Time constant of the swing's return after the kick that moved it most (s).

    The swing is the peak of |I| in each half period. Its deviation from the mean of the half
    periods just before the kick is fitted with an exponential over the half periods that follow.
    """
    t, v = np.asarray(t, dtype=float), np.abs(np.asarray(i_diff, dtype=float))
    half = period / 2
    best = None
    for kick in kicks:
        edges = kick + half / 2 + np.arange(int(spacing / half)) * half
        before = [v[(t >= kick - (k + 1) * half) & (t < kick - k * half)].max() for k in range(1, 4)]
        after = np.array([v[(t >= a) & (t < a + half)].max() for a in edges])
        deviation = after - np.mean(before)
        if best is None or abs(deviation[0]) > abs(best[1][0]):
            best = (edges, deviation)
    edges, deviation = best
    # the swing still drifts from the start, so only the first part of the return is fitted
    use = np.abs(deviation) > 0.2 * abs(deviation[0])
    use &= np.cumsum(~use) == 0
    if use.sum() < 3:
        raise NoiseError("the swing recovers within two half periods of every kick, too fast to fit")
    slope = np.polyfit(edges[use] - edges[0], np.log(np.abs(deviation[use])), 1)[0]
    if not slope < 0:
        raise NoiseError("the swing does not return after the kicks")
    return float(-1 / slope)


# the loaded QVCO at the lock point

TANKS = ("ip", "in", "qp", "qn")
LOADED = "wq_loaded_qvco"
# blocks whose nodes follow the tanks; their nodes are held at each bias point of the cycle
TANK_BLOCKS = {"xvco": "qvco", "xdiv2": "div2_cml", "xdiv16": "div16_tspc", "xbuf_ip": "cml2cmos",
               "xbuf_in": "cml2cmos", "xbuf_qp": "cml2cmos", "xbuf_qn": "cml2cmos"}
# the coil's inner nodes sit behind its inductance, which is a short at DC, so they stay free
FREE_INSIDE = (".xcoil_",)
OUTPUTS = ("div2_out", "fdiv", "win", "fdiv_logic", "clk_ip", "clk_in", "clk_qp", "clk_qn")

KICKED = "xa"
START_KICK = 4e-3
FIRST_KICK = 6e-9
# about 1 % of the tank's charge swing at tt, which keeps the largest phase step near 7 mrad
# per tank
KICK_CHARGE = 10e-15
KICK_WIDTH = 10e-12
KICK_EDGE = 2e-12
KICKS = 20
# the swing returns with about 0.7 ns at tt, and the phase follows it
KICK_SPACING = 6
KICK_SETTLE = 4
KICK_BEFORE = 1.5e-9
KICK_STEP = 5e-12
BIAS_POINTS = 16


def qvco_lines(corner, title, band, vtune, copies=(KICKED,)):
    """Copies of the QVCO, each with its own bias block, dividers and buffers, vtune forced and
    the codes as the calibration leaves them. The QVCO's supply is v_vco."""
    vdd = corner.vdd
    lines = [title, f".include {corner.header}", f".include {corner.netlist}",
             f".include {ROOT / 'spice' / 'coil.spice'}", f".include {ROOT / 'spice' / 'qvco.spice'}",
             ".option method=trap", f"vdd vdd 0 {vdd}", f"v_vco vdd_vco 0 {vdd}",
             f".subckt {LOADED} vtune en rst_div b0 b1 b2 b3 t0 t1 t2 t3 t4 vdd vdd_vco vss",
             "xbias en nb pb ipump vcas vb0 vb1 vb2 vmid vend vdd vss bias",
             "xvco ip in qp qn vtune b0 b1 b2 b3 t0 t1 t2 t3 t4 en vss nb vcas vb0 vb1 vb2 vdd_vco vss qvco",
             "xdiv2 ip in qp qn en rst_div nb div2_out vdd vss div2_cml",
             "xdiv16 div2_out rst_div fdiv win fdiv_logic vdd vss div16_tspc"]
    for name, (plus, minus) in {"ip": ("ip", "in"), "in": ("in", "ip"), "qp": ("qp", "qn"),
                                "qn": ("qn", "qp")}.items():
        lines += [f"xbuf_{name} {plus} {minus} en nb clk_{name} vdd vss cml2cmos",
                  f"c_load_{name} clk_{name} vss 100f"]
    lines.append(f".ends {LOADED}")
    for copy in copies:
        lines += [f"{copy} vtune en rst_div b0 b1 b2 b3 t0 t1 t2 t3 t4 vdd vdd_vco 0 {LOADED}",
                  fit.bias_nodeset(vdd, f"{copy}.")]
    levels = {"en": 1}
    levels.update({f"b{k}": bit for k, bit in enumerate(loopsim.bits(band, 4))})
    levels.update({f"t{k}": bit for k, bit in enumerate(loopsim.bits(loopsim.TRIM_CODE, 5))})
    lines += [f"v_{name} {name} 0 {vdd * level:.4f}" for name, level in levels.items()]
    lines.append(f"v_tune vtune 0 {vtune:.5f}")
    return lines


def definitions(corner):
    text = "\n".join(Path(path).read_text() for path in
                     (corner.netlist, ROOT / "spice" / "coil.spice", ROOT / "spice" / "qvco.spice"))
    return netlist.subckt_definitions(text)


def held_nodes(corner, copy=KICKED):
    """Nodes of the blocks on the tanks, held at each bias point, tanks excepted."""
    subckts = definitions(corner)
    nodes = []
    for instance, subckt in TANK_BLOCKS.items():
        nodes += [node for node in netlist.internal_nodes(subckts, subckt, f"{copy}.{instance}")
                  if not any(part in node for part in FREE_INSIDE)]
    return nodes + [f"{copy}.{node}" for node in OUTPUTS]


def tank_names(copy=KICKED):
    return [f"{copy}.{node}" for node in TANKS]


def kick_times(count=KICKS, period=1 / F0):
    """Kick centres, KICK_SPACING periods apart plus a 1/count of a period each time, so that
    they walk once round the cycle."""
    return np.array([FIRST_KICK + k * (KICK_SPACING + 1 / count) * period for k in range(count)])


def kick_source(name, plus, minus, times, charge):
    """Current into plus and out of minus: a trapezoid of KICK_WIDTH carrying charge at each time."""
    height = charge / KICK_WIDTH
    points = ["0 0"]
    for centre in times:
        start = centre - KICK_WIDTH / 2 - KICK_EDGE / 2
        points += [f"{start:.6e} 0", f"{start + KICK_EDGE:.6e} {height:.6e}",
                   f"{start + KICK_WIDTH:.6e} {height:.6e}",
                   f"{start + KICK_WIDTH + KICK_EDGE:.6e} 0"]
    return f"{name} {minus} {plus} pwl({' '.join(points)})"


def echo_lines(names, path, first=False):
    """Control lines that write each vector's value to path as NAME = value.

    Values go to a file of their own because ngspice's notes on stderr can land in the middle of
    a line of its stdout.
    """
    lines = []
    for index, name in enumerate(names):
        arrow = ">" if first and index == 0 else ">>"
        lines.append(f'echo "{name} = $&{name}" {arrow} {path}')
    return lines


def read_values(path, names):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NoiseError(f"{path}: {error}") from error
    return fit.echoed(text, names)


def sample_lines(nodes, times):
    """meas lines that take every node at every one of times, as s_TIME_NODE."""
    lines, names = [], []
    for index, moment in enumerate(times):
        for number, node in enumerate(nodes):
            names.append(f"s_{index}_{number}")
            lines.append(f"meas tran s_{index}_{number} find v({node}) at={moment:.6e}")
    return lines, names


def kick_run(corner, band, vtune, name="isf", charge=KICK_CHARGE, count=KICKS):
    """One transient of the loaded QVCO with charge kicks into both tanks.

    Each kick into the I tank is followed a quarter period later by the same kick into the Q
    tank, at the same phase of its own swing, so the exchange of phase between the cores that
    a kick into one of them starts cancels, and the pair's own phase step is left. Returns the
    tanks' and dividers' waveforms, the kick times, the bias-point times with {node: voltages}
    of the tanks and held nodes over the cycle before the first kick, and the QVCO's power.
    """
    vdd = corner.vdd
    period = 1 / F0
    times = kick_times(count, period)
    stop = float(f"{times[-1] + KICK_SPACING * period:.4e}")
    lines = qvco_lines(corner, f"* wolquad QVCO charge kicks ({name})", band, vtune)
    ip, in_, qp, qn = tanks = tank_names()
    lines += [f"i_start_i {ip} {in_} pulse(0 {START_KICK:.4g} 20p 20p 20p 60p 1)",
              f"i_start_q {qp} {qn} pulse(0 {START_KICK:.4g} 120p 20p 20p 60p 1)",
              f"v_rst rst_div 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)",
              kick_source("i_isf_i", ip, in_, times, charge),
              kick_source("i_isf_q", qp, qn, times + period / 4, charge)]

    nodes = held_nodes(corner)
    dividers = [node for node in nodes if ".xdiv2." in node or ".xdiv16." in node]
    dividers += [f"{KICKED}.div2_out", f"{KICKED}.fdiv"]
    bias_times = FIRST_KICK - 1.1 * period + np.arange(BIAS_POINTS) * period / BIAS_POINTS
    measures, names = sample_lines(tanks + nodes, bias_times)
    values_path = corner.workdir / f"{name}_values.txt"
    saved = " ".join(f"v({node})" for node in tanks + nodes) + " i(v_vco)"
    lines += [f".save {saved}", ".control", "set num_threads=1",
              f"tran 1p {stop:.4e} 0 {KICK_STEP:.4e}"] + measures
    lines += [f"meas tran vco_current avg i(v_vco) from={FIRST_KICK - 10 * period:.6e} "
              f"to={FIRST_KICK - 0.1 * period:.6e}"]
    lines += echo_lines(names + ["vco_current"], values_path, first=True)
    lines += ["set wr_vecnames", "set wr_singlescale",
              f"wrdata {corner.workdir / (name + '.txt')} " + " ".join(f"v({n})" for n in tanks),
              f"wrdata {corner.workdir / (name + '_dividers.txt')} "
              + " ".join(f"v({n})" for n in tanks + dividers), ".endc", ".end"]
    fit.run(corner, name, lines)
    data = loopsim.read_run(corner.workdir / f"{name}.txt", tanks, stop)
    try:
        waves = measure.read_wrdata(corner.workdir / f"{name}_dividers.txt", tanks + dividers)
    except (OSError, measure.MeasureError) as error:
        raise NoiseError(f"divider waveforms: {error}") from error
    values = read_values(values_path, names + ["vco_current"])
    samples = {node: np.array([values[f"s_{index}_{number}"] for index in range(len(bias_times))])
               for number, node in enumerate(tanks + nodes)}
    power = -values["vco_current"] * vdd
    if not 1e-3 < power < 100e-3:
        raise NoiseError(f"the QVCO draws {power * 1e3:.2f} mW, not a running oscillator's power")
    return {"tanks": data, "kicks": times, "bias_times": bias_times, "samples": samples,
            "nodes": nodes, "waves": waves, "power": power}


def tank_sensitivity(steps, charge):
    """Phase step of one tank per unit charge (rad/C) from the steps of kick pairs: a pair moves
    the common phase by both tanks' shares, which the cores' symmetry makes equal."""
    if not charge > 0:
        raise NoiseError(f"kick charge {charge!r} is not positive")
    return np.asarray(steps, dtype=float) / (2 * charge)


def sensitivity(run, charge=KICK_CHARGE):
    """Phase sensitivity of one tank (rad/C) at each kick's phase, with the fit's residual and
    the swing's recovery time. A kick pair moves the pair's phase by twice one tank's share."""
    data = run["tanks"]
    period = 1 / F0
    i_diff = data[f"{KICKED}.ip"] - data[f"{KICKED}.in"]
    q_diff = data[f"{KICKED}.qp"] - data[f"{KICKED}.qn"]
    channels = tank_phases(data["time"], i_diff, q_diff, period)
    steps, residual = kick_steps(channels, run["kicks"], KICK_SETTLE * period, KICK_BEFORE)
    recovery = amplitude_recovery(data["time"], i_diff, run["kicks"], period,
                                  KICK_SPACING * period)
    if KICK_SETTLE * period < 1.25 * recovery:
        raise NoiseError(f"the swing recovers with {recovery * 1e9:.2f} ns, too slowly for "
                         f"kicks that are read {KICK_SETTLE} periods after them")
    if residual > 0.05 * np.sqrt(np.mean(steps ** 2)):
        raise NoiseError(f"the phase fits leave {residual * 1e3:.3f} mrad against steps of "
                         f"{np.sqrt(np.mean(steps ** 2)) * 1e3:.3f} mrad rms")
    return {"theta": phase_of(data["time"], i_diff, run["kicks"]),
            "per_coulomb": tank_sensitivity(steps, charge), "residual": residual,
            "recovery": recovery,
            "bias_theta": phase_of(data["time"], i_diff, run["bias_times"])}


# device noise at the cycle's bias points

NOISE_SWEEP = "dec 2 1e4 1e10"
HOLD_HENRY = 1e6
# the QVCO's bias nodes: its tails sit on nb behind the QVCO's own filter, its cascodes on vcas
BIAS_NODES = {"nb": "xvco.nbf", "vcas": "vcas"}
VARACTOR_TAPS = ("vb0", "vb1", "vb2")
NODE_SWEEP = "dec 5 1e4 1e8"


def read_raw(path, plot="Noise Spectral Density Curves"):
    """An ASCII raw file of one real plot: {vector name: values}."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"{path}: {error}") from error
    name = next((line.split(":", 1)[1] for line in lines if line.startswith("Plotname:")), "")
    if plot not in name:
        raise NoiseError(f"{path} holds the plot '{name.strip()}', not '{plot}'")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise NoiseError(f"{path}: not an ASCII raw file") from error
    numbers = [line.split()[-1] for line in lines[values:] if line.split()]
    if len(numbers) != count * points:
        raise NoiseError(f"{path}: {len(numbers)} values for {count} vectors of {points} points")
    try:
        table = np.array(numbers, dtype=float).reshape(points, count)
    except ValueError as error:
        raise NoiseError(f"{path}: a value is not a number") from error
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: a value is not finite")
    return {name: table[:, k] for k, name in enumerate(names)}


def hold_lines(nodes):
    """Each node held at DC through an inductor, free at every noise frequency."""
    lines = []
    for index, node in enumerate(nodes):
        lines += [f"l_h{index} {node} h{index} {HOLD_HENRY:g}", f"v_h{index} h{index} 0 0"]
    return lines


def held_noise(corner, band, vtune, run, name="held"):
    """.noise of the I tank's differential short-circuit current at each bias point, and the
    noise of the bias nodes that move the QVCO's frequency.

    The tanks are held by ideal sources, so the output is the noise current that each device
    drives into them, and every other node of the blocks on the tanks is held at its voltage of
    that moment through an inductor, which leaves it free at every noise frequency. Returns one
    {vector: spectrum} per bias point and {node: (frequency, V^2/Hz)}.
    """
    samples, nodes = run["samples"], run["nodes"]
    points = len(run["bias_times"])
    lines = qvco_lines(corner, f"* wolquad noise at the QVCO's bias points ({name})", band, vtune)
    lines.append("v_rst rst_div 0 0")
    lines += [f"v_hold_{node} {KICKED}.{node} 0 0" for node in TANKS]
    lines += hold_lines(nodes)
    lines += ["h_ip iout half v_hold_ip 0.5", "h_in half 0 v_hold_in -0.5",
              f"i_noise_in 0 {KICKED}.nb dc 0 ac 1",
              ".control", "set num_threads=1", "set sqrnoise", "set filetype=ascii"]
    for point in range(points):
        lines += [f"alter v_hold_{node} dc = {samples[f'{KICKED}.{node}'][point]:.6f}"
                  for node in TANKS]
        lines += [f"alter v_h{index} dc = {samples[node][point]:.6f}"
                  for index, node in enumerate(nodes)]
        # the spectra are the plot before the integrated noise
        lines += [f"noise v(iout) i_noise_in {NOISE_SWEEP} 1", "setplot previous",
                  f"write {corner.workdir / f'{name}_{point}.raw'}"]
    probed = {**BIAS_NODES, **{tap: tap for tap in VARACTOR_TAPS}}
    for label, node in probed.items():
        lines += [f"noise v({KICKED}.{node}) i_noise_in {NODE_SWEEP}", "setplot previous",
                  f"write {corner.workdir / f'{name}_{label}.raw'}"]
    lines += [".endc", ".end"]
    fit.run(corner, name, lines)
    spectra = [device_spectra(corner.workdir / f"{name}_{point}.raw") for point in range(points)]
    nodes_noise = {}
    for label in probed:
        raw = read_raw(corner.workdir / f"{name}_{label}.raw")
        nodes_noise[label] = (raw["frequency"], raw["onoise_spectrum"])
    return spectra, nodes_noise


# Frequency against the bias nodes, read on copies of the QVCO that share every time step: one
# as it is and one with a small current into each node. The swing settles within about 4 ns
# of the start and the frequency moves with it at once. Each current moves its node by about
# 1 mV at DC: nbf sits behind the QVCO's 200 kOhm filter resistor, vcas on the ladder.
STEER_STOP = 8e-9
STEER_FROM = 4.5e-9
STEER_CURRENT = {"nb": 5e-9, "vcas": 0.2e-6}


def steering_run(corner, band, vtune, name="steering"):
    """Frequency per volt on nb and on vcas (Hz/V), each from a copy with a current into it."""
    copies = ("xa",) + tuple(f"x{node}" for node in STEER_CURRENT)
    lines = qvco_lines(corner, f"* wolquad QVCO frequency against its bias ({name})", band, vtune,
                       copies)
    waves = []
    for copy in copies:
        ip, in_, qp, qn = tank_names(copy)
        lines += [f"i_start_i_{copy} {ip} {in_} pulse(0 {START_KICK:.4g} 20p 20p 20p 60p 1)",
                  f"i_start_q_{copy} {qp} {qn} pulse(0 {START_KICK:.4g} 120p 20p 20p 60p 1)"]
        waves += [f"{copy}.ip", f"{copy}.in"] + [f"{copy}.{BIAS_NODES[label]}"
                                                 for label in STEER_CURRENT]
    for label, current in STEER_CURRENT.items():
        lines.append(f"i_steer_{label} 0 x{label}.{BIAS_NODES[label]} dc {current:.4e}")
    lines += [f"v_rst rst_div 0 pwl(0 {corner.vdd} 2n {corner.vdd} 2.05n 0)",
              f".save {' '.join(f'v({wave})' for wave in waves)}",
              ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
              f"tran 1p {STEER_STOP:.4e} 0 {KICK_STEP:.4e}",
              f"wrdata {corner.workdir / (name + '.txt')} {' '.join(f'v({w})' for w in waves)}",
              ".endc", ".end"]
    fit.run(corner, name, lines)
    data = loopsim.read_run(corner.workdir / f"{name}.txt", waves, STEER_STOP)
    keep = data["time"] > STEER_FROM

    def reading(copy, node):
        frequency = measure.frequency(data["time"][keep],
                                      (data[f"{copy}.ip"] - data[f"{copy}.in"])[keep], 0.0)
        return frequency, float(np.mean(data[f"{copy}.{node}"][keep]))

    gains = {}
    for label in STEER_CURRENT:
        node = BIAS_NODES[label]
        base, moved = reading("xa", node), reading(f"x{label}", node)
        if not abs(moved[1] - base[1]) > 1e-5:
            raise NoiseError(f"the current into {node} moved it by "
                             f"{(moved[1] - base[1]) * 1e3:.4f} mV, too little to read")
        gains[label] = (moved[0] - base[0]) / (moved[1] - base[1])
    return gains


# device contributions

LEAF = re.compile(
    r"^onoise(?:\.m\.(?P<mos>.+?)\.m[^.]+\.(?P<mos_part>1overf|id|ig[bds]|rb[a-z]{2}|rd|rg|rs)"
    r"|_r\.(?P<res>.+?)(?:\.r(?:body|head|end\d))?_(?P<res_part>thermal|1overf)"
    r"|_q\.(?P<bjt>.+?)\.q[^.]*_(?P<bjt_part>1overf|ib|ic|rb|rc|re))$")
TOTAL = re.compile(r"^onoise(?:_spectrum|\.m\..+\.m[^.]+|_r\..+?(?:\.r(?:body|head|end\d))?"
                   r"|_q\..+\.q[^.]*)$")


def contributions(spectrum):
    """Device to (flicker, everything else) output spectra, from one .noise plot.

    Every output vector must be a device's part or a total, so a vector of a kind not known
    here stops the run instead of being left out.
    """
    devices = {}
    for name, values in spectrum.items():
        if not name.startswith("onoise"):
            continue
        match = LEAF.match(name)
        if match is None:
            if TOTAL.match(name):
                continue
            raise NoiseError(f"noise vector {name} is neither a device's part nor a total")
        kind = next(key for key in ("mos", "res", "bjt") if match.group(key))
        device, part = match.group(kind), match.group(f"{kind}_part")
        flicker, other = devices.setdefault(device, [np.zeros_like(values), np.zeros_like(values)])
        if part == "1overf":
            flicker += values
        else:
            other += values
    if not devices:
        raise NoiseError("the noise plot holds no device contribution")
    return devices


def device_spectra(path):
    """Each device's (flicker, other) spectra of one written .noise plot, with its "frequency"."""
    raw = read_raw(path)
    parts = contributions(raw)
    parts["frequency"] = raw["frequency"]
    return parts


VCO_GROUPS = (
    ("bias", r"xbias\.|xvco\.x[rcm]_nbf$"),
    ("pair", r"xvco\.xcore_[iq]\.xm_[pn]$"),
    ("tail", r"xvco\.xcore_[iq]\.xm_(tail|en)$"),
    ("varactor feeds", r"xvco\.xcore_[iq]\.xr_v\d[pn]$"),
    ("coupling", r"xvco\.xarray\.(xm_[iq](c[pn]|k[pn]|cen|ct)|xr_[iq][sg][pn]|xr_cb_\w+)$"),
    ("switches", r"xvco\.xarray\.(xm_[iq][bt]\d|xr_[iq][bt]\d[ab]|xm_t[np]\d)$"),
    ("coil", r"xvco\.xcoil_[iq]\."),
    ("loads", r"(xdiv2|xdiv16|xbuf_\w+)\."),
)


def group_of(device, groups, prefix=""):
    name = device[len(prefix):] if prefix and device.startswith(prefix) else device
    # the extracted array's resistors are the kit's fixed-width models, which wrap the plain
    # resistor in an instance of their own
    name = re.sub(r"\.x\d+$", "", name)
    for group, pattern in groups:
        if re.match(pattern, name):
            return group
    raise NoiseError(f"device {device} belongs to no noise group")


def log_interp(x, xs, ys):
    """Log-log interpolation of positive ys at x (zeros stay zero)."""
    xs, ys = np.asarray(xs, dtype=float), np.asarray(ys, dtype=float)
    result = np.exp(np.interp(np.log(x), np.log(xs), np.log(np.maximum(ys, 1e-300))))
    return np.where(result <= 1e-290, 0.0, result)


def periodic(theta, known_theta, known_values):
    """Linear interpolation of a function of phase, periodic in 2 pi."""
    known_theta = np.mod(known_theta, 2 * np.pi)
    order = np.argsort(known_theta)
    return np.interp(np.mod(theta, 2 * np.pi), known_theta[order],
                     np.asarray(known_values, dtype=float)[order], period=2 * np.pi)


# A tail's current goes to whichever side of its pair conducts, so its flicker reaches the I
# tank with the sign of the voltage that steers that pair; every other device sits in series
# with one tank node and keeps one sign over the cycle. The I core's coupling pair is driven
# by Q and draws from ip while qp is above qn.
STEERING = (
    (r"xvco\.xcore_i\.xm_(tail|en)$", "i", 1),
    (r"xvco\.xcore_q\.xm_(tail|en)$", "q", 1),
    (r"xvco\.xarray\.xm_i(ct|cen)$", "q", -1),
    (r"xvco\.xarray\.xm_q(ct|cen)$", "i", 1),
)


def flicker_sign(device, i_diff, q_diff, prefix=f"{KICKED}."):
    """Sign of a device's low-frequency transfer to the I tank's current at each bias point."""
    name = device[len(prefix):] if device.startswith(prefix) else device
    for pattern, tank, sign in STEERING:
        if re.match(pattern, name):
            return sign * np.sign(i_diff if tank == "i" else q_diff)
    return np.ones_like(np.asarray(i_diff, dtype=float))


def vco_phase_noise(sensitivity, bias_spectra, i_diff, q_diff, f, f0=F0, tanks=2):
    """Free-running phase noise of the QVCO from its own devices, by group: S_phi(f) in rad^2/Hz.

    sensitivity holds the phase step per unit charge into one tank (rad/C) at each bias point,
    i_diff and q_diff the tanks' differential voltages there, and bias_spectra, for each bias
    point, {device: (flicker, other)} spectra of the I tank's differential current (A^2/Hz) on
    the sweep's "frequency". White noise takes each device's spectrum at f0 through the
    sensitivity's mean square, which is Hajimiri and Lee's cyclostationary form with
    Gamma_eff = Gamma alpha. Flicker takes its spectrum at each offset through the mean of the
    sensitivity times its signed amplitude. The Q tank's devices add the same again (tanks=2),
    from the cores' symmetry. The bias block's devices are left out: they reach the tanks
    through nb, vcas and the varactor taps, which are taken apart.
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    f = np.asarray(f, dtype=float)
    sweep = bias_spectra[0]["frequency"]
    groups = {}
    devices = set().union(*(set(points) - {"frequency"} for points in bias_spectra))
    for device in sorted(devices):
        group = group_of(device, VCO_GROUPS, f"{KICKED}.")
        if group == "bias":
            continue
        white = np.array([log_interp(f0, sweep, points[device][1]) if device in points else 0.0
                          for points in bias_spectra])
        flicker = np.array([log_interp(f, sweep, points[device][0]) if device in points
                            else np.zeros_like(f) for points in bias_spectra])
        sign = flicker_sign(device, i_diff, q_diff)
        density = np.mean(sensitivity ** 2 * white) + np.mean(
            (sensitivity * sign)[:, None] * np.sqrt(flicker), axis=0) ** 2
        groups[group] = groups.get(group, 0) + tanks * density / (2 * np.pi * f) ** 2
    return groups


def frequency_noise(gain, f, frequency, density):
    """S_phi (rad^2/Hz) of a voltage noise density (V^2/Hz) through gain (Hz/V)."""
    return gain ** 2 * log_interp(f, frequency, density) / np.asarray(f, dtype=float) ** 2


# pump and filter

PUMP_SWEEP = "dec 5 1e4 1e8"


def pump_noise(corner, vtune, name="pump_noise"):
    """Noise current into vcp with both switches steering into it, held at the lock vtune, by
    device: {device: (flicker, other)} in A^2/Hz with its "frequency"."""
    lines = fit.block_head("* wolquad pump noise in lock", corner)
    lines += fit.bias_and_pump(corner, "up upb", "dn dnb")
    lines += fit.static_switches(corner.vdd, 1, 1)
    lines += [f"v_cp vcp 0 dc {vtune:.5f} ac 1", "h_out iout 0 v_cp 1",
              ".control", "set num_threads=1", "set sqrnoise", "set filetype=ascii",
              f"noise v(iout) v_cp {PUMP_SWEEP} 1", "setplot previous",
              f"write {corner.workdir / (name + '.raw')}", ".endc", ".end"]
    fit.run(corner, name, lines)
    return device_spectra(corner.workdir / f"{name}.raw")


FILTER_SWEEP = "dec 10 1e4 1e8"


def filter_noise(corner, vtune, c_varactor, name="filter_noise"):
    """Open-circuit noise voltage on vtune from the filter with the varactors' load, the pump's
    output left open (vcp held at DC only), by device."""
    lines = fit.block_head("* wolquad filter noise on vtune", corner)
    lines += ["xlpf vcp vtune vpre vdd 0 lpf", "v_vpre vpre 0 0",
              f"c_varactor vtune 0 {c_varactor:.5e}",
              f"l_hold vcp hold {HOLD_HENRY:g}", f"v_hold hold 0 {vtune:.5f}",
              "i_in 0 vcp dc 0 ac 1",
              ".control", "set num_threads=1", "set sqrnoise", "set filetype=ascii",
              f"noise v(vtune) i_in {FILTER_SWEEP} 1", "setplot previous",
              f"write {corner.workdir / (name + '.raw')}", ".endc", ".end"]
    fit.run(corner, name, lines)
    return device_spectra(corner.workdir / f"{name}.raw")


def device_sum(parts, pattern, f, flicker_weight=1.0, other_weight=1.0):
    """Sum over the devices whose name matches pattern, on f, the flicker and the rest weighted."""
    total = np.zeros_like(np.asarray(f, dtype=float))
    for device, value in parts.items():
        if device == "frequency" or not re.match(pattern, device):
            continue
        total += (flicker_weight * log_interp(f, parts["frequency"], value[0])
                  + other_weight * log_interp(f, parts["frequency"], value[1]))
    return total


# edge jitter of the detector and dividers
#
# A node that slews with a current I through its own capacitance is moved in time by the noise
# charge that reaches it during the edge: sigma_t^2 = S_i t_r / (2 I^2), with S_i the white
# noise current into the node, t_r the edge's length (its swing over its slew) and I the
# current that charges it at the crossing. Both come from the circuit held at the moment of
# the crossing: the node on an ideal source, whose DC current is I and whose noise current is
# S_i, and the other nodes through inductors. Every node of the path is held on its own source,
# so each one's noise is counted at its own edge and not again downstream.

EDGE_SWEEP = "dec 1 1e8 1e10"
EDGE_AT = 1  # index of 1 GHz in EDGE_SWEEP, inside the white part of every node's current
EDGE_GAP = 1.5e-9

# switching nodes from the tank to fdiv's rising edge, in order: (node, its pair or None)
DIVIDER_PATH = (("xdiv2.sp", "xdiv2.sn"), ("xdiv2.o1", None), ("xdiv2.o2", None),
                ("div2_out", None), ("xdiv16.y1", None), ("xdiv16.q1", None),
                ("xdiv16.y2", None), ("xdiv16.q2", None), ("xdiv16.y3", None),
                ("xdiv16.q3", None), ("xdiv16.y4", None), ("xdiv16.q4", None),
                ("xdiv16.q4b", None), ("fdiv", None))
# from the reference through the replica of the release path and the up flop to upb, which
# turns the source leg onto vcp
REFERENCE_PATH = ("ref", "xpfd.rty", "xpfd.rtq", "xpfd.rn1", "xpfd.rg", "xpfd.rq0", "xpfd.ry1",
                  "xpfd.rq1", "xpfd.ry2", "xpfd.rq2", "xpfd.ry3", "xpfd.rq3", "xpfd.ry4",
                  "xpfd.rq4", "xpfd.rq4b", "ref_late", "xpfd.y_up", "xpfd.ua", "upb")
# from fdiv through the dn flop to dn, which turns the sink leg onto vcp
DETECTOR_DIVIDER_PATH = ("fdiv", "xpfd.y_dn", "xpfd.db", "dn")


def crossing(t, v, before, after=-np.inf, first=False):
    """Last (or first) crossing of v's mid level between after and before: its moment, its
    slew (V/s) and the swing (V) in the window."""
    window = (t > after) & (t < before)
    values = v[window]
    if len(values) < 3:
        raise NoiseError("no samples in an edge's window")
    level = (values.max() + values.min()) / 2
    times, volts = t[window], values - level
    changes = np.flatnonzero((volts[:-1] < 0) != (volts[1:] < 0))
    if len(changes) == 0 or np.ptp(values) < 0.1:
        raise NoiseError("no edge in the window")
    k = changes[0] if first else changes[-1]
    moment = times[k] - volts[k] * (times[k + 1] - times[k]) / (volts[k + 1] - volts[k])
    slew = (volts[k + 1] - volts[k]) / (times[k + 1] - times[k])
    return float(moment), float(slew), float(np.ptp(values))


def path_edges(t, waves, path, end):
    """The edge of each node of path that leads to the last node's edge just before end.

    Each node's edge is its last crossing before the next node's, and within EDGE_GAP of it.
    Returns (moment, slew, swing) for each node.
    """
    edges = []
    later = end
    for node, pair in reversed(path):
        v = waves[node] - (waves[pair] if pair else 0)
        try:
            edges.append(crossing(t, v, later, later - EDGE_GAP))
        except NoiseError as error:
            raise NoiseError(f"{node}: {error} within {EDGE_GAP * 1e9:.1f} ns before "
                             f"{later * 1e9:.3f} ns") from error
        later = edges[-1][0]
    return edges[::-1]


def probe_lines(path):
    """An ideal source on every node of path (and its pair), with a CCVS that gives the node's
    current, differential for a pair, on e_K."""
    lines = []
    for index, (node, pair) in enumerate(path):
        lines.append(f"v_p{index} {node} 0 0")
        if pair:
            lines += [f"v_q{index} {pair} 0 0", f"h_p{index} e{index} m{index} v_p{index} 0.5",
                      f"h_q{index} m{index} 0 v_q{index} -0.5"]
        else:
            lines.append(f"h_p{index} e{index} 0 v_p{index} 1")
    return lines


def edge_lines(path, holds, instants, values_path):
    """For each edge: hold every node at its moment, read the probe's current from an operating
    point and its noise current at 1 GHz, into values_path as edge_i_K and edge_s_K."""
    lines, names = [f'echo "edges" > {values_path}'], []
    for index, values in enumerate(instants):
        lines += [f"alter {source} dc = {values[node]:.6f}" for node, source in holds.items()]
        node, pair = path[index]
        current = (f"(i(v_p{index}) - i(v_q{index})) / 2" if pair else f"i(v_p{index})")
        lines += ["op", f"let edge_i_{index} = {current}"]
        lines += echo_lines([f"edge_i_{index}"], values_path)
        # the spectra are the plot before the integrated noise
        lines += [f"noise v(e{index}) i_noise_in {EDGE_SWEEP}", "setplot previous",
                  f"let edge_s_{index} = onoise_spectrum[{EDGE_AT}]"]
        lines += echo_lines([f"edge_s_{index}"], values_path)
        names += [f"edge_i_{index}", f"edge_s_{index}"]
    return lines, names


def edge_sigmas(values, edges):
    """rms time noise (s) of each edge from its current, noise current and length."""
    sigmas = []
    for index, (_, slew, swing) in enumerate(edges):
        current = abs(values[f"edge_i_{index}"])
        if not current > 0:
            raise NoiseError(f"edge {index} is charged by no current at its crossing")
        length = swing / abs(slew)
        sigmas.append(math.sqrt(values[f"edge_s_{index}"] * length / 2) / current)
    return sigmas


def holding(path, others, waves, edges, t):
    """Sources and values that hold the path's nodes ideally and the others through inductors."""
    holds = {}
    for index, (node, pair) in enumerate(path):
        holds[node] = f"v_p{index}"
        if pair:
            holds[pair] = f"v_q{index}"
    holds.update({node: f"v_h{index}" for index, node in enumerate(others)})
    instants = [{node: float(np.interp(moment, t, waves[node])) for node in holds}
                for moment, _, _ in edges]
    return holds, instants


def divider_jitter(corner, run, name="divider_edges"):
    """rms edge jitter (s) that the dividers add to fdiv's rising edge, and each stage's."""
    waves = run["waves"]
    t = waves["time"]
    prefix = f"{KICKED}."
    path = [(prefix + node, prefix + pair if pair else None) for node, pair in DIVIDER_PATH]
    fdiv = measure.crossings(t, waves[f"{prefix}fdiv"], corner.vdd / 2, "rise")
    if len(fdiv) < 2:
        raise NoiseError("the dividers gave fewer than two rising fdiv edges in the kick run")
    edges = path_edges(t, waves, path, fdiv[1] + 50e-12)

    on_path = {node for pair in path for node in pair if node}
    others = [node for node in run["nodes"] if (".xdiv2." in node or ".xdiv16." in node)
              and node not in on_path]
    holds, instants = holding(path, others, waves, edges, t)
    # the tanks stay on ideal sources, as their noise is the QVCO's own, so the QVCO itself is
    # left out and the dividers keep their bias block
    holds.update({node: f"v_tank{index}" for index, node in enumerate(tank_names())})
    for values, (moment, _, _) in zip(instants, edges):
        values.update({node: float(np.interp(moment, t, waves[node])) for node in tank_names()})
    vdd = corner.vdd
    lines = fit.block_head(f"* wolquad divider edge noise ({name})", corner)
    lines += [f".subckt {LOADED}_dividers ip in qp qn en rst_div vdd vss",
              "xbias en nb pb ipump vcas vb0 vb1 vb2 vmid vend vdd vss bias",
              "xdiv2 ip in qp qn en rst_div nb div2_out vdd vss div2_cml",
              "xdiv16 div2_out rst_div fdiv win fdiv_logic vdd vss div16_tspc",
              f".ends {LOADED}_dividers",
              f"{KICKED} {' '.join(tank_names())} en rst_div vdd 0 {LOADED}_dividers",
              fit.bias_nodeset(vdd, prefix), f"v_en en 0 {vdd}", "v_rst rst_div 0 0"]
    lines += [f"v_tank{index} {node} 0 0" for index, node in enumerate(tank_names())]
    lines += probe_lines(path) + hold_lines(others)
    lines += [f"i_noise_in 0 {prefix}nb dc 0 ac 1", ".control", "set num_threads=1",
              "set sqrnoise"]
    values_path = corner.workdir / f"{name}_values.txt"
    control, names = edge_lines(path, holds, instants, values_path)
    fit.run(corner, name, lines + control + [".endc", ".end"])
    stages = edge_sigmas(read_values(values_path, names), edges)
    return (math.sqrt(sum(x ** 2 for x in stages)),
            dict(zip([node for node, _ in DIVIDER_PATH], stages)))


DETECTOR_CYCLES = 2
DETECTOR_FIRST = 2e-9
DETECTOR_EDGE = 50e-12


def detector_lines(corner, title, vtune):
    return fit.block_head(title, corner) + [
        "xpfd ref fdiv pfd_rst up upb dn dnb 0 rst_div ref_late vdd 0 pfd", "v_pfd_rst pfd_rst 0 0",
    ] + fit.bias_and_pump(corner, "up upb", "dn dnb") + [f"v_cp vcp 0 {vtune:.5f}"]


def detector_jitter(corner, vtune, offset, name="detector_edges"):
    """rms edge jitter (s) of the detector's reference path (replica of the release path and up
    flop) and of its fdiv path (dn flop), each to the edge that turns its leg onto vcp, with
    each stage's.

    The detector runs two reference cycles with fdiv `offset` after ref at its ports, as in lock.
    """
    vdd = corner.vdd
    high = fit.TREF / 2 - DETECTOR_EDGE
    stop = DETECTOR_FIRST + (DETECTOR_CYCLES - 1) * fit.TREF + 3e-9
    lines = detector_lines(corner, "* wolquad detector edges", vtune)
    lines += [f"v_ref_source ref_source 0 pulse(0 {vdd} {DETECTOR_FIRST:.5e} {DETECTOR_EDGE} "
              f"{DETECTOR_EDGE} {high:.5e} {fit.TREF:.5e})", "r_ref_source ref_source ref 50",
              f"v_div_source div_source 0 pulse(0 {vdd} {DETECTOR_FIRST + offset:.5e} "
              f"{DETECTOR_EDGE} {DETECTOR_EDGE} {high:.5e} {fit.TREF:.5e})",
              "r_div_source div_source fdiv 50"]
    inside = netlist.internal_nodes(definitions(corner), "pfd", "xpfd")
    nodes = ["ref", "fdiv", "up", "upb", "dn", "dnb", "rst_div", "ref_late"] + inside
    lines += [f".save {' '.join(f'v({node})' for node in nodes)}",
              ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
              f"tran 1p {stop:.5e} 0 {KICK_STEP:.4e}",
              f"wrdata {corner.workdir / (name + '_tran.txt')} "
              + " ".join(f"v({node})" for node in nodes), ".endc", ".end"]
    fit.run(corner, f"{name}_tran", lines)
    waves = loopsim.read_run(corner.workdir / f"{name}_tran.txt", nodes, stop)
    t = waves["time"]
    last_ref = DETECTOR_FIRST + (DETECTOR_CYCLES - 1) * fit.TREF

    # the inputs' own edges are the bench's sources, so each path is timed from its second node
    path, edges, labels = [], [], []
    for label, nodes_on, start in (("reference", REFERENCE_PATH, last_ref),
                                   ("fdiv", DETECTOR_DIVIDER_PATH, last_ref + offset)):
        end = crossing(t, waves[nodes_on[-1]], start + 2 * EDGE_GAP, start, first=True)[0]
        found = path_edges(t, waves, [(node, None) for node in nodes_on], end + 1e-12)
        path += [(node, None) for node in nodes_on[1:]]
        edges += found[1:]
        labels += [label] * (len(nodes_on) - 1)

    on_path = {node for node, _ in path}
    others = [node for node in nodes if node not in on_path and node not in ("ref", "fdiv")]
    holds, instants = holding(path, others, waves, edges, t)
    holds.update({"ref": "v_ref", "fdiv": "v_fdiv"})
    for values, (moment, _, _) in zip(instants, edges):
        values.update({node: float(np.interp(moment, t, waves[node])) for node in ("ref", "fdiv")})
    lines = detector_lines(corner, "* wolquad detector edge noise", vtune)
    lines += ["v_ref ref 0 0", "v_fdiv fdiv 0 0"] + probe_lines(path) + hold_lines(others)
    lines += ["i_noise_in 0 rst_div dc 0 ac 1", ".control", "set num_threads=1", "set sqrnoise"]
    values_path = corner.workdir / f"{name}_values.txt"
    control, names = edge_lines(path, holds, instants, values_path)
    fit.run(corner, name, lines + control + [".endc", ".end"])
    stages = edge_sigmas(read_values(values_path, names), edges)
    reference = [x for x, label in zip(stages, labels) if label == "reference"]
    fdiv_path = [x for x, label in zip(stages, labels) if label == "fdiv"]
    return (math.sqrt(sum(x ** 2 for x in reference)), math.sqrt(sum(x ** 2 for x in fdiv_path)),
            dict(zip([node for node, _ in path], stages)))


def edge_phase_noise(sigma, f, fref=fit.FREF):
    """S_phi (rad^2/Hz at the detector) of an edge jitter sigma (s rms) that is new every
    reference cycle: white at 2 (2 pi fref sigma)^2 / fref."""
    return np.full_like(np.asarray(f, dtype=float), 8 * math.pi ** 2 * fref * sigma ** 2)


# the budget

GRID = np.geomspace(BAND[0], BAND[1], 400)
SOURCES = ("vco", "pump", "pfd", "div", "filter", "bias")
ESTIMATE = ("random jitter is an estimate from simulated sensitivities and device noise: the "
            "QVCO's charge-kick ISF with .noise at its bias points, the pump's, filter's and bias "
            "nodes' .noise, and the detector's and dividers' edge noise over their slew, each "
            "shaped by the linear loop; no noiseless transient is read as jitter")


def simulate(corner, params, spur, c_varactor):
    """Every simulation of the budget at the lock point; every one must succeed."""
    band, vtune = params["lock_band"], params["lock_vtune_v"]
    run = kick_run(corner, band, vtune)
    isf = sensitivity(run)
    held, bias_nodes = held_noise(corner, band, vtune, run)
    reference_sigma, fdiv_sigma, detector_stages = detector_jitter(corner, vtune,
                                                                   spur["port_offset"])
    divider_sigma, divider_stages = divider_jitter(corner, run)
    return {"samples": run["samples"], "power": run["power"], "isf": isf, "held": held,
            "bias_nodes": bias_nodes, "steering": steering_run(corner, band, vtune),
            "pump": pump_noise(corner, vtune), "filter": filter_noise(corner, vtune, c_varactor),
            "edges": {"reference": reference_sigma, "fdiv": fdiv_sigma, "dividers": divider_sigma},
            "stages": {**detector_stages, **divider_stages}}


def budget(simulated, params, spur, f=GRID):
    """Random jitter at the lock point, by source, with the spectra behind it."""
    kvco = params["kvco_hz_per_v"]
    isf, held, bias_nodes = simulated["isf"], simulated["held"], simulated["bias_nodes"]
    steering, pump, lpf = simulated["steering"], simulated["pump"], simulated["filter"]
    reference_sigma = simulated["edges"]["reference"]
    fdiv_sigma = simulated["edges"]["fdiv"]
    divider_sigma = simulated["edges"]["dividers"]

    # free-running QVCO
    samples = simulated["samples"]
    i_diff = samples[f"{KICKED}.ip"] - samples[f"{KICKED}.in"]
    q_diff = samples[f"{KICKED}.qp"] - samples[f"{KICKED}.qn"]
    at_bias = periodic(isf["bias_theta"], isf["theta"], isf["per_coulomb"])
    groups = vco_phase_noise(at_bias, held, i_diff, q_diff, f)
    offsets = np.array([1e6, 3e6])
    vco_at = vco_phase_noise(at_bias, held, i_diff, q_diff, offsets)
    free = sum(groups.values())
    free_at = sum(vco_at.values())

    # the bias block through the QVCO's frequency and through the pump's current
    vco_gain = np.abs(oscillator_gain(f, params)) ** 2
    reference = np.abs(reference_gain(f, params)) ** 2
    pump_to_phase = np.abs(pump_gain(f, params)) ** 2
    tune_to_phase = np.abs(vtune_gain(f, params)) ** 2
    taps = np.max([log_interp(f, *bias_nodes[node]) for node in VARACTOR_TAPS], axis=0)
    duty = spur["pfd_reset"] / fit.TREF
    parts = {
        "bias on nb": vco_gain * frequency_noise(steering["nb"], f, *bias_nodes["nb"]),
        "bias on vcas": vco_gain * frequency_noise(steering["vcas"], f, *bias_nodes["vcas"]),
        "bias on the varactor taps": vco_gain * kvco ** 2 * taps / f ** 2,
        "bias through the pump": pump_to_phase * device_sum(pump, r"xbias\.", f, duty ** 2, duty),
        "pump legs and switches": pump_to_phase * device_sum(pump, r"xcp\.", f, duty ** 2, duty),
        "r1": tune_to_phase * device_sum(lpf, r"xlpf\.xr1$", f),
        "r3": tune_to_phase * device_sum(lpf, r"xlpf\.xr3$", f),
        "filter switches": tune_to_phase * (device_sum(lpf, r"xlpf\.", f)
                                            - device_sum(lpf, r"xlpf\.xr[13]$", f)),
        "detector, reference path": reference * edge_phase_noise(reference_sigma, f),
        "detector, fdiv path": reference * edge_phase_noise(fdiv_sigma, f),
    }
    shaped = {
        "vco": vco_gain * free,
        "pump": parts["pump legs and switches"],
        "pfd": parts["detector, reference path"] + parts["detector, fdiv path"],
        "div": reference * edge_phase_noise(divider_sigma, f),
        "filter": parts["r1"] + parts["r3"] + parts["filter switches"],
        "bias": (parts["bias on nb"] + parts["bias on vcas"] + parts["bias on the varactor taps"]
                 + parts["bias through the pump"]),
    }
    shares = {source: rms_jitter_s(f, shaped[source]) for source in SOURCES}
    total = rms_jitter_s(f, sum(shaped.values()))
    details = {name: rms_jitter_s(f, value) for name, value in parts.items()}

    power = simulated["power"]
    pn = dbc_per_hz(free_at)
    fom = pn[0] - 20 * math.log10(F0 / offsets[0]) + 10 * math.log10(power / 1e-3)
    return {
        "rj": total, "shares": shares, "pn_1mhz": pn[0], "pn_3mhz": pn[1], "fom": fom,
        "power": power, "isf": isf, "groups_1mhz": {k: float(dbc_per_hz(v)[0]) for k, v in vco_at.items()},
        "steering": steering, "duty": duty, "details": details,
        "edges": simulated["edges"], "stages": simulated["stages"],
        "spectra": {"frequency": f, "free_running_vco": free, **shaped},
    }


def write_spectra(result, path):
    """The phase noise behind the budget as L(f) in dBc/Hz, one column a source."""
    spectra = result["spectra"]
    names = ["free_running_vco"] + list(SOURCES)
    total = sum(spectra[name] for name in SOURCES)
    columns = [spectra["frequency"]] + [dbc_per_hz(spectra[name]) for name in names]
    columns.append(dbc_per_hz(total))
    header = "frequency_hz," + ",".join(f"{name}_dbc" for name in names) + ",total_dbc"
    rows = [",".join(f"{value:.9g}" for value in row) for row in zip(*columns)]
    Path(path).write_text("\n".join([header] + rows) + "\n")
    return Path(path)


def read_spectra(path):
    """The columns written by write_spectra; a missing, short or garbled file raises."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"{path}: {error}") from error
    if len(lines) < 3:
        raise NoiseError(f"{path}: fewer than two rows")
    header = lines[0].split(",")
    if header[0] != "frequency_hz" or "total_dbc" not in header:
        raise NoiseError(f"{path}: not a phase-noise table")
    try:
        table = np.array([[float(x) for x in line.split(",")] for line in lines[1:]])
    except ValueError as error:
        raise NoiseError(f"{path}: a value is not a number") from error
    if table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: a row has a missing or non-finite value")
    return {name: table[:, k] for k, name in enumerate(header)}
