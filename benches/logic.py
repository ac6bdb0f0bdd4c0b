#!/usr/bin/env python3
"""Self-checking bench of the logic: Icarus reset test, then its loops closed around the model."""

import argparse
import concurrent.futures
import json
import os
import re
import subprocess
import sys
import time as clock
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import logic_loop  # noqa: E402
from model.logic_loop import Run, TYPICAL  # noqa: E402
from model.lock_runs import tuning_curve  # noqa: E402
from wolquad.measure import MeasureError, crossings, read_wrdata  # noqa: E402

VDD = TYPICAL["vdd_v"]
TREF = 1 / TYPICAL["fref_hz"]
TARGET = TYPICAL["n_div"] * TYPICAL["fref_hz"]
LIBRARY = ROOT / "build" / "rtl" / "wolquad_ctrl_cosim.so"
OSDI = ROOT / "build" / "model"
RESET_START = 20e-9
LOCK_HELD_CYCLES = 1000
REFRESH_UNIT = 32 * TREF
CP_LEAD = logic_loop.PUMP_LEAD_CYCLES

# cases run two at a time, one ngspice process each, so that the bench fits its CI share
CASE_WORKERS = 2
CORNERS = ROOT / "tests" / "cases" / "logic_slide_corners.toml"
SLIDE_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


class SimulationError(RuntimeError):
    """A simulation that crashed or wrote no data."""


class CaseFileError(RuntimeError):
    """A corner case file that is missing, garbled or incomplete."""


# table and parameter helpers

def shifted(params, shift_hz=0.0, scale=1.0):
    table = [[f * scale + shift_hz for f in row] for row in params["band_table_hz"]]
    return dict(params, band_table_hz=table)


def lockable(params, band):
    low, _, high = params["band_table_hz"][band]
    return low <= TARGET <= high


def search_band(params):
    """The lowest band above 2.5 GHz at vmid, where the binary search ends."""
    table = params["band_table_hz"]
    return next((c for c in range(16) if tuning_curve(table[c], params["vmid_v"]) > TARGET), 15)


def expected_band(params):
    """The band that the calibration should end on: the search's band, or the one below it when
    the search's band still runs above 2.5 GHz at vend."""
    band = search_band(params)
    if band > 0 and tuning_curve(params["band_table_hz"][band], params["vend_v"]) > TARGET:
        band -= 1
    return band


# waveform helpers

def edges(waves, name, edge="rise"):
    try:
        return crossings(waves["time"], waves[name], VDD / 2, edge, hysteresis=0.1 * VDD)
    except MeasureError:
        return np.array([])


def high(waves, name, at):
    return np.interp(at, waves["time"], waves[name]) > VDD / 2


def code(waves, name, at=None):
    value = waves[name][-1] if at is None else np.interp(at, waves["time"], waves[name])
    return int(round(value))


def final(waves, name):
    return waves[name][-1]


def settled_vtune(waves, cycles=20):
    """Mean vtune over the last few reference cycles, where the ripple has settled."""
    window = waves["time"] > waves["time"][-1] - cycles * TREF
    return float(np.mean(waves["vtune"][window]))


# checks, each returning a list of failure messages

def expect(failures, condition, message):
    if not condition:
        failures.append(message)


def check_locked(waves, failures, params):
    expect(failures, final(waves, "lock") > VDD / 2, "lock flag low at the end")
    expect(failures, final(waves, "cal_err") < VDD / 2, "cal_err set")
    band = code(waves, "band")
    expect(failures, lockable(params, band), f"band {band} does not reach 2.5 GHz within 0.4 to 1.3 V")
    vtune = settled_vtune(waves)
    expect(failures, 0.4 <= vtune <= 1.3, f"vtune {vtune:.3f} V outside 0.4 to 1.3 V")
    return band, vtune


