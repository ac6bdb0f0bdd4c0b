#!/usr/bin/env python3
"""I/Q phase after the trim search, on transistors with one mismatch sample."""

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

from wolquad import measure  # noqa: E402
from wolquad.trim import trim_search  # noqa: E402

TREF = 12.8e-9
COIL_H = 4e-9
FILTER_TAU = 30e-9
BAND = 13
TRIM_VTUNE = 0.85

# Band 13 in the vco bench's logs of the last CI run at each corner's temperature: the lock
# vtune (its Kvco line), and the frequency, lag and swing of the start with Q ahead at 0.85 V.
CORNERS = {
    "ss_cold": {"lock_vtune": 0.7339, "freq": 2.50817e9, "lag": 87.9556, "amp": 0.545866},
    "ss_hot": {"lock_vtune": 0.626886, "freq": 2.51237e9, "lag": 87.3613, "amp": 0.855188},
}

# lag of Q and the filter's sb - sa against code before a sample has its own readings
LAG_STEP_GUESS = -0.77
FILTER_STEP_GUESS = -7.4e-3
FILTER_OHM_GUESS = 90e3          # about 95 kOhm in the first started run at ss_cold
MAX_START_CURRENT = 100e-6

# run plan
RELEASE = 0.1e-9
READ_FROM = 6e-9
STROBE = 10e-9
STOP = STROBE + 2e-9
MAX_STEP = 8e-12
SETTLED_MV = 0.1               # filter's distance from its value, against the decision
STROBE_RUNS = 6

# The buffers' duty trim (ctl, about 0.46 pF) takes some 45 ns to settle from its DC level, so
# the first run is long enough to read its settled level, and every later run starts ctl there.
DUTY_STROBE = 48e-9
DUTY_STOP = DUTY_STROBE + 2e-9
DUTY_READ = 4e-9               # ctl's settled level: its mean over this long before the end
# ctl's largest move from its start within a run. Started at its settled level, ctl still
# moves by up to 17 mV in 12 ns while x settles (x is held at the chain's trip point until the
# release), against 35 to 60 mV from its DC level.
DUTY_TOLERANCE = 20e-3
DUTY_OHM_GUESS = RELEASE / 0.52e-12  # ctl's step at the release per ampere (0.52 pF in ss_cold sample 1)
MAX_DUTY_CURRENT = 1e-3
BUFFERS = ("ip", "in", "qp", "qn")

SAVED = ["v(clk_ip)", "v(clk_in)", "v(clk_qp)", "v(clk_qn)", "v(ip)", "v(in)", "v(qp)", "v(qn)",
         "v(xiq.sa)", "v(xiq.sb)", "v(xiq.na1)", "v(xiq.na2)", "v(xiq.nb1)", "v(xiq.nb2)",
         "v(iq_cmp)", "v(ref)"] + [f"v(xbuf_{name}.ctl)" for name in BUFFERS]

# operating-point values that carry the mismatch and no code
MONITORS = ["v(xbuf_ip.x)", "v(xbuf_in.x)", "v(xbuf_qp.x)", "v(xbuf_qn.x)", "v(nb)"]


