#!/usr/bin/env python3
"""Each block's shortest bench, and bench model, at the corner crossings that CI leaves out."""

import argparse
import concurrent.futures
import json
import math
import os
import re
import signal
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "scripts/crossings.toml"
TABLE = ROOT / "doc" / "crossings.md"


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    why: str


# The same names and values as the corners of scripts/crossings.toml, which bench model runs at.
CROSSINGS = [
    Crossing("ss_cold_1v89", "ss", 1.89, -40, "high", "high",
             "slow and cold at high supply, where ss_cold has 1.71 V"),
    Crossing("ff_hot_1v71", "ff", 1.71, 125, "low", "low",
             "fast and hot at low supply, where ff_cold has 1.89 V and -40 C"),
    Crossing("ff_hot_1v71_rc_high", "ff", 1.71, 125, "high", "high",
             "as ff_hot_1v71 with the passives against the transistors"),
    Crossing("ff_cold_rc_high", "ff", 1.89, -40, "high", "high",
             "ff_cold with the passives against the transistors"),
    Crossing("ss_hot_rc_low", "ss", 1.71, 125, "low", "low",
             "ss_hot with the passives against the transistors"),
    Crossing("ss_cold_rc_low", "ss", 1.71, -40, "low", "low",
             "ss_cold with the passives against the transistors"),
]
BY_NAME = {crossing.name: crossing for crossing in CROSSINGS}

BLOCKS = ["bias", "buf", "cp", "div", "iqsense", "lpf", "pfd", "vco"]
MODEL_DEFAULT = ["ff_hot_1v71", "ff_hot_1v71_rc_high"]

DECK_TIMEOUT_S = 1800
MODEL_TIMEOUT_S = 2700

# The kit's poly resistor model overflows cosh or a power at some Newton trial points of an
# operating point, and ngspice recovers by gmin stepping, so only those errors are let through.
# The figures are still read and judged.
STOPPED = re.compile(r"Timestep too small|simulation\(s\) aborted|no convergence|singular matrix"
                     r"|could not find|Error on line|unknown subckt", re.IGNORECASE)
ERROR = re.compile(r"^\s*Error\b", re.IGNORECASE)
HSA_NOTE = re.compile(r"Compatibility modes selected:\s*hs\s+a\b")
OVERFLOW = re.compile(r"^\s*Error: \S+(, \S+)? out of range for (cosh|\^)\s*$")

# Measures that a deck's own search expects to fail: the divider's sweeps preset ta and tb, so a
# point where the divider stops reads as not dividing and ends the sweep.
MAY_FAIL = {"div": re.compile(r"^\s*Error: measure\s+(ta|tb)\s+when\(WHEN\) : out of interval\s*$")}