def check_calibration_error(waves, failures):
    """cal_err set, lock low, and the sequencer stopped with the codes held."""
    rises = edges(waves, "cal_err")
    expect(failures, len(rises) > 0 and final(waves, "cal_err") > VDD / 2, "cal_err never set")
    expect(failures, final(waves, "lock") < VDD / 2, "lock flag high with cal_err")
    if len(rises):
        after = waves["time"] > rises[-1] + TREF
        for name in ("band", "trim", "div_rst", "cp_en", "vpre"):
            values = np.round(waves[name][after], 2)
            expect(failures, values.size == 0 or np.all(values == values[0]),
                   f"{name} still moving after cal_err")
    return rises[-1] if len(rises) else None


def lock_time(waves, failures, start, limit, label):
    try:
        parts = logic_loop.lock_time(waves, start, VDD)
    except MeasureError as error:
        failures.append(f"{label}: {error}")
        return None
    expect(failures, parts["lock_s"] <= limit,
           f"{label} took {parts['lock_s'] * 1e6:.2f} us against {limit * 1e6:.1f} us")
    return parts


# cases

class Case:
    """A case of one run, or of several points, each a (label, params, run, judge)."""

    def __init__(self, name, params=None, run=None, judge=None, points=None, error=None):
        self.name = name
        self.points = points if points is not None else [("", params, run, judge)]
        self.error = error


def force_trim_writes(at=40e-9):
    return [(at, "force", 0b010)]


def cold_start():
    params = dict(TYPICAL, trim_crossing=15.3)

    def judge(waves, failures, notes):
        band, vtune = check_locked(waves, failures, params)
        expect(failures, band == expected_band(params), f"band {band}, expected {expected_band(params)}")
        expect(failures, code(waves, "trim") == 15, f"trim {code(waves, 'trim')}, expected 15")
        expect(failures, code(waves, "icode") == 2, f"icode {code(waves, 'icode')}, expected 2")
        check_closes(waves, failures, params, 1)
        parts = lock_time(waves, failures, RESET_START, 15e-6, "cold lock")
        if parts:
            notes.append(f"cold lock {parts['lock_s'] * 1e6:.2f} us (flag {parts['flag_s'] * 1e6:.2f} us, "
                         f"edge error settled {parts['settled_s'] * 1e6:.2f} us), band {band}, "
                         f"vtune {vtune:.3f} V")

    return Case("cold_start", params, Run(13e-6), judge)


def band_end(name, band):
    params = shifted(TYPICAL, 2.505e9 - TYPICAL["band_table_hz"][band][1])

    def judge(waves, failures, notes):
        found, vtune = check_locked(waves, failures, params)
        expect(failures, found == band, f"band {found}, expected {band}")
        check_closes(waves, failures, params, 1)
        notes.append(f"band {found}, vtune {vtune:.3f} V")

    return Case(name, params, Run(13e-6), judge)


def slide_shifts(params):
    """The slide's shifts in whole MHz, over one band step above the table as measured."""
    table, vmid = params["band_table_hz"], params["vmid_v"]
    band = max(search_band(params), 1)
    step = tuning_curve(table[band], vmid) - tuning_curve(table[band - 1], vmid)
    return list(range(0, round(step / 1e6) + 1))


def slide_points(params, shifts):
    """The shifts that a slide runs: both ends and those within 2 MHz of a change of band.

    Between two shifts where the band that the calibration should end on changes, the loop locks
    in one band at a vtune that falls steadily as the table moves up, so the shifts next to each
    change bound every shift between them. The races' own threshold may sit up to about 1 MHz
    from 2.5 GHz (the replica against the release path), so two shifts on each side are run.
    """
    bands = [expected_band(shifted(params, shift * 1e6)) for shift in shifts]
    chosen = {shifts[0], shifts[-1]}
    for k in range(len(shifts) - 1):
        if bands[k] != bands[k + 1]:
            chosen.update(shifts[max(k - 1, 0):k + 3])
    return sorted(chosen)