class BenchError(RuntimeError):
    """A run that can't be judged."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"iq: {name} is not set; run this bench through signoff")
    return value


def deck(header, netlist, vdd):
    lines = [
        "wolquad iq: QVCO, divider, loaded buffers and sensor with one mismatch sample",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'coil.spice'}",
        f".include {ROOT / 'spice' / 'qvco.spice'}",
        ".option num_threads=1",

        # At one ss_cold seed the first time point failed on the comparator's tail node, which
        # floats while the clock is low. A shunt of 1 TOhm on every node gets past it.
        ".option rshunt=1e12",
        f"vdd vdd 0 {vdd}",
        f"v_en en 0 {vdd}",
        f"v_vco_en vco_en 0 {vdd}",
        f"v_sense_en sense_en 0 {vdd}",
        f"v_vpre vpre 0 {vdd}",
        f"v_vtune vtune 0 {TRIM_VTUNE}",
    ]
    lines += [f"v_b{k} b{k} 0 {vdd * ((BAND >> k) & 1)}" for k in range(4)]
    lines += [f"v_t{k} t{k} 0 0" for k in range(5)]
    lines += [
        # divide-by-2 held in reset for the operating point (its latch loop has no other DC point)
        f"v_div_rst div_rst 0 dc {vdd} pwl(0 {vdd} 50p {vdd} 70p 0)",

        "xbias en nb pb ipump vcas vb0 vb1 vb2 vmid vend vdd 0 bias",
        "xvco ip in qp qn vtune b0 b1 b2 b3 t0 t1 t2 t3 t4 vco_en vpre nb vcas vb0 vb1 vb2 vdd 0 qvco",

        # Divide-by-2 on I with its dummy on Q. The divide-by-16 only loads div2_out and is left
        # out, as in bench vco.
        "xdiv2 ip in qp qn vco_en div_rst nb div2_out vdd 0 div2_cml",

        # output buffers into 100 fF
        "xbuf_ip ip in vco_en nb clk_ip vdd 0 cml2cmos",
        "xbuf_in in ip vco_en nb clk_in vdd 0 cml2cmos",
        "xbuf_qp qp qn vco_en nb clk_qp vdd 0 cml2cmos",
        "xbuf_qn qn qp vco_en nb clk_qn vdd 0 cml2cmos",
        "xcl_ip clk_ip 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7",
        "xcl_in clk_in 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7",
        "xcl_qp clk_qp 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7",
        "xcl_qn clk_qn 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7",

        # sensor, strobed once by a reference edge through 50 Ohm
        "xiq clk_ip clk_in clk_qp clk_qn ref sense_en iq_cmp vdd 0 iqsense",
        f"v_ref ref_source 0 pulse({' '.join(f'{v:.5e}' for v in reference(vdd, STROBE))})",
        "r_ref ref_source ref 50",

        # Bench starts, zero once released. The coil currents leave each tank swinging at about
        # its settled amplitude from its release, and the currents into the filter nodes put
        # them at the level that each run asks for in the operating point.
        "i_start_i ip in dc 0 pwl(0 0 1n 0)",
        "i_start_q qp qn dc 0 pwl(0 0 1n 0)",
        "i_start_a 0 xiq.sa dc 0 pwl(0 0 1n 0)",
        "i_start_b 0 xiq.sb dc 0 pwl(0 0 1n 0)",

        ".nodeset v(xbias.og)=0.65 v(xbias.da)=0.65 v(xbias.xr)=0.85 v(xbias.tail)=0.28",
    ]

    # Bench starts into each buffer's ctl, zero in the operating point and once released. The
    # trim loop holds ctl in the operating point against a current into ctl, and a current
    # into x left ngspice on false operating points (an output below ground), so ctl is charged
    # to its start by a pulse between the two. The sources go last because, placed above the
    # nodeset, they moved a short transient of ss_cold sample 4 onto a false operating point
    # (clk_in at -0.18 V) that the deck without them doesn't have.
    lines += [f"i_duty_{name} 0 xbuf_{name}.ctl dc 0 pwl(0 0 1n 0)" for name in BUFFERS]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def reference(vdd, strobe):
    """Pulse values of the reference, whose first rising edge is centred on the strobe."""
    return [0, vdd, strobe - 25e-12, 50e-12, 50e-12, TREF / 2 - 50e-12, TREF]


class Session:
    """One ngspice process in pipe mode, so that every run sees the same parsed circuit."""

    MARK = "@@iq-done@@"

    def __init__(self, deck_path, log_path):
        self.log = open(log_path, "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck_path)], cwd=deck_path.parent,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)

    def command(self, *lines):
        text = "\n".join(lines) + f"\necho {self.MARK}\n"
        self.log.write(text)
        self.process.stdin.write(text)
        self.process.stdin.flush()
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(output))
                raise BenchError("ngspice ended: " + "".join(output[-20:]))
            if line.strip() == self.MARK:
                break
            output.append(line)
        self.log.write("".join(output))
        self.log.flush()
        return output

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=30)
        finally:
            self.log.close()


# Passing troubles of the operating-point search are printed as errors too (a varactor's
# expression overflows during gmin stepping, which source stepping then completes), so only
# these count.
FATAL = re.compile(r"timestep too small|simulation\(s\) aborted|no convergence|(?<!warning: )singular matrix"
                   r"|no such vector|could not find|unknown|cannot|not available", re.IGNORECASE)


def check_output(lines, what):
    for line in lines:
        if FATAL.search(line):
            raise BenchError(f"{what}: {line.strip()}")


def pwl(points):
    return "[ " + " ".join(f"{t:.5e} {v:.6e}" for t, v in points) + " ]"


class Bench:
    def __init__(self, workdir, header, netlist, vdd, corner):
        self.workdir = workdir
        self.vdd = vdd
        self.corner = CORNERS[corner]
        path = workdir / "iq.cir"
        path.write_text(deck(header, netlist, vdd))
        self.session = Session(path, workdir / "ngspice.log")
        check_output(self.session.command(f"save {' '.join(SAVED + MONITORS)}"), "save")
        self.runs = 0
        self.monitors = None
        self.lags = {}
        self.levels = {}               # code: [(drift in the window, settled filter)]
        self.relaxations = {}          # code: [(filter at the strobe, drift)] of started runs
        self.tau = FILTER_TAU
        self.disturbance = np.zeros(2)  # what the start-up leaves on the filter at the strobe
        self.starts = [[], []]         # per filter node: (start current, start voltage)
        self.duty_level = None         # settled ctl of each buffer, from the first run
        self.duty_starts = [[] for _ in BUFFERS]  # per buffer: (current into x, ctl at the start)

    # predictions from the sample's own runs

    def predicted_lag(self, code):
        known = sorted(self.lags.items(), key=lambda item: abs(item[0] - code))[:2]
        if len(known) == 2:
            (c0, l0), (c1, l1) = known
            return l0 + (l1 - l0) * (code - c0) / (c1 - c0)
        if known:
            near, lag = known[0]
            return lag + LAG_STEP_GUESS * (code - near)
        return self.corner["lag"] + LAG_STEP_GUESS * (code - 16)

    def filter_tau(self):
        """The filter's time constant from runs at one code that started at different levels,
        as the change of level at the strobe over the change of drift."""
        estimates = []
        for runs in self.relaxations.values():
            for (level0, drift0), (level1, drift1) in zip(runs, runs[1:]):
                for node in range(2):
                    if abs(drift1[node] - drift0[node]) > 2e-3 / 1e-6:
                        estimates.append(-(level1[node] - level0[node]) / (drift1[node] - drift0[node]))
        if not estimates:
            return FILTER_TAU
        return float(np.clip(np.median(estimates), FILTER_TAU / 2, FILTER_TAU * 5))

    def settled(self, code):
        """Settled (sa, sb) at a code, from the run that drifted least there."""
        return min(self.levels[code], key=lambda item: item[0])[1]

    def predicted_filter(self, code):
        known = sorted(self.levels, key=lambda c: abs(c - code))[:2]
        if not known:
            return None
        if len(known) == 1:
            near = known[0]
            sa, sb = self.settled(near)
            step = FILTER_STEP_GUESS * (code - near) / 2
            return np.array([sa - step, sb + step])
        c0, c1 = known
        v0, v1 = self.settled(c0), self.settled(c1)
        return v0 + (v1 - v0) * (code - c0) / (c1 - c0)

    def start_current(self, start):
        """Currents that put the filter nodes at start in the operating point, by a secant
        through the two nearest starts so far (the NAND outputs hold them nonlinearly)."""
        currents = []
        for node in range(2):
            known = sorted(self.starts[node], key=lambda p: abs(p[1] - start[node]))
            (i0, v0) = known[0]
            pair = [p for p in known[1:] if abs(p[1] - v0) > 1e-5]
            ohm = (pair[0][1] - v0) / (pair[0][0] - i0) if pair else FILTER_OHM_GUESS
            ohm = min(max(ohm, 0.1 * FILTER_OHM_GUESS), 10 * FILTER_OHM_GUESS)
            currents.append(i0 + (start[node] - v0) / ohm)
        if np.any(np.abs(currents) > MAX_START_CURRENT):
            raise BenchError(f"filter start {start} needs {currents} A")
        return np.array(currents)

    def duty_current(self):
        """Pulse currents into each buffer's ctl that leave it at the settled level at the
        release, by a secant through the two nearest starts so far."""
        currents = []
        for buffer, known in enumerate(self.duty_starts):
            target = self.duty_level[buffer]
            known = sorted(known, key=lambda p: abs(p[1] - target))
            (i0, v0) = known[0]
            pair = [p for p in known[1:] if abs(p[1] - v0) > 1e-4]
            ohm = (pair[0][1] - v0) / (pair[0][0] - i0) if pair else DUTY_OHM_GUESS
            ohm = min(max(ohm, 0.3 * DUTY_OHM_GUESS), 3 * DUTY_OHM_GUESS)
            currents.append(i0 + (target - v0) / ohm)
        if np.any(np.abs(currents) > MAX_DUTY_CURRENT):
            raise BenchError(f"ctl start {self.duty_level} needs {currents} A")
        return np.array(currents)

    def run(self, code, vtune, start=None, label="", vpre=True):
        """One short run at a code: tank and output phases, filter and the decision.
        start is the filter's (sa, sb) in the operating point, None for no start current.
        The sample's first run is the long one that reads the buffers' settled ctl."""
        self.runs += 1
        name = f"run{self.runs:02d}"
        duty_run = self.duty_level is None
        if duty_run and start is not None:
            raise BenchError("the first run of a sample can't have a filter start")
        strobe, stop = (DUTY_STROBE, DUTY_STOP) if duty_run else (STROBE, STOP)
        duty = np.zeros(len(BUFFERS)) if duty_run else self.duty_current()
        freq, amp = self.corner["freq"], self.corner["amp"]
        period = 1 / freq
        coil = amp / (2 * math.pi * freq * COIL_H)
        lead = self.predicted_lag(code) / 360 * period
        if start is not None and not self.starts[0]:
            raise BenchError("a filter start needs a first run without one")
        current = np.zeros(2) if start is None else self.start_current(start)

        commands = [f"alter v_t{k} dc = {self.vdd * ((code >> k) & 1)}" for k in range(5)]
        commands += [
            f"alter v_vtune dc = {vtune}",
            f"alter v_vpre dc = {self.vdd if vpre else 0}",
            f"alter @i_start_i[pwl] = {pwl([(0, coil), (RELEASE, coil), (RELEASE + 20e-12, 0), (1e-9, 0)])}",
            f"alter @i_start_q[pwl] = {pwl([(0, coil), (RELEASE + lead, coil), (RELEASE + lead + 20e-12, 0), (1e-9, 0)])}",
            f"alter @i_start_a[pwl] = {pwl([(0, current[0]), (RELEASE, current[0]), (RELEASE + 20e-12, 0), (1e-9, 0)])}",
            f"alter @i_start_b[pwl] = {pwl([(0, current[1]), (RELEASE, current[1]), (RELEASE + 20e-12, 0), (1e-9, 0)])}",
        ]
        commands += [f"alter @i_duty_{buffer}[pwl] = {pwl([(0, 0), (20e-12, i), (RELEASE, i), (RELEASE + 20e-12, 0), (1e-9, 0)])}"
                     for buffer, i in zip(BUFFERS, duty)]
        commands += [
            f"alter @v_ref[pulse] = [ {' '.join(f'{v:.5e}' for v in reference(self.vdd, strobe))} ]",
            f"tran 5p {stop:.5e} 0 {MAX_STEP:.3e}",
        ]
        started = time.time()
        output = self.session.command(*commands)
        check_output(output, name)
        path = self.workdir / f"{name}.txt"
        output = self.session.command("set wr_singlescale", "set wr_vecnames",
                                      f"wrdata {path} {' '.join(SAVED)}",
                                      *[f"print {m}[0]" for m in MONITORS])
        check_output(output, name)
        seconds = time.time() - started
        monitors = read_monitors(output)
        data = measure.read_wrdata(path, SAVED)
        if data["time"][-1] < stop * (1 - 1e-6):
            raise BenchError(f"{name} ends at {data['time'][-1]:.4e} s")
        false = false_point(data, self.vdd)
        if false is not None:
            raise BenchError(f"{name} at code {code}: false operating point ({false})")

        try:
            result = judge_run(data, self.vdd, strobe, stop)
            ctl = judge_duty(data, self.vdd, strobe)
        except measure.MeasureError as error:
            raise BenchError(f"{name} at code {code}: {error}") from None
        result.update(code=code, vtune=vtune, seconds=seconds, monitors=monitors, name=name,
                      label=label, ctl_start=ctl["start"])
        for buffer in range(len(BUFFERS)):
            self.duty_starts[buffer].append((duty[buffer], ctl["start"][buffer]))

        # ctl settled in the first run, and held at its start in every later one
        if duty_run:
            self.duty_level = settled_duty(data, stop)
            result["ctl_settled"] = self.duty_level
        else:
            result["ctl_move"] = ctl["move"]
            worst = int(np.argmax(np.abs(ctl["move"])))
            if abs(ctl["move"][worst]) > DUTY_TOLERANCE:
                raise BenchError(f"{name} at code {code}: ctl of buffer {BUFFERS[worst]} moved by "
                                 f"{1e3 * ctl['move'][worst]:+.2f} mV from its start at "
                                 f"{ctl['start'][worst]:.4f} V (settled {self.duty_level[worst]:.4f} V "
                                 f"in the first run)")

        # mismatch: the same operating point in every run of the sample
        if self.monitors is None:
            self.monitors = monitors
        elif not np.allclose(monitors, self.monitors, rtol=0, atol=1e-6):
            raise BenchError(f"{name}: operating point {monitors} differs from {self.monitors}")

        result["filter_start"] = np.array([data["v(xiq.sa)"][0], data["v(xiq.sb)"][0]])
        for node in range(2):
            self.starts[node].append((current[node], result["filter_start"][node]))

        # Settled filter: the level at the strobe plus what its drift says is left. The first
        # run starts from the rail, so only its NAND outputs' average gives a first guess.
        if vtune == TRIM_VTUNE and vpre and start is not None:
            self.relaxations.setdefault(code, []).append((result["at_strobe"], result["drift"]))
            self.tau = self.filter_tau()
        result["settled"] = result["nand_average"] if start is None \
            else result["at_strobe"] + self.tau * result["drift"]
        if vtune == TRIM_VTUNE and vpre and start is not None:
            decay = math.exp(-strobe / self.tau)
            self.disturbance = (result["at_strobe"] - result["settled"]
                                - (result["filter_start"] - result["settled"]) * decay)
        if vtune == TRIM_VTUNE and vpre:
            self.lags[code] = result["tank_lag"]
            drift = abs(self.tau * (result["drift"][1] - result["drift"][0])) if start is not None else 1.0
            self.levels.setdefault(code, []).append((drift, result["settled"]))
        return result

    def strobe(self, code, wanted, label):
        """Decision at a code with the filter at wanted(settled) at the strobe, where settled is
        the code's settled filter. A run whose filter misses that value against the decision is
        run again with a corrected start."""
        settled = self.predicted_filter(code)
        grow = math.exp(STROBE / self.tau)
        start = None if settled is None \
            else settled + (wanted(settled) - settled - self.disturbance) * grow
        for attempt in range(STROBE_RUNS):
            result = self.run(code, TRIM_VTUNE, start, f"{label} try {attempt + 1}")
            target = wanted(result["settled"])
            miss = (result["at_strobe"][1] - result["at_strobe"][0]) - (target[1] - target[0])
            result["miss"] = miss
            result["tau"] = self.tau
            result["target"] = target
            report(result)
            against = miss if result["decision"] else -miss
            if start is not None and against < SETTLED_MV * 1e-3:
                return result["decision"], result
            grow = math.exp(STROBE / self.tau)
            if start is None:
                start = result["settled"] + (target - result["settled"]) * grow
            else:
                start = result["filter_start"] + (target - result["at_strobe"]) * grow
        raise BenchError(f"code {code}: the filter missed its value in {STROBE_RUNS} runs")


def read_monitors(lines):
    values = []
    for name in MONITORS:
        key = name.lower() + "[0]"
        found = [line for line in lines if line.strip().lower().startswith(key)]
        if len(found) != 1:
            raise BenchError(f"no value of {name} in the output")
        values.append(float(found[0].split("=")[1]))
    return np.array(values)


def judge_duty(data, vdd, strobe):
    """Each buffer's ctl at the release, and its largest move from there up to the strobe."""
    t = data["time"]
    released = RELEASE + 20e-12
    after = (t >= released) & (t <= strobe)
    start, move = [], []
    for name in BUFFERS:
        ctl = data[f"v(xbuf_{name}.ctl)"]
        level = float(np.interp(released, t, ctl))
        if not 0 < ctl[0] < vdd or not 0 < level < vdd:
            raise BenchError(f"ctl of buffer {name} at {ctl[0]:.4g} V in the operating point "
                             f"and {level:.4g} V at the release")
        deviation = ctl[after] - level
        start.append(level)
        move.append(deviation[np.argmax(np.abs(deviation))])
    return {"start": np.array(start), "move": np.array(move)}


