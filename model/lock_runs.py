"""Cold lock and relock of the logic in d_cosim, around the phase-domain model fitted at a corner."""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import logic_loop  # noqa: E402
from model.logic_loop import TYPICAL, Run  # noqa: E402
from wolquad.measure import MeasureError, crossings, read_wrdata  # noqa: E402

LIBRARY = ROOT / "build" / "rtl" / "wolquad_ctrl_cosim.so"
OSDI = ROOT / "build" / "model"
OSDI_MODELS = ("wq_latch", "wq_gate", "wq_pump", "wq_switch", "wq_phase_vco", "wq_iq_sensor")

# C1's droop in standby at ff, 1.89 V and 125 C (benches/cp_droop_tt.sp): 8.7 mV/ms
FF_HOT_DROOP_V_PER_S = 8.7

# reset value of the refresh register, in units of 32 reference cycles
REFRESH_DEFAULT = 128
REFRESH_UNIT = 32

# run lengths in reference cycles
RESET_RELEASE = 20e-9
COLD_CYCLES = 1563
HOLD_CYCLES = 64
STANDBY_MARGIN = 8
RELOCK_CYCLES = 470

# values passed through unchanged, with the range each may take, to catch a wrong unit
COPIED = {
    "fref_hz": (1e6, 1e9), "n_div": (1, 1024), "icp_a": (1e-6, 1e-2), "r1_ohm": (100, 1e6),
    "c1_f": (1e-13, 1e-9), "c2_f": (1e-15, 1e-9), "r3_ohm": (10, 1e6), "c3_f": (1e-15, 1e-9),
    "vmid_v": (0.1, 2.0), "vend_v": (0.1, 2.0), "preset_tau_s": (1e-10, 1e-6),
    "div_latency_s": (0.0, 1e-8), "retime_delay_s": (0.0, 1e-9), "pfd_reset_s": (1e-12, 2e-9), "vdd_v": (1.0, 2.0),
}

# what bench model does not measure yet
UNMEASURED = {
    "trim_step_deg": "trim step per code",
    "trim_crossing": "trim code where I leads Q by 90 deg",
    "sensor_offset_deg": "I/Q sensor offset",
}


class LockRunError(RuntimeError):
    """A lock run that could not be set up, failed, or gave no lock."""


# band table

def upper_band(band, search, target):
    """Band that the logic's binary search ends on before its vend race.

    The search keeps the lowest band running above the target at vmid. The fitted band is the
    highest one at or below it, so the search ends one band higher unless the fitted band is
    already above the target or is the top one.
    """
    if band not in search:
        raise LockRunError(f"band {band} has no frequency at vmid")
    if search[band] > target or band == 15:
        return band
    return band + 1


TABLE_VTUNE = (0.4, 0.85, 1.3)


def tuning_curve(row, vtune):
    """Frequency of one band at vtune, as the model's oscillator reads its table row."""
    (v_low, v_mid, v_high), (f_low, f_mid, f_high) = TABLE_VTUNE, row
    slope_low = (f_mid - f_low) / (v_mid - v_low)
    slope_high = (f_high - f_mid) / (v_high - v_mid)
    curve = (slope_high - slope_low) / (v_high - v_low)
    slope = slope_low + curve * (v_mid - v_low)
    if vtune < v_low:
        return f_low + (slope - 2 * curve * (v_mid - v_low)) * (vtune - v_low)
    if vtune > v_high:
        return f_high + (slope + 2 * curve * (v_high - v_mid)) * (vtune - v_high)
    return f_mid + slope * (vtune - v_mid) + curve * (vtune - v_mid) ** 2


# The logic's races end on divider edges that come the latency late, which raises their
# threshold by about 3 MHz at 1 ns (less where the race is timed from ref_late), so a band from
# 1 MHz below to 5 MHz above the target at vend can go either way.
RACE_BELOW_HZ = 1e6
RACE_ABOVE_HZ = 5e6


def race_is_close(frequency, target):
    """Whether a band at this frequency can end either way in the logic's vend race."""
    return target - RACE_BELOW_HZ < frequency < target + RACE_ABOVE_HZ


def calibration_band(table, band, upper, vend, target):
    """Band where the logic's calibration locks, from the measured table.

    The search ends on `upper`, and its vend race drops to `band`, the band below, when `upper`
    still runs above the target at vend. Only the row of `upper` is needed to tell.
    """
    if upper == band:
        return band
    if any(f is None for f in table[upper]):
        raise LockRunError(f"band {upper} is not measured at every table voltage")
    return band if tuning_curve(table[upper], vend) > target else upper