def slide(corner, params):
    """The band table slid over one band step at a corner's values, with the trim forced."""
    shifts = slide_shifts(params)
    points = []
    for shift in slide_points(params, shifts):
        moved = shifted(params, shift * 1e6)

        def judge(waves, failures, notes, moved=moved):
            band, vtune = check_locked(waves, failures, moved)
            check_closes(waves, failures, moved, 1)
            low = moved["band_table_hz"][band][0]
            notes.append(f"band {band}, vtune {vtune:.3f} V, band at 0.4 V {low / 1e9:.4f} GHz")

        points.append((f"{shift:+d}MHz", moved, Run(8.5e-6, writes=force_trim_writes()), judge))
    return Case(f"slide_{corner}_{shifts[0]}_to_{shifts[-1]}MHz", points=points)


def corner_params(values):
    """The loop's typical values with a corner's band table, latency, replica and presets."""
    table = values["band_table_ghz"]
    if len(table) != 16 or any(len(row) != 3 for row in table):
        raise CaseFileError("band_table_ghz must hold 16 rows of 3 frequencies")
    params = dict(TYPICAL, band_table_hz=[[f * 1e9 for f in row] for row in table],
                  div_latency_s=values["div_latency_s"], ref_replica_s=values["ref_replica_s"],
                  retime_delay_s=values["retime_delay_s"],
                  vmid_v=values["vmid_v"], vend_v=values["vend_v"])
    logic_loop.check(params)
    return params


def load_corners(path=CORNERS):
    """Each slide corner's parameters from the case file."""
    try:
        document = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CaseFileError(f"{path}: {error}") from error
    corners = {}
    for corner in SLIDE_CORNERS:
        if corner not in document:
            raise CaseFileError(f"{path}: no section [{corner}]")
        try:
            corners[corner] = corner_params(document[corner])
        except (KeyError, TypeError, ValueError) as error:
            raise CaseFileError(f"{path} [{corner}]: {error!r}") from error
    return corners


def lock_held(skew_ps, seed):
    # band 9 and trim forced, so the loop closes at once and the flag has 1000 cycles to hold
    writes = [(40e-9, "force_band", 9), (60e-9, "force", 0b011)]
    stop = 2.2e-6 + (LOCK_HELD_CYCLES + 20) * TREF
    run = Run(stop, writes=writes, skew_s=skew_ps * 1e-12, jitter_s=5e-12, seed=seed)

    def judge(waves, failures, notes):
        rises, falls = edges(waves, "lock"), edges(waves, "lock", "fall")
        expect(failures, len(rises) == 1, f"lock flag rose {len(rises)} times")
        expect(failures, len(falls) == 0, f"lock flag fell {len(falls)} times")
        if len(rises):
            held = (waves["time"][-1] - rises[0]) / TREF
            expect(failures, held >= LOCK_HELD_CYCLES, f"lock flag held {held:.0f} cycles only")
            presets = edges(waves, "vpre")
            expect(failures, not np.any(presets > rises[0]), "calibration rerun while locked")
            check_closes(waves, failures, TYPICAL, 1)
            notes.append(f"flag high from {rises[0] * 1e6:.2f} us for {held:.0f} cycles")

    return Case(f"lock_held_{skew_ps:+d}ps", TYPICAL, run, judge)


def trim_nearest(crossing, nearest):
    params = dict(TYPICAL, trim_crossing=crossing)
    writes = [(40e-9, "force_band", 9), (60e-9, "force", 0b001)]

    def judge(waves, failures, notes):
        done = edges(waves, "sense_en", "fall")
        expect(failures, len(done) == 1, "trim did not finish once")
        found = code(waves, "trim")
        expect(failures, found == nearest, f"trim {found}, expected the nearer code {nearest}")
        check_closes(waves, failures, params, 1)
        notes.append(f"trim {found}")

    return Case(f"trim_{crossing:g}", params, Run(2.8e-6, writes=writes), judge)