def false_point(data, vdd):
    """What marks the operating point as false, or None."""
    for name in BUFFERS:
        out = data[f"v(clk_{name})"][0]
        if not -0.1 < out < vdd + 0.1:
            return f"clk_{name} at {out:.3g} V"

    # the filter nodes can be started above the supply, but not by volts
    for name in SAVED:
        if abs(data[name][0]) > 2 * vdd:
            return f"{name} at {data[name][0]:.3g} V"
    return None


def settled_duty(data, stop):
    """Each buffer's ctl, averaged over the end of a long run."""
    return np.array([measure.window_mean(data["time"], data[f"v(xbuf_{name}.ctl)"], stop - DUTY_READ, stop)
                     for name in BUFFERS])


def judge_run(data, vdd, strobe=STROBE, stop=STOP):
    t = data["time"]
    window = (t >= strobe - (STROBE - READ_FROM)) & (t <= strobe)
    tw = t[window]
    outputs = {name: data[f"v(clk_{name})"][window] for name in ("ip", "in", "qp", "qn")}
    quadrature = measure.quadrature_error_deg(tw, outputs["ip"], outputs["in"], outputs["qp"],
                                              outputs["qn"])
    vi = (data["v(ip)"] - data["v(in)"])[window]
    vq = (data["v(qp)"] - data["v(qn)"])[window]
    tank_lag = measure.fundamental_lag_deg(tw, vi, vq)

    # settled filter from whole-cycle averages of the NAND outputs
    first, last = measure.whole_periods(tw, vi)
    averages = {}
    for node in ("na1", "na2", "nb1", "nb2"):
        averages[node] = measure.window_mean(t, data[f"v(xiq.{node})"], first, last)
    nand_average = np.array([(averages["na1"] + averages["na2"]) / 2,
                             (averages["nb1"] + averages["nb2"]) / 2])

    # filter level and drift from its means over whole cycles
    edges = measure.crossings(tw, vi, 0.0, "rise")
    middles = (edges[:-1] + edges[1:]) / 2
    drift, level = [], []
    for node in ("sa", "sb"):
        means = [measure.window_mean(t, data[f"v(xiq.{node})"], a, b) for a, b in zip(edges[:-1], edges[1:])]
        slope, offset = np.polyfit(middles - strobe, means, 1)
        drift.append(slope)
        level.append(offset)

    # decision latched after the strobe
    after = t > stop - 0.3e-9
    cmp = data["v(iq_cmp)"][after]
    if np.all(cmp > 0.9 * vdd):
        decision = True
    elif np.all(cmp < 0.1 * vdd):
        decision = False
    else:
        raise BenchError(f"comparator output not settled after the strobe ({cmp.min():.3f} to {cmp.max():.3f} V)")
    return {"quadrature": quadrature, "tank_lag": tank_lag, "nand_average": nand_average,
            "at_strobe": np.array(level), "drift": np.array(drift),
            "decision": decision}