def lock_vtune(row, target):
    """vtune where one band's tuning curve reaches the target inside 0.4 to 1.3 V."""
    if any(f is None for f in row):
        raise LockRunError("the band is not measured at every table voltage")
    grid = np.linspace(TABLE_VTUNE[0], TABLE_VTUNE[-1], 901)
    frequencies = np.array([tuning_curve(row, v) for v in grid])
    if np.any(np.diff(frequencies) <= 0) or not frequencies[0] <= target <= frequencies[-1]:
        raise LockRunError(f"the band does not reach {target / 1e9:.4f} GHz once over 0.4 to 1.3 V")
    return float(np.interp(target, frequencies, grid))


def calibration_point(table, band, upper, vend, target):
    """Band and vtune where the logic's calibration locks; the chosen band needs its whole row."""
    chosen = calibration_band(table, band, upper, vend, target)
    try:
        return chosen, lock_vtune(table[chosen], target)
    except LockRunError as error:
        raise LockRunError(f"band {chosen}: {error}") from error


def complete_table(table):
    """Every empty entry filled from the measured ones; returns the table and what was filled.

    A missing vmid frequency is interpolated over the band code between measured ones, or
    extended beyond them with their mean step. A missing vend or vhi frequency keeps the mean
    ratio to vmid of the bands where both were measured. Filling keeps the bands in order, so
    every race against the target ends as it would on the measured values.
    """
    if len(table) != 16 or any(len(row) != 3 for row in table):
        raise LockRunError("band table must hold 16 rows of 3 entries")
    rows = [list(row) for row in table]
    filled = []
    codes = [b for b in range(16) if rows[b][1] is not None]
    if len(codes) < 2:
        raise LockRunError(f"{len(codes)} bands measured at vmid, need 2")
    mids = np.array([rows[b][1] for b in codes], dtype=float)
    if np.any(np.diff(mids) <= 0):
        raise LockRunError("measured frequencies at vmid do not rise with the band code")
    step = (mids[-1] - mids[0]) / (codes[-1] - codes[0])
    for b in range(16):
        if rows[b][1] is None:
            if b < codes[0]:
                rows[b][1] = float(mids[0] - step * (codes[0] - b))
            elif b > codes[-1]:
                rows[b][1] = float(mids[-1] + step * (b - codes[-1]))
            else:
                rows[b][1] = float(np.interp(b, codes, mids))
            filled.append((b, 1))

    for index in (0, 2):
        ratios = [table[b][index] / table[b][1] for b in range(16)
                  if table[b][index] is not None and table[b][1] is not None]
        if not ratios:
            raise LockRunError(f"no band measured at {('vend', 'vmid', 'vhi')[index]} and vmid")
        ratio = float(np.mean(ratios))
        for b in range(16):
            if rows[b][index] is None:
                rows[b][index] = rows[b][1] * ratio
                filled.append((b, index))
    return rows, sorted(filled)


def measured_rows(table):
    """Bands whose three entries were all measured."""
    return {b for b in range(16) if all(f is not None for f in table[b])}


# parameters

def deck_params(params, ref_replica_s, droop_v_per_s):
    """The logic deck's parameters from bench model's fitted ones; returns them and log notes."""
    notes = []
    deck = {}
    for key, (least, most) in COPIED.items():
        if key not in params:
            raise LockRunError(f"missing parameter {key}")
        value = params[key]
        if value is None:
            reason = params.get("not_measured", {}).get(key, "no reason given")
            raise LockRunError(f"{key} was not measured at this corner: {reason}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LockRunError(f"{key} = {value!r} is not a finite number")
        if not least <= value <= most:
            raise LockRunError(f"{key} = {value!r} is outside {least:g} to {most:g}")
        deck[key] = float(value)
    deck["n_div"] = int(round(deck["n_div"]))

    if "band_table_hz" not in params:
        raise LockRunError("missing parameter band_table_hz")
    deck["band_table_hz"], filled = complete_table(params["band_table_hz"])
    if filled:
        notes.append(f"band table: {len(filled)} of 48 entries filled from the measured ones, "
                     f"bands fully measured: {sorted(measured_rows(params['band_table_hz']))}")

    if ref_replica_s is None or not (math.isfinite(ref_replica_s) and ref_replica_s >= 0):
        raise LockRunError(f"reference replica delay {ref_replica_s!r} is not a delay")
    deck["ref_replica_s"] = float(ref_replica_s)
    if not (math.isfinite(droop_v_per_s) and droop_v_per_s >= 0):
        raise LockRunError(f"droop {droop_v_per_s!r} V/s is not a loss from C1")
    deck["droop_v_per_s"] = float(droop_v_per_s)

    for key, name in UNMEASURED.items():
        value = params.get(key)
        if value is None:
            deck[key] = TYPICAL[key]
            notes.append(f"{key} not measured by this bench ({name}): the typical "
                         f"{TYPICAL[key]:g} of the logic's model is used")
        else:
            deck[key] = float(value)
    deck["dead"] = 0
    logic_loop.check(deck)
    return deck, notes


def standby_droop(measured_v_per_s):
    """Droop rate for the relock: the larger of this corner's and that at ff, 1.89 V, 125 C.

    It is applied as a loss from C1, which lowers vtune and so adds to a late first divider
    edge after release.
    """
    if measured_v_per_s is None or not math.isfinite(measured_v_per_s):
        raise LockRunError(f"measured droop {measured_v_per_s!r} is not a number")
    return max(abs(measured_v_per_s), FF_HOT_DROOP_V_PER_S)


# runs

FATAL = re.compile(r"Timestep too small.*|simulation\(s\) aborted.*|Error.*|could not.*",
                   re.IGNORECASE)


def simulate(params, run, folder, name):
    """One d_cosim run; returns the waveforms of logic_loop.WAVES."""
    for path in [LIBRARY] + [OSDI / f"{model}.osdi" for model in OSDI_MODELS]:
        if not path.exists():
            raise LockRunError(f"{path} is missing (make build)")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    data = folder / f"{name}.txt"
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    if data.exists():
        data.unlink()
    deck.write_text(logic_loop.deck(params, run, LIBRARY, OSDI, data))
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=output,
                                stderr=subprocess.STDOUT, cwd=folder)
    text = log.read_text(errors="replace")
    fatal = FATAL.search(text)
    if result.returncode != 0 or fatal or not data.exists():
        raise LockRunError(f"ngspice failed on {deck}: {fatal.group(0) if fatal else result.returncode}")
    try:
        waves = read_wrdata(data, logic_loop.WAVES)
    except MeasureError as error:
        raise LockRunError(f"{data}: {error}") from error
    if waves["time"][-1] < run.stop * 0.999:
        raise LockRunError(f"{deck.name} stopped at {waves['time'][-1]:.4e} s of {run.stop:.4e} s")
    data.unlink()
    return waves