def check_standby_outputs(waves, failures, at, band):
    for name in ("vco_en", "cp_en", "sense_en", "lock", "vpre"):
        expect(failures, not high(waves, name, at), f"{name} high in standby")
    expect(failures, high(waves, "div_rst", at), "div_rst low in standby")
    expect(failures, code(waves, "band", at) == band, "band changed in standby")


def last_before(times, moment):
    earlier = times[times < moment]
    return earlier[-1] if len(earlier) else None


def check_closes(waves, failures, params, count, after=0.0):
    """Each close after `after`: div_rst launched on a falling reference edge, the dividers
    released by the retiming flop at the next rising edge, the detector half a period later, and
    the pump CP_LEAD cycles before the detector, with up and dn held low meanwhile."""
    starts = edges(waves, "pfd_rst", "fall")
    starts = starts[starts > after]
    expect(failures, len(starts) == count, f"{len(starts)} closes, expected {count}")
    time = waves["time"]
    ref_rises, ref_falls = edges(waves, "ref"), edges(waves, "ref", "fall")
    launches, releases = edges(waves, "div_rst", "fall"), edges(waves, "rst_div", "fall")
    pumps = edges(waves, "cp_en")
    for start in starts:
        label = f"close at {start * 1e6:.3f} us"
        release = last_before(releases, start)
        launch = last_before(launches, start)
        pump = last_before(pumps, start)
        if release is None or launch is None or pump is None:
            failures.append(f"{label}: no release, launch or pump enable before it")
            continue
        expect(failures, abs(start - release - TREF / 2) <= 0.3e-9,
               f"{label}: pfd_rst fell {(start - release) * 1e9:.2f} ns after the release")
        behind = release - last_before(ref_rises, release)
        expect(failures, abs(behind - params["retime_delay_s"]) <= 0.1e-9,
               f"{label}: release {behind * 1e12:.0f} ps after a rising reference edge")
        launched = launch - last_before(ref_falls, launch)
        expect(failures, 0 <= launched <= 0.4e-9 and release - launch < TREF,
               f"{label}: div_rst launched {launched * 1e12:.0f} ps after a falling reference edge, "
               f"{(release - launch) * 1e9:.2f} ns before the release")
        lead = (start - pump) / TREF
        expect(failures, abs(lead - CP_LEAD) <= 0.03, f"{label}: cp_en rose {lead:.2f} cycles ahead, not {CP_LEAD}")
        window = (time > pump + 0.3e-9) & (time < start - 0.3e-9)
        expect(failures, np.all(waves["pfd_rst"][window] > VDD / 2), f"{label}: pfd_rst low during the pump's lead")
        for name in ("up", "dn"):
            expect(failures, np.all(waves[name][window] < VDD / 2), f"{label}: {name} high during the pump's lead")


def refresh_spans(wakes, sleeps, leave):
    """Time from each refresh wake to the sleep after it, and whether the last relock was still
    running when standby ended. That one carries on as the relock after standby and is judged
    as such, so it has no span."""
    spans = []
    for wake in wakes:
        back = sleeps[(sleeps > wake) & (sleeps < leave)]
        spans.append(float(back[0] - wake) if len(back) else np.inf)
    running = bool(spans) and spans[-1] == np.inf
    return (spans[:-1] if running else spans), running