def report(result):
    pair_p, pair_n = result["quadrature"]["pairs"]
    line = (f"{result['name']} {result['label']}, code {result['code']}, vtune {result['vtune']:g} V: "
            f"tank lag {result['tank_lag']:.3f} deg, outputs I+/Q+ {pair_p:+.3f} I-/Q- {pair_n:+.3f} deg")
    if "target" in result:
        line += (f", filter sb-sa settled {1e3 * (result['settled'][1] - result['settled'][0]):.3f} mV"
                 f" wanted {1e3 * (result['target'][1] - result['target'][0]):.3f} mV"
                 f" off by {1e3 * result['miss']:+.3f} mV at the strobe, decision {int(result['decision'])}")
        line += f", filter tau {1e9 * result['tau']:.1f} ns"
    line += f", ctl start {' '.join(f'{v:.4f}' for v in result['ctl_start'])} V"
    if "ctl_settled" in result:
        line += f" settled {' '.join(f'{v:.4f}' for v in result['ctl_settled'])} V"
    if "ctl_move" in result:
        line += f" moved {' '.join(f'{1e3 * v:+.2f}' for v in result['ctl_move'])} mV"
    line += f", op {' '.join(f'{m:.7f}' for m in result['monitors'])}, {result['seconds']:.0f} s"
    print(line, flush=True)