def rises(waves, name, vdd):
    try:
        return crossings(waves["time"], waves[name], vdd / 2, "rise", hysteresis=0.1 * vdd)
    except MeasureError:
        return np.array([])


def level(waves, name, at):
    return float(np.interp(at, waves["time"], waves[name]))


def codes(waves, at):
    return {name: int(round(level(waves, name, at))) for name in ("band", "trim", "icode")}


def lock_parts(waves, start, vdd, label):
    try:
        return logic_loop.lock_time(waves, start, vdd)
    except MeasureError as error:
        raise LockRunError(f"{label}: {error}") from error


def cold_lock(params, folder):
    """From reset release to lock."""
    return cold_lock_run(params, folder)[1]


def cold_lock_run(params, folder):
    """The cold lock run's waveforms and its lock time with its parts."""
    period = 1 / params["fref_hz"]
    vdd = params["vdd_v"]
    run = Run(RESET_RELEASE + COLD_CYCLES * period, reset_release=RESET_RELEASE)
    waves = simulate(params, run, folder, "cold_lock")
    parts = lock_parts(waves, RESET_RELEASE, vdd, "cold lock")
    if waves["cal_err"][-1] > vdd / 2:
        raise LockRunError("cold lock: cal_err set")
    end = waves["time"][-1]
    parts.update(codes(waves, end))
    parts["vtune_v"] = float(np.mean(waves["vtune"][waves["time"] > end - 20 * period]))
    return waves, parts


def standby_times(params, cold_lock_s):
    """Standby entry and release: locked for a while, then just short of the refresh wake."""
    period = 1 / params["fref_hz"]
    locked = RESET_RELEASE + cold_lock_s + HOLD_CYCLES * period
    enter = (math.ceil(locked / period) + 0.25) * period
    leave = enter + (REFRESH_DEFAULT * REFRESH_UNIT - STANDBY_MARGIN) * period
    return enter, leave


def relock(params, folder, cold_lock_s):
    """From standby release to lock, after standby for the default refresh interval."""
    period = 1 / params["fref_hz"]
    vdd = params["vdd_v"]
    enter, leave = standby_times(params, cold_lock_s)
    run = Run(leave + RELOCK_CYCLES * period, reset_release=RESET_RELEASE,
              standby=[(enter, 1), (leave, 0)])
    waves = simulate(params, run, folder, "relock")

    if level(waves, "lock", enter) < vdd / 2:
        raise LockRunError(f"relock: not locked at standby entry ({enter * 1e6:.2f} us)")
    wakes = rises(waves, "vco_en", vdd)
    wakes = wakes[(wakes > enter) & (wakes < leave)]
    if len(wakes):
        raise LockRunError(f"relock: refresh wake at {wakes[0] * 1e6:.2f} us, inside the standby")
    before, after = codes(waves, enter), codes(waves, leave)
    if before != after:
        raise LockRunError(f"relock: codes {before} at standby entry, {after} at release")

    parts = lock_parts(waves, leave, vdd, "relock")
    parts.update(after)
    parts["standby_s"] = leave - enter
    parts["vtune_drift_v"] = level(waves, "vtune", leave) - level(waves, "vtune", enter)
    parts["recalibrated"] = bool(np.any(rises(waves, "vpre", vdd) > leave))
    return parts