def standby_relock(name, enter, leave, stop, refresh=None, writes=()):
    writes = list(writes)
    if refresh is not None:
        writes.append((40e-9 + len(writes) * TREF, "refresh", refresh))
    run = Run(stop, standby=[(enter, 1), (leave, 0)], writes=writes)

    def judge(waves, failures, notes):
        band = code(waves, "band", enter)
        expect(failures, high(waves, "lock", enter), "not locked before standby")
        check_standby_outputs(waves, failures, enter + 0.5 * (leave - enter) if refresh is None
                              else enter + 20 * TREF, band)
        wakes = edges(waves, "vco_en")
        wakes = wakes[(wakes > enter) & (wakes < leave)]
        running = False
        if refresh:
            # each refresh relock restarts the interval, and takes at most 2 us
            interval = refresh * REFRESH_UNIT
            least = int((leave - enter) // (interval + 2e-6))
            most = int((leave - enter) // interval)
            expect(failures, least <= len(wakes) <= most,
                   f"{len(wakes)} refresh wakes in standby, expected {least} to {most}")
            if len(wakes):
                late = wakes[0] - enter - interval
                expect(failures, 0 <= late <= 5 * TREF,
                       f"first refresh wake {late * 1e9:+.0f} ns after the interval")
            spans, running = refresh_spans(wakes, edges(waves, "vco_en", "fall"), leave)
            for wake, span in zip(wakes, spans):
                expect(failures, span <= 2e-6, f"refresh relock at {wake * 1e6:.1f} us took {span * 1e6:.2f} us")
            if running:
                notes.append(f"the refresh relock at {wakes[-1] * 1e6:.1f} us runs on past the standby's end")
            rises = edges(waves, "lock")
            expect(failures, not np.any((rises > enter) & (rises < leave)), "lock flag high during a refresh")
            if len(wakes):
                notes.append(f"{len(wakes)} refresh wakes, first {(wakes[0] - enter) * 1e6:.1f} us into standby")
        else:
            expect(failures, len(wakes) == 0, "woke during a standby shorter than the refresh interval")

        expect(failures, len(edges(waves, "vpre")[edges(waves, "vpre") > enter]) == 0,
               "preset or recalibration after standby")
        check_closes(waves, failures, TYPICAL, len(wakes) + (0 if running else 1), after=enter)
        expect(failures, code(waves, "band") == band, "band changed through standby")
        parts = lock_time(waves, failures, leave, 2e-6, "relock")
        drift = np.interp(leave, waves["time"], waves["vtune"]) - np.interp(enter, waves["time"], waves["vtune"])
        if parts:
            notes.append(f"relock {parts['lock_s'] * 1e6:.2f} us after {(leave - enter) * 1e6:.1f} us "
                         f"of standby, vtune moved {drift * 1e3:+.1f} mV")

    return Case(name, TYPICAL, run, judge)


def standby_in_search():
    enter, leave = 3e-6, 4e-6
    run = Run(14.5e-6, standby=[(enter, 1), (leave, 0)])

    def judge(waves, failures, notes):
        check_standby_outputs(waves, failures, 3.5e-6, code(waves, "band", 3.5e-6))
        presets = edges(waves, "vpre")
        expect(failures, np.any(presets > leave), "no preset after standby: calibration not rerun")
        races = edges(waves, "div_rst", "fall")
        expect(failures, np.sum(races > leave) >= 6, "fewer than five races after standby")
        band, _ = check_locked(waves, failures, TYPICAL)
        expect(failures, band == expected_band(TYPICAL), f"band {band}, expected {expected_band(TYPICAL)}")
        check_closes(waves, failures, TYPICAL, 1, after=leave)
        parts = lock_time(waves, failures, leave, 15e-6, "calibration after standby")
        if parts:
            notes.append(f"lock {parts['lock_s'] * 1e6:.2f} us after leaving standby")

    return Case("standby_in_search", TYPICAL, run, judge)


def loss_of_lock():
    stall = (9e-6, 9.3e-6)
    run = Run(19.5e-6, writes=force_trim_writes(), stalls=[stall])

    def judge(waves, failures, notes):
        expect(failures, high(waves, "lock", stall[0]), "not locked before the stall")
        band = code(waves, "band", stall[0])
        falls = edges(waves, "lock", "fall")
        expect(failures, np.any(falls > stall[0]), "lock flag stayed high through the stall")
        presets = edges(waves, "vpre")
        expect(failures, np.any(presets > stall[0]), "search not rerun after the loss of lock")
        found, _ = check_locked(waves, failures, TYPICAL)
        expect(failures, found == band, f"band {found} after the rerun, {band} before")
        check_closes(waves, failures, TYPICAL, 2)
        if np.any(falls > stall[0]):
            notes.append(f"lock lost {(falls[falls > stall[0]][0] - stall[0]) * 1e9:.0f} ns into the stall")

    return Case("loss_of_lock", TYPICAL, run, judge)


def registers():
    values = {"force_band": 9, "force_trim": 5, "force_icode": 4, "refresh": 200, "force": 0b111}
    writes = [(40e-9 + k * TREF, name, value) for k, (name, value) in enumerate(values.items())]
    expected = {"status": None, "band": 9, "trim": 5, "icode": 4, **values}
    reads = [(4.5e-6 + k * 2 * TREF, name) for k, name in enumerate(expected)]
    run = Run(5e-6, writes=writes, reads=reads)

    def judge(waves, failures, notes):
        after = waves["time"] > 40e-9 + 6 * TREF
        for name, value in (("band", 9), ("trim", 5), ("icode", 4)):
            found = np.unique(np.round(waves[name][after]))
            expect(failures, list(found) == [value], f"{name} took {found.tolist()}, forced {value}")
        races = edges(waves, "div_rst", "fall")
        expect(failures, len(races) == 1, f"{len(races)} releases: a search ran with forced codes")
        expect(failures, final(waves, "lock") > VDD / 2, "lock flag low at the end")
        check_closes(waves, failures, TYPICAL, 1)
        readback = []
        for (time, name) in reads:
            edge = np.ceil(time / TREF) * TREF + TREF / 2
            value = code(waves, "rdata", edge + TREF / 4)
            readback.append(f"{name} {value}")
            if name == "status":
                expect(failures, value & 0b11 == 0b01, f"status {value:#04x}: lock bit not set or cal_err set")
            else:
                expect(failures, value == expected[name], f"{name} read {value}, expected {expected[name]}")
        notes.append(", ".join(readback))

    return Case("registers", TYPICAL, run, judge)


def cannot_calibrate(name, params, stop, earliest, closes):
    def judge(waves, failures, notes):
        check_closes(waves, failures, params, closes)
        when = check_calibration_error(waves, failures)
        if when is not None:
            expect(failures, when >= earliest, f"cal_err at {when * 1e6:.2f} us, before the calibration ran")
            notes.append(f"cal_err at {when * 1e6:.2f} us, band {code(waves, 'band')}")

    return Case(name, params, Run(stop), judge)


def cases(short):
    slow = shifted(TYPICAL, scale=0.9)
    fast = shifted(TYPICAL, 0.25e9)
    dead = dict(TYPICAL, dead=1)
    offsets = [(0, 11)] if short else [(-30, 11), (0, 12), (30, 13), (-50, 14), (50, 15)]
    crossings_ = [(8.2, 8), (8.8, 9)] if short else [(8.2, 8), (24.2, 24), (8.8, 9), (24.8, 25)]

    chosen = [cold_start()]
    if not short:
        chosen += [band_end("band_bottom", 0), band_end("band_top", 15)]
    try:
        corners = load_corners()
        chosen += [slide(corner, corners[corner]) for corner in (SLIDE_CORNERS[:1] if short else SLIDE_CORNERS)]
    except CaseFileError as error:
        chosen.append(Case("slide_corners", points=[], error=str(error)))
    chosen += [lock_held(skew, seed) for skew, seed in offsets]
    chosen += [trim_nearest(crossing, nearest) for crossing, nearest in crossings_]
    chosen.append(standby_relock("standby_short", 9.5e-6, 11.5e-6, 14e-6))
    if not short:
        longest = 255 * REFRESH_UNIT
        chosen.append(standby_relock("standby_longest_interval", 9.5e-6, 9.5e-6 + longest - 0.5e-6,
                                     9.5e-6 + longest + 2.5e-6, refresh=255))
        chosen.append(standby_relock("standby_refresh", 9.5e-6, 24e-6, 27e-6, refresh=8))
        chosen += [standby_in_search(), loss_of_lock()]
    chosen.append(registers())
    chosen.append(cannot_calibrate("dead_oscillator", dead, 28e-6, 10e-6, 2))
    if not short:
        chosen.append(cannot_calibrate("slow_oscillator", slow, 28e-6, 10e-6, 2))
        chosen.append(cannot_calibrate("fast_oscillator", fast, 7e-6, 4e-6, 0))
    return chosen


# corner case file

def write_corners(sources, commit, notes=None, path=CORNERS):
    """Write the slide's case file from bench model's model_params.json, one for each corner."""
    from model.lock_runs import LockRunError, complete_table, measured_rows

    lines = [
        "# Corner values of bench logic's slide cases. Generated by",
        "# `python3 benches/logic.py --write-corners CORNER=model_params.json ... --commit HASH`",
        "# from the parameters that `signoff sim signoff/wolquad.toml model --corner CORNER` wrote",
        "# (schematic blocks, the drawn array extracted). Entries of the band table that bench",
        "# model did not measure are filled as its own lock runs fill them; measured_bands lists",
        "# the bands measured at all three voltages and searched_bands those measured at 0.85 V.",
        "#",
        "# The replica's delay has the retiming flop's copy at its head, and the divider latency",
        "# runs from the flop's output.",
        "",
    ]
    for corner in SLIDE_CORNERS:
        if corner not in sources:
            raise CaseFileError(f"no parameters given for {corner}")
        try:
            values = json.loads(Path(sources[corner]).read_text())
            table, _ = complete_table(values["band_table_hz"])
        except (OSError, json.JSONDecodeError, KeyError, LockRunError) as error:
            raise CaseFileError(f"{sources[corner]}: {error!r}") from error
        searched = [b for b in range(16) if values["band_table_hz"][b][1] is not None]
        lines += [
            f"[{corner}]",
            f'run = "signoff sim signoff/wolquad.toml model --corner {corner}, commit {commit}"',
        ]
        if notes and corner in notes:
            lines.append(f'note = "{notes[corner]}"')
        lines += [
            f"div_latency_s = {values['div_latency_s']:.4e}",
            f"ref_replica_s = {values['ref_replica_s']:.4e}",
            f"retime_delay_s = {values['retime_delay_s']:.4e}",
            f"vmid_v = {values['vmid_v']:.4f}",
            f"vend_v = {values['vend_v']:.4f}",
            f"lock_band = {values['lock_band']}",
            f"measured_bands = {sorted(measured_rows(values['band_table_hz']))}",
            f"searched_bands = {searched}",
            "band_table_ghz = [",
        ]
        lines += [f"    [{', '.join(f'{f / 1e9:.6f}' for f in row)}]," for row in table]
        lines += ["]", ""]
    Path(path).write_text("\n".join(lines))
    load_corners(path)


# runs

def build():
    for folder in ("model", "rtl"):
        result = subprocess.run(["make", "-C", str(ROOT / folder)], capture_output=True, text=True)
        if result.returncode != 0:
            sys.exit(f"logic: make -C {folder} failed\n{result.stdout}{result.stderr}")


def reset_test(workdir):
    vvp = workdir / "reset.vvp"
    log = workdir / "reset.log"
    compile_ = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "rtl" / "wolquad_ctrl.sv"),
                               str(ROOT / "benches" / "logic_reset_tb.sv")], capture_output=True, text=True)
    if compile_.returncode != 0:
        raise SimulationError(f"iverilog failed: {compile_.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    found = re.findall(r"^reset_unknowns = (\d+)$", result.stdout, re.M)
    if result.returncode != 0 or len(found) != 1:
        raise SimulationError(f"the reset test printed no count (see {log})")
    return int(found[0])


def simulate(folder, params, run, keep=False):
    folder.mkdir(parents=True, exist_ok=True)
    data = folder / "waves.txt"
    deck = folder / "logic.sp"
    if data.exists():
        data.unlink()
    deck.write_text(logic_loop.deck(params, run, LIBRARY, OSDI, data))
    with open(folder / "logic.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=log, stderr=subprocess.STDOUT,
                                cwd=folder)
    text = (folder / "logic.log").read_text(errors="replace")
    fatal = re.search(r"Timestep too small.*|simulation\(s\) aborted.*|Error.*|could not.*", text)
    if result.returncode != 0 or fatal or not data.exists():
        raise SimulationError(f"ngspice failed in {folder}: {fatal.group(0) if fatal else result.returncode}")
    waves = read_wrdata(data, logic_loop.WAVES)
    if waves["time"][-1] < run.stop * 0.999:
        raise SimulationError(f"ngspice stopped at {waves['time'][-1]:.3e} s in {folder}")
    if not keep:
        data.unlink()
    return waves


def run_case(case, workdir, keep):
    """Every point of one case: its failures, notes, whether ngspice failed, and its time."""
    started = clock.time()
    messages, notes = [], []
    crashed = bool(case.error)
    if case.error:
        messages.append(case.error)
    for label, params, run, judge in case.points:
        point_messages, point_notes = [], []
        try:
            waves = simulate(workdir / case.name / label, params, run, keep)
            judge(waves, point_messages, point_notes)
        except (SimulationError, MeasureError) as error:
            point_messages.append(str(error))
            crashed = crashed or isinstance(error, SimulationError)
        prefix = f"{label}: " if label else ""
        messages += [prefix + message for message in point_messages]
        notes += [prefix + note for note in point_notes]
    return messages, notes, crashed, clock.time() - started


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--short", action="store_true", help="a few cases, for development")
    parser.add_argument("--only", help="run the cases whose names contain this text")
    parser.add_argument("--keep", action="store_true", help="keep each case's waveforms")
    parser.add_argument("--strict", action="store_true", help="exit non-zero on any failed check")
    parser.add_argument("--write-corners", nargs="+", metavar="CORNER=JSON",
                        help="write the slide's case file from bench model's parameters, and stop")
    parser.add_argument("--commit", help="commit of the bench model runs, for --write-corners")
    parser.add_argument("--note", nargs="*", default=[], metavar="CORNER=TEXT",
                        help="a note on a corner's run, for --write-corners")
    args = parser.parse_args()

    if args.write_corners:
        if not args.commit:
            parser.error("--write-corners needs --commit")
        sources = dict(item.split("=", 1) for item in args.write_corners)
        write_corners(sources, args.commit, dict(item.split("=", 1) for item in args.note))
        print(f"wrote {CORNERS}")
        return

    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    build()

    failures = 0
    crashed = False
    try:
        unknowns = reset_test(workdir)
    except SimulationError as error:
        print(f"reset test: {error}")
        unknowns = None
        crashed = True
    chosen = [case for case in cases(args.short) if not args.only or args.only in case.name]
    with concurrent.futures.ThreadPoolExecutor(max_workers=CASE_WORKERS) as pool:
        results = pool.map(lambda case: run_case(case, workdir, args.keep), chosen)
        for case, (messages, notes, case_crashed, seconds) in zip(chosen, results):
            verdict = "pass" if not messages else "FAIL: " + "; ".join(messages)
            detail = f" ({'; '.join(notes)})" if notes else ""
            print(f"case {case.name}: {verdict}{detail} [{seconds:.0f} s]", flush=True)
            failures += len(messages)
            crashed = crashed or case_crashed

    print(f"failures = {failures}")
    print(f"cases = {len(chosen)}")
    if unknowns is not None:
        print(f"reset_unknowns = {unknowns}")
    sys.exit(1 if crashed or (args.strict and (failures or unknowns)) else 0)


if __name__ == "__main__":
    main()