def dither_level(own, other, tau):
    """Filter after a reference cycle at one code, with the code alternating every cycle."""
    ripple = math.tanh(TREF / (2 * tau))
    return (own + other) / 2 + ripple * (own - other) / 2


def sample(bench):
    readings = {}

    def reading(code):
        readings[code], _ = bench.strobe(code, lambda settled: settled, "search")
        return readings[code]

    def dither_readings(base):
        pair = (base, base + 1)

        def wanted(code):
            other = pair[1] if code == base else pair[0]
            return lambda settled: dither_level(settled, bench.predicted_filter(other), bench.tau)

        decisions, results = {}, {}
        for code in pair:
            decisions[code], results[code] = bench.strobe(code, wanted(code), f"dither {base}/{base + 1}")

        # base's level took base + 1's settled filter before that code had been run
        first = results[base]
        target = wanted(base)(bench.settled(base))
        miss = (first["at_strobe"][1] - first["at_strobe"][0]) - (target[1] - target[0])
        if (miss if first["decision"] else -miss) >= SETTLED_MV * 1e-3:
            decisions[base], _ = bench.strobe(base, wanted(base), f"dither {base}/{base + 1} again")
        readings[f"dither {base}"], readings[f"dither {base + 1}"] = decisions[base], decisions[base + 1]
        return decisions[base], decisions[base + 1]

    code, visited = trim_search(reading, dither_readings)
    print("trim search: " + ", ".join(f"code {c} reads {int(readings[c])}" for c in visited)
          + "".join(f", {key} reads {int(value)}" for key, value in readings.items() if isinstance(key, str)))
    print(f"trim code {code}")
    final = bench.run(code, bench.corner["lock_vtune"], None, "chosen code, lock vtune", vpre=False)
    report(final)
    return code, final


def main():
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    workdir = Path(env("SIGNOFF_DIR"))
    corner = env("SIGNOFF_CORNER")
    vdd = float(env("SIGNOFF_VDD"))
    if corner not in CORNERS:
        raise SystemExit(f"iq: no tuning for corner {corner}")
    started = time.time()
    bench = Bench(workdir, header, netlist, vdd, corner)
    try:
        code, final = sample(bench)
    except (BenchError, measure.MeasureError) as error:
        raise SystemExit(f"iq: {error}")
    finally:
        bench.session.close()
    pair_p, pair_n = final["quadrature"]["pairs"]
    print(f"at code {code} and vtune {final['vtune']:g} V: I+/Q+ {pair_p:+.3f} deg, "
          f"I-/Q- {pair_n:+.3f} deg from 90 deg")
    print(f"operating point ({', '.join(MONITORS)}) the same in all {bench.runs} runs: "
          + " ".join(f"{value:.7f}" for value in bench.monitors))
    print(f"{bench.runs} runs, {time.time() - started:.0f} s")
    print(f"phase_err_deg = {abs(final['quadrature']['worst']):.4f}")


if __name__ == "__main__":
    main()