@dataclass
class Figure:
    name: str
    value: float
    unit: str = ""
    low: float = None
    high: float = None
    source: str = ""

    @property
    def judged(self):
        return self.low is not None or self.high is not None

    @property
    def meets(self):
        if not self.judged:
            return None
        if not math.isfinite(self.value):
            return False
        return ((self.low is None or self.value >= self.low)
                and (self.high is None or self.value <= self.high))

    def limit_text(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.low is not None:
            return f">= {self.low:g}"
        if self.high is not None:
            return f"<= {self.high:g}"
        return ""


@dataclass
class Run:
    bench: str
    deck: str
    crossing: str
    status: str = "stopped"
    reason: str = ""
    seconds: float = 0.0
    figures: list = field(default_factory=list)
    log: str = ""
    returncode: int = None
    commit: str = ""

    def record(self):
        return {"bench": self.bench, "deck": self.deck, "crossing": self.crossing,
                "status": self.status, "reason": self.reason, "seconds": round(self.seconds, 1),
                "log": self.log, "returncode": self.returncode, "commit": self.commit}


# reading the logs

class Reader:
    """A log's figure lines; every line that is missing or garbled is kept as an error and
    its values read as NaN, so the other figures still reach the table."""

    def __init__(self, text):
        self.text = text
        self.errors = []

    def number(self, text, name):
        try:
            value = float(text)
        except ValueError:
            self.errors.append(f"{name}: unreadable value {text!r}")
            return math.nan
        if not math.isfinite(value):
            self.errors.append(f"{name}: value is not a number ({text})")
            return math.nan
        return value

    def lines(self, pattern, name, count=1):
        """The groups of the lines matching a pattern; other than count of them is an error."""
        found = [match.groups() for match in re.finditer(pattern, self.text, re.MULTILINE)]
        if len(found) != count:
            self.errors.append(f"{name}: {len(found)} lines, expected {count}")
        return found

    def values(self, pattern, names, label):
        found = self.lines(pattern, label)
        if len(found) != 1:
            return [math.nan] * len(names)
        return [self.number(text, f"{label} {name}") for name, text in zip(names, found[0])]


def worst(pick, numbers):
    """min or max that is NaN when a value is NaN or none was read."""
    numbers = list(numbers)
    if not numbers or any(math.isnan(value) for value in numbers):
        return math.nan
    return pick(numbers)


def read_bias(log, vdd):
    units = log.values(r"^unit_nb_ua (\S+) unit_pb_ua (\S+) unit_ipump_ua (\S+)\s*$",
                   ["nb", "pb", "ipump"], "unit currents")
    ladder = log.values(r"^vcas (\S+) vb2 (\S+) vb1 (\S+) vmid (\S+) vb0 (\S+) vend (\S+)\s*$",
                    ["vcas", "vb2", "vb1", "vmid", "vb0", "vend"], "ladder")
    r1, icp_r1, per_volt = log.values(r"^r1_kohm (\S+) icp_r1_mv (\S+) icp_r1_mv_per_v (\S+)\s*$",
                                  ["r1", "icp_r1", "per_volt"], "Icp R1")
    _, power = log.values(r"^idd_ua (\S+) power_uw (\S+)\s*$", ["idd", "power"], "supply")
    ramp = log.values(r"^ramp_ns nb90 (\S+) nb99 (\S+) ipump99 (\S+) vmid99 (\S+) vcas99 (\S+)"
                  r" vend99 (\S+)\s*$", ["nb90", "nb99", "ipump99", "vmid99", "vcas99", "vend99"],
                  "start-up")
    restart = log.values(r"^restart_ns nb90 (\S+) nb99 (\S+) ipump99 (\S+) vmid99 (\S+)"
                      r" vcas99 (\S+) vend99 (\S+)\s*$",
                      ["nb90", "nb99", "ipump99", "vmid99", "vcas99", "vend99"], "restart")
    off = log.values(r"^off nb (\S+) vdd-pb (\S+) ipump (\S+) vmid (\S+) idd_na (\S+)\s*$",
                 ["nb", "pb", "ipump", "vmid", "idd"], "off")
    return [
        Figure("unit_nb_ua", units[0], "uA", low=0.5 * 20, source="on, half the 20 uA unit"),
        Figure("unit_pb_ua", units[1], "uA", low=0.5 * 20, source="on, half the 20 uA unit"),
        Figure("unit_ipump_ua", units[2], "uA", low=0.5 * 20, source="on, half the 20 uA unit"),
        Figure("vmid_v", ladder[3], "V"),
        Figure("vend_v", ladder[5], "V", low=0.4, source="above the pump's 0.4 V floor"),
        Figure("r1_kohm", r1, "kOhm"),
        Figure("icp_r1_mv", icp_r1, "mV"),
        Figure("icp_r1_mv_per_v", per_volt, "mV/V"),
        Figure("power_uw", power, "uW"),
        Figure("startup_ipump99_ns", worst(max, ramp), "ns"),
        Figure("restart_ipump99_ns", worst(max, restart), "ns"),
        Figure("off_idd_na", off[4], "nA"),
    ]


def read_buf(log, vdd):
    figures = []
    for amp in ("0.5", "0.3"):
        for out in ("out_a", "out_b"):
            duty, rise, fall = log.values(
                rf"^amp {re.escape(amp)} V {out}: duty (\S+) % rise 20-80 (\S+) ps"
                     rf" fall 80-20 (\S+) ps\s*$", ["duty", "rise", "fall"], f"{amp} V {out}")
            figures += [
                Figure(f"duty_{out}_{amp}v_pct", duty, "%", low=47, high=53, source="duty 50 +-3 %"),
                Figure(f"rise_{out}_{amp}v_ps", rise, "ps"),
                Figure(f"fall_{out}_{amp}v_ps", fall, "ps"),
            ]
        delay, _, power = log.values(rf"^amp {re.escape(amp)} V: delay (\S+) ps, supply (\S+) uA,"
                                      r" (\S+) mW per buffer\s*$", ["delay", "idd", "power"],
                                 f"{amp} V delay")
        figures += [Figure(f"delay_{amp}v_ps", delay, "ps"),
                    Figure(f"power_{amp}v_mw", power, "mW")]
    off, _ = log.values(r"^en low: supply (\S+) nA, out (\S+) V\s*$", ["idd", "out"], "disabled")
    tank, = log.values(r"^tank node load \(two buffer inputs\): (\S+) fF\s*$", ["c"], "tank load")
    return figures + [Figure("off_supply_na", off, "nA"), Figure("tank_load_ff", tank, "fF")]


def read_cp(log, vdd):
    rows = log.lines(r"^\| (\S+) \| (\S+) \| (\S+) \| (\S+) \| (\S+) \| (\S+) \| (\S+) \|\s*$",
                     "vcp rows", count=5)
    up = worst(min, [log.number(row[2], f"up at vcp {row[0]}") for row in rows])
    down = worst(min, [log.number(row[3], f"dn at vcp {row[0]}") for row in rows])
    if len(rows) != 5:
        up = down = math.nan
    figures = [Figure("pulse_up_min_ua", up, "uA", low=0, source="deck: positive"),
               Figure("pulse_dn_min_ua", down, "uA", low=0, source="deck: positive")]
    for name, unit, low in (("mismatch_max_pct", "%", None), ("charge_aligned_max_fc", "fC", None),
                            ("pump_pfd_power_mw", "mW", None), ("charge_gain_ua", "uA", 0),
                            ("static_mismatch_min_pct", "%", None),
                            ("static_mismatch_max_pct", "%", None),
                            ("static_up_min_ua", "uA", 0), ("static_dn_min_ua", "uA", 0)):
        value, = log.values(rf"^{name} = (\S+)\s*$", [name], name)
        figures.append(Figure(name, value, unit, low=low,
                              source="deck: positive" if low is not None else ""))
    return figures


def read_div(log, vdd):
    figures = []
    for name, unit, low, high, source in (
            ("fd2_ghz", "GHz", None, None, ""),
            ("fout_mhz", "MHz", None, None, ""),
            ("ratio_d2", "", 1.999, 2.001, "divides by 2"),
            ("ratio_out", "", 31.99, 32.01, "lock_ratio"),
            ("win_width_ns", "ns", None, None, ""),
            ("p_div2_mw", "mW", None, None, ""),
            ("p_div16_mw", "mW", None, None, ""),
            ("release_delay_minus_tref_ns", "ns", None, None, ""),
            ("release_spread_vco_cycles", "", None, 1, "deck: limit 1"),
    ):
        value, = log.values(rf"^{name} = (\S+)(?: .*)?$", [name], name)
        figures.append(Figure(name, value, unit, low=low, high=high, source=source))
    # a sweep that fails at its first point prints none, which misses the limit
    lowest = log.lines(r"^lowest_amp_v = (\S+) ", "lowest_amp_v")
    highest = log.lines(r"^highest_fin_ghz = (\S+) ", "highest_fin_ghz")
    lowest = math.nan if len(lowest) != 1 else (
        math.inf if lowest[0][0] == "none" else log.number(lowest[0][0], "lowest_amp_v"))
    highest = math.nan if len(highest) != 1 else (
        -math.inf if highest[0][0] == "none" else log.number(highest[0][0], "highest_fin_ghz"))
    return figures + [
        Figure("lowest_amp_v", lowest, "V", high=0.2, source="divides at 0.2 V peak (deck sweep)"),
        Figure("highest_fin_ghz", highest, "GHz", low=3.0,
               source="divides at 3 GHz, the sweep's first point above 2.56"),
    ]


def read_iqsense(log, vdd):
    figures = []
    decisions = {}
    for offset in ("-3", "-1", "1", "3"):
        cmp, diff, supply = log.values(rf"^d {offset} deg: cmp (\S+) V, sb - sa (\S+) mV,"
                                        r" supply (\S+) uA\s*$", ["cmp", "diff", "supply"],
                                   f"d {offset}")
        decisions[offset] = cmp
        figures.append(Figure(f"diff_{offset}deg_mv".replace("-", "m"), diff, "mV"))
        if offset == "1":
            figures.append(Figure("supply_ua", supply, "uA"))
    # the comparator must read low for Q early and high for Q late
    follows = all(decisions[offset] < vdd / 2 for offset in ("-3", "-1")) and \
        all(decisions[offset] > vdd / 2 for offset in ("1", "3"))
    slope, zero = log.values(r"^filtered difference: (\S+) mV/deg, zero at d = (\S+) deg\s*$",
                         ["slope", "zero"], "filtered difference")
    off, _ = log.values(r"^en low: sensor supply (\S+) nA, cmp (\S+) V\s*$", ["idd", "cmp"],
                    "disabled")
    return figures + [
        Figure("decision_follows_sign", 1.0 if follows else 0.0, "", low=1,
               source="cmp low at -3 and -1 deg, high at +1 and +3 deg"),
        Figure("slope_mv_per_deg", slope, "mV/deg", low=0, source="positive"),
        Figure("zero_deg", zero, "deg", low=-1.5, high=1.5, source="sensor offset budget 1.5 deg"),
        Figure("off_supply_na", off, "nA"),
    ]


def read_lpf(log, vdd):
    z100k, z1m, z10m = log.values(r"^impedance to vtune \(Ohm\): 100 kHz (\S+)  1 MHz (\S+)"
                                   r"  10 MHz (\S+)\s*$", ["100k", "1m", "10m"], "impedance")
    zero, pole2, pole3 = log.values(r"^zero (\S+) Hz, second pole (\S+) Hz, third pole (\S+) Hz\s*$",
                                ["zero", "pole2", "pole3"], "poles")
    to_mid, = log.values(r"^preset in reference cycles \(C1\): from 0 V to vmid (\S+),",
                         ["mid"], "preset to vmid")
    to_end, = log.values(r"^preset in reference cycles \(C1\): .*, vmid to vend (\S+)\s*$",
                         ["end"], "preset to vend")
    figures = [
        Figure("z_1mhz_ohm", z1m, "Ohm"), Figure("z_10mhz_ohm", z10m, "Ohm"),
        Figure("zero_khz", zero / 1e3, "kHz"), Figure("pole2_mhz", pole2 / 1e6, "MHz"),
        Figure("pole3_mhz", pole3 / 1e6, "MHz"),
        Figure("preset_to_vmid_cycles", to_mid, "cycles", low=0, source="deck: within 5 mV"),
        Figure("preset_to_vend_cycles", to_end, "cycles", low=0, source="deck: within 5 mV"),
    ]
    for start in ("0.4", "0.85", "1.3"):
        droop, = log.values(rf"^standby droop over 99 us from vcp = {re.escape(start)} V: (\S+) mV\s*$",
                        ["droop"], f"droop at {start} V")
        figures.append(Figure(f"droop_{start}v_mv", droop, "mV"))
    return figures


def read_pfd(log, vdd):
    replica, = log.values(r"^replica delay, ref to ref_late: (\S+) ps\s*$", ["replica"], "replica")
    retime, = log.values(r"^retiming delay, ref to falling rst_div: (\S+) ps\s*$", ["retime"],
                     "retiming")
    widths = []
    for offset in ("-100e-12", "-20e-12", "0", "20e-12", "100e-12"):
        up, down, diff = log.values(rf"^{re.escape(offset)}  (\S+)  (\S+)  (\S+)\s*$",
                                ["up", "dn", "diff"], f"offset {offset}")
        widths.append((up, down, diff))
    # up minus dn must grow with the divider's lag at every step
    rising = all(later[2] > earlier[2] for earlier, later in zip(widths, widths[1:]))
    reset, = log.values(r"^reset delay, nand\(up,dn\) to clear: (\S+) ps\s*$", ["reset"], "reset")
    failed, = log.values(r"^failed runs or meas: (\S+)\s*$", ["failed"], "failed count")
    return [
        Figure("replica_ps", replica, "ps"),
        Figure("retime_ps", retime, "ps", low=0, high=1000, source="deck: under 1 ns"),
        Figure("up_minus_dn_0ps_ps", widths[2][2], "ps"),
        Figure("up_minus_dn_grows", 1.0 if rising else 0.0, "", low=1,
               source="up - dn rises with the offset at -100, -20, 0, 20 and 100 ps"),
        Figure("reset_delay_ps", reset, "ps", low=120, source="AND reset delay at least 120 ps"),
        Figure("failed_runs", failed, "", high=0, source="deck: failed runs or meas"),
    ]


def read_vco(log, vdd):
    c3, = log.values(r"^c3_1meg_pf\s*=\s*(\S+)\s*$", ["c3"], "c3_1meg_pf")
    off, = log.values(r"^idd_off_ua\s*=\s*(\S+)\s*$", ["off"], "idd_off_ua")
    results = log.lines(r"^RESULT band (\d+) vtune (\S+) start (\S+) f_ghz (\S+) q_lag_deg (\S+)"
                        r" swing_vpk (\S+) ip (\S+) to (\S+) idd_ma (\S+)\s*$", "RESULT", count=16)
    frequencies, lags, swings, currents = [], [], [], []
    for band, vtune, start, f, lag, swing, _, _, idd in results:
        label = f"band {band} vtune {vtune} {start}"
        frequencies.append(log.number(f, label))
        lags.append(log.number(lag, label))
        swings.append(log.number(swing, label))
        currents.append(log.number(idd, label))
    if len(results) != 16:
        frequencies.append(math.nan)
    return [
        Figure("f_low_ghz", worst(min, frequencies), "GHz", high=2.44, source="range_low"),
        Figure("f_high_ghz", worst(max, frequencies), "GHz", low=2.56, source="range_high"),
        Figure("q_lag_min_deg", worst(min, lags), "deg", low=60, high=120, source="iq_order"),
        Figure("q_lag_max_deg", worst(max, lags), "deg", low=60, high=120, source="iq_order"),
        Figure("swing_min_vpk", worst(min, swings), "V"),
        Figure("idd_max_ma", worst(max, currents), "mA"),
        Figure("idd_off_ua", off, "uA"),
        Figure("c3_1meg_pf", c3, "pF"),
    ]


MODEL_FIGURES = [
    ("lock_band", "", None, None, ""),
    ("lock_vtune_v", "V", None, None, ""),
    ("kvco_mhz_per_v", "MHz/V", None, None, ""),
    ("icp_ua", "uA", None, None, ""),
    ("r1_kohm", "kOhm", None, None, ""),
    ("release_error_ps", "ps", None, None, ""),
    ("crossover_mhz", "MHz", None, None, ""),
    ("bw_mhz", "MHz", 1.5, 3.0, "bandwidth"),
    ("pm_deg", "deg", 55, None, "phase_margin"),
    ("spur_dbc", "dBc", None, -40, "ref_spur"),
    ("cold_lock_us", "us", None, 15, "cold_lock"),
    ("relock_us", "us", None, 2, "relock"),
    ("rule_icode", "", None, None, ""),
    ("rule_bw_mhz", "MHz", None, None, ""),
    ("rule_pm_deg", "deg", None, None, ""),
]


def read_model(log, vdd):
    figures = []
    for name, unit, low, high, source in MODEL_FIGURES:
        value, = log.values(rf"^\s*{name} = (\S+)\s*$", [name], name)
        figures.append(Figure(name, value, unit, low=low, high=high, source=source))
    return figures


READERS = {"bias": read_bias, "buf": read_buf, "cp": read_cp, "div": read_div,
           "iqsense": read_iqsense, "lpf": read_lpf, "pfd": read_pfd, "vco": read_vco,
           "model": read_model}


def deck_path(block):
    return f"benches/{block}_tt.sp"


def scan(log, temp, expected=None):
    """The line that shows the simulator stopped or ran the wrong corner, and the error lines."""
    stopped, errors = None, []
    for text in log.splitlines():
        if OVERFLOW.match(text) or text.lstrip().startswith("Warning:"):
            continue
        if expected and expected.match(text):
            continue
        if STOPPED.search(text) and stopped is None:
            stopped = text.strip()
        elif ERROR.match(text):
            errors.append(text.strip())
    temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    if stopped is None and not HSA_NOTE.search(log):
        stopped = "ngspice did not take ngbehavior=hsa from the start-up file"
    if stopped is None and temperatures != {float(temp)}:
        stopped = f"ran at {sorted(temperatures)} C, expected {temp:g} C"
    return stopped, errors


def judge(run, log, returncode, crossing):
    """Fill a run's status and figures from its log; a run is never passed by default."""
    stopped, errors = (scan(log, crossing.temp, MAY_FAIL.get(run.bench))
                       if run.bench != "model" else (None, []))
    if returncode != 0 or stopped:
        run.status = "stopped"
        run.reason = "; ".join(text for text in (
            f"exit {returncode}" if returncode != 0 else "", stopped or "") if text)
        return run
    reader = Reader(log)
    run.figures = READERS[run.bench](reader, crossing.vdd)
    if reader.errors:
        run.status = "unread"
        run.reason = "; ".join(reader.errors[:2] + errors[:1])
        return run
    missed = [figure.name for figure in run.figures if figure.meets is False]
    # an error line that did not stop the run (a deck's own false-state message, a failed
    # measure) still fails it
    run.status = "fails" if missed or errors else "works"
    run.reason = "; ".join(missed + errors[:1])
    return run


# running

def kit():
    if "PDK_ROOT" not in os.environ:
        sys.exit("crossings: PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"


def run_group(command, cwd, timeout):
    """A command in its own process group, all of which is killed when it runs out of time.

    signoff starts the bench, and the bench starts ngspice, so killing the first child alone
    leaves the simulation running.
    """
    process = subprocess.Popen(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                               text=True, start_new_session=True)
    try:
        stdout, stderr = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise
    return subprocess.CompletedProcess(command, process.returncode, stdout, stderr)


def run_deck(block, crossing, out):
    if str(ROOT / "benches") not in sys.path:
        sys.path.insert(0, str(ROOT / "benches"))
    import cp_corner

    deck = ROOT / deck_path(block)
    run = Run(block, deck_path(block), crossing.name)
    folder = out / crossing.name / block
    folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    try:
        (folder / ".spiceinit").write_text(
            cp_corner.startup_file((ROOT / "benches" / ".spiceinit").read_text(), ROOT))
        library = folder / "crossing.lib"
        library.write_text(cp_corner.process_library(crossing.process, crossing.res, crossing.cap, kit()))
        text = cp_corner.corner_deck(deck.read_text(), "tt", library, deck.parent,
                                     crossing.vdd, crossing.temp)
        (folder / deck.name).write_text(text)
        result = run_group(["ngspice", "-b", deck.name], folder, DECK_TIMEOUT_S)
        log = result.stdout + result.stderr
        (folder / "run.log").write_text(log)
        run.log, run.returncode = str(folder / "run.log"), result.returncode
        judge(run, log, result.returncode, crossing)
    except subprocess.TimeoutExpired:
        run.status, run.reason = "stopped", f"no end within {DECK_TIMEOUT_S} s"
    except (cp_corner.BenchError, OSError) as error:
        run.status, run.reason = "stopped", str(error)
    run.seconds = time.monotonic() - start
    return run


def run_model(crossing, out):
    run = Run("model", "benches/model.py", crossing.name)
    folder = out / crossing.name / "model"
    folder.mkdir(parents=True, exist_ok=True)
    command = [os.environ.get("SIGNOFF", "signoff"), "sim", CONFIG, "model",
               "--corner", crossing.name, "--out", str(folder)]
    bench_log = folder / "spec" / "model" / crossing.name / "command.log"
    start = time.monotonic()
    try:
        result = run_group(command, ROOT, MODEL_TIMEOUT_S)
        (folder.parent / "model_signoff.log").write_text(result.stdout + result.stderr)
        if not bench_log.is_file():
            run.status, run.reason = "stopped", f"exit {result.returncode}, no {bench_log.name}"
        else:
            run.log, run.returncode = str(bench_log), result.returncode
            judge_model(run, bench_log.read_text(), result.returncode, crossing)
    except subprocess.TimeoutExpired:
        run.status, run.reason = "stopped", f"no end within {MODEL_TIMEOUT_S} s"
    except OSError as error:
        run.status, run.reason = "stopped", str(error)
    run.seconds = time.monotonic() - start
    return run


def judge_model(run, log, returncode, crossing):
    judge(run, log, returncode, crossing)
    said = [text.strip() for text in log.splitlines() if text.startswith("model: ")]
    if run.status == "stopped" and said:
        run.reason += f": {said[-1]}"


def rejudge(out):
    """The runs of a finished run folder, judged again from their logs, and its header.

    A folder written by --only holds one bench's runs, and the rest come from its base folder.
    """
    records = [json.loads(text) for text in (out / "runs.jsonl").read_text().splitlines()]
    header = next((record for record in records if "wall_s" in record), None)
    if header is None:
        raise SystemExit(f"crossings: {out / 'runs.jsonl'} has no closing line, the run did not end")
    runs = []
    for record in records:
        if "bench" not in record:
            continue
        run = Run(record["bench"], record["deck"], record["crossing"], record["status"],
                  record["reason"], record["seconds"], log=record["log"],
                  returncode=record["returncode"], commit=record.get("commit") or header["commit"])
        # a run with no log (time-out, no start) keeps what was recorded
        if run.log and run.returncode is not None:
            text = Path(run.log).read_text()
            if run.bench == "model":
                judge_model(run, text, run.returncode, BY_NAME[run.crossing])
            else:
                judge(run, text, run.returncode, BY_NAME[run.crossing])
        runs.append(run)
    if "base" in header:
        runs, header["base_header"] = merge(Path(header["base"]), runs)
    return runs, header


def merge(base, runs):
    """A base folder's runs, judged again from their logs, with the new runs in place of theirs."""
    kept, base_header = rejudge(base)
    rerun = {(run.bench, run.crossing) for run in runs}
    return [run for run in kept if (run.bench, run.crossing) not in rerun] + runs, base_header


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout.splitlines()
    changed = [entry for entry in changed if not entry.endswith(str(TABLE.relative_to(ROOT)))]
    return head + ("+changes" if changed else "")


# the table

def cell(figure):
    if math.isnan(figure.value):
        return "unread"
    text = f"{figure.value:.4g}"
    if figure.meets is False:
        text += " **misses**"
    return text


def at_a_time(workers):
    return f"{workers} run{'' if workers == 1 else 's'} at a time"


def write_table(runs, head, wall_s, workers, path, done=True, rejudged=False, rerun=None):
    """rerun, when given, is the bench, commit, wall time and workers of an --only run."""
    progress = "" if done else " The run was still going when this was written."
    if rejudged:
        progress = " The table was written again from the runs' logs by `--rejudge`."
    if rerun:
        bench, rerun_head, rerun_wall_s, rerun_workers = rerun
        progress += (f" The {bench} rows were run again by `--only {bench}` from commit "
                     f"{rerun_head}, {at_a_time(rerun_workers)}, {rerun_wall_s / 60:.1f} "
                     "minutes of wall time, and the other rows were judged again from the first "
                     "run's logs.")
    lines = [
        "# Corner crossings",
        "",
        f"Generated by `make crossings` (`scripts/crossings.py`) from commit {head}, "
        f"{at_a_time(workers)}, {wall_s / 60:.1f} minutes of wall time.{progress} "
        "Do not edit it by hand.",
        "",
        "Each block's shortest testbench runs once at the crossings of the specification's "
        "ranges that the CI corners (tt, ss_hot, ss_cold, ff_cold) leave out. The decks are "
        "the `benches/*_tt.sp` decks with the kit's combined library moved to the crossing's "
        "process and res/cap corner and their supply and temperature set, as "
        "`benches/cp_corner.py` does, so their figures come from the schematic (the QVCO deck "
        "simulates the array's schematic too). Bench `model` runs through `signoff sim` on "
        "`scripts/crossings.toml`, which holds the same crossings as corners, so its figures "
        "come from the model fed by block simulations with the drawn array extracted, as in CI. "
        "Limits in parentheses name the specification's row, or say what the block needs to work.",
        "",
        "| crossing | process | vdd (V) | temp (C) | res/cap | why CI does not cover it |",
        "|---|---|---|---|---|---|",
    ]
    used = {run.crossing for run in runs}
    for crossing in CROSSINGS:
        if crossing.name in used:
            lines.append(f"| {crossing.name} | {crossing.process} | {crossing.vdd:g} | "
                         f"{crossing.temp:g} | {crossing.res} | {crossing.why} |")

    lines += ["", "## Runs", "",
              "A run works when every figure with a limit meets it. A run fails when one misses, "
              "is unread when a figure line is missing or garbled, and is stopped when the "
              "simulator stopped, reported an error or ran out of time. Only a run that works "
              "counts as a pass.", "",
              "| bench | crossing | commit | result | wall (s) | detail |", "|---|---|---|---|---|---|"]
    for run in runs:
        lines.append(f"| `{run.deck}` | {run.crossing} | {run.commit or head} | {run.status} | "
                     f"{run.seconds:.0f} | "
                     f"{run.reason.replace('|', '/')} |")

    for bench in dict.fromkeys(run.bench for run in runs):
        group = [run for run in runs if run.bench == bench]
        names = list(dict.fromkeys(figure.name for run in group for figure in run.figures))
        commits = ", ".join(dict.fromkeys(run.commit or head for run in group))
        lines += ["", f"## {bench}", "", f"Bench `{group[0].deck}`, commit {commits}.", ""]
        lines.append("| figure | unit | limit | " + " | ".join(run.crossing for run in group) + " |")
        lines.append("|---|---|---|" + "---|" * len(group))
        for name in names:
            found = [next((figure for figure in run.figures if figure.name == name), None)
                     for run in group]
            sample = next(figure for figure in found if figure is not None)
            limit = sample.limit_text()
            if sample.source:
                limit = f"{limit} ({sample.source})" if limit else sample.source
            cells = [cell(figure) if figure else "" for figure in found]
            lines.append(f"| {name} | {sample.unit} | {limit} | " + " | ".join(cells) + " |")
        lines.append("| result | | | " + " | ".join(run.status for run in group) + " |")
    path.write_text("\n".join(lines) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(prog="crossings.py", description=__doc__.strip())
    parser.add_argument("--out", default="build/crossings", help="run folder")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--blocks", nargs="*", default=BLOCKS, choices=BLOCKS)
    parser.add_argument("--crossings", nargs="*", default=[c.name for c in CROSSINGS],
                        choices=list(BY_NAME))
    parser.add_argument("--model", nargs="*", default=MODEL_DEFAULT, choices=list(BY_NAME),
                        help="crossings for bench model (10 to 20 minutes each)")
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--rejudge", action="store_true",
                        help="write the table again from the logs of the run in --out")
    parser.add_argument("--only", choices=BLOCKS,
                        help="run this bench alone at --crossings and take every other row "
                             "from the finished run in --base")
    parser.add_argument("--base", help="finished run folder that --only takes the other rows from")
    args = parser.parse_args(argv[1:])

    out = Path(args.out).resolve()
    order = {name: k for k, name in enumerate(["model"] + BLOCKS)}

    def sort(runs):
        runs.sort(key=lambda run: (order[run.bench], list(BY_NAME).index(run.crossing)))

    def table(runs, header, **options):
        """The table of a run, or of an --only run over its base's."""
        base = header.get("base_header")
        if base is None:
            write_table(runs, header["commit"], header["wall_s"], header["workers"],
                        Path(args.table), **options)
            return
        write_table(runs, base["commit"], base["wall_s"], base["workers"], Path(args.table),
                    rerun=(header["only"], header["commit"], header["wall_s"], header["workers"]),
                    **options)

    if args.rejudge:
        runs, header = rejudge(out)
        sort(runs)
        table(runs, header, rejudged=True)
        return 0 if all(run.status == "works" for run in runs) else 1

    if (args.only is None) != (args.base is None):
        parser.error("--only and --base go together")
    base = None
    if args.only:
        base = Path(args.base).resolve()
        if base == out:
            parser.error("--base must be another run folder than --out")
        # read the base before an hour of runs, so a base that did not end stops here
        rejudge(base)

    kit()
    head = commit()
    jobs = []
    for crossing in CROSSINGS:
        if crossing.name in args.model and not args.only:
            jobs.append(("model", crossing))
        if crossing.name in args.crossings:
            jobs += [(block, crossing) for block in ([args.only] if args.only else args.blocks)]

    # the table is rewritten as each run ends, so a run cut short leaves the others recorded
    out.mkdir(parents=True, exist_ok=True)
    records = out / "runs.jsonl"
    records.write_text("")
    runs = []
    start = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.workers) as pool:
        futures = {pool.submit(run_model, crossing, out) if block == "model"
                   else pool.submit(run_deck, block, crossing, out): (block, crossing)
                   for block, crossing in jobs}
        for future in concurrent.futures.as_completed(futures):
            try:
                run = future.result()
            except Exception as error:
                block, crossing = futures[future]
                run = Run(block, "benches/model.py" if block == "model" else deck_path(block),
                          crossing.name, "stopped", f"crossings.py: {error!r}")
            print(f"{run.bench} {run.crossing}: {run.status} {run.reason} ({run.seconds:.0f} s)",
                  flush=True)
            run.commit = head
            runs.append(run)
            with records.open("a") as stream:
                stream.write(json.dumps(run.record()) + "\n")
            header = {"wall_s": time.monotonic() - start, "workers": args.workers, "commit": head}
            shown = runs
            if base:
                shown, header["base_header"] = merge(base, runs)
                header["only"] = args.only
            sort(shown)
            table(shown, header, done=len(runs) == len(jobs))
    wall = time.monotonic() - start
    closing = {"wall_s": round(wall, 1), "workers": args.workers, "commit": head}
    if base:
        closing.update(only=args.only, base=str(base))
        runs, _ = merge(base, runs)
    with records.open("a") as stream:
        stream.write(json.dumps(closing) + "\n")

    print(f"table written to {args.table} ({wall / 60:.1f} min)")
    return 0 if all(run.status == "works" for run in runs) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
