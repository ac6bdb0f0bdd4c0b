import math
import re
from pathlib import Path

import numpy as np
import pytest

from model import lock_runs, logic_loop
from model.lock_runs import LockRunError
from model.logic_loop import TYPICAL
from tests import signals
from tests.signals import step

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
TREF = 12.8e-9
STEP = 50e-12
TARGET = 2.5e9


# fitted parameters as bench model writes them

def table(lock_band=9, upper=10):
    rows = [[None, None, None] for _ in range(16)]
    for band, frequency in {8: 2.470e9, 12: 2.590e9, 10: 2.530e9, 9: 2.495e9}.items():
        rows[band][1] = frequency
    for band in (lock_band, upper):
        rows[band] = [rows[band][1] * 0.99, rows[band][1], rows[band][1] * 1.01]
    return rows


def fitted(**changes):
    params = {
        "fref_hz": 78.125e6, "n_div": 32, "band_table_hz": table(), "kvco_hz_per_v": 60e6,
        "lock_band": 9, "lock_vtune_v": 0.9, "icp_a": 261e-6, "r1_ohm": 13.1e3, "c1_f": 38.3e-12,
        "c2_f": 1.31e-12, "r3_ohm": 2.17e3, "c3_f": 1.27e-12, "vmid_v": 0.861, "vend_v": 0.437,
        "div_latency_s": 0.83e-9, "pfd_reset_s": 171e-12, "preset_tau_s": 23e-9,
        "droop_v_per_s": 0.4, "trim_step_deg": None, "sensor_offset_deg": None, "vdd_v": 1.71,
        "not_measured": {"trim_step_deg": "not measured", "sensor_offset_deg": "not measured"},
    }
    params.update(changes)
    return params


def model_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(f".model {name} "))


def value(text, pattern):
    return float(re.search(pattern, text).group(1))


def test_parameters_reach_the_deck_with_their_units(tmp_path):
    params, _ = lock_runs.deck_params(fitted(), 0.6e-9, 8.7)
    text = logic_loop.deck(params, logic_loop.Run(1e-6), tmp_path / "lib.so", tmp_path, tmp_path / "w.txt")

    pump = model_line(text, "pump_model")
    assert value(pump, r"iunit=(\S+)") == pytest.approx(87e-6, rel=1e-5)
    assert value(pump, r"rpre=(\S+)") == pytest.approx(23e-9 / 39.61e-12, rel=1e-3)
    vco = model_line(text, "vco_model")
    assert value(vco, r"latency=(\S+)") == pytest.approx(0.83e-9, rel=1e-3)
    assert value(vco, r"fmid10=(\S+)") == pytest.approx(2.530e9, rel=1e-6)
    assert value(vco, r"flo9=(\S+)") == pytest.approx(2.495e9 * 0.99, rel=1e-6)
    assert value(text, r"\nr_1 vcp c1top (\S+)") == pytest.approx(13.1e3, rel=1e-5)
    assert value(text, r"\nc_1 c1top 0 (\S+)") == pytest.approx(38.3e-12, rel=1e-5)
    assert value(text, r"\nc_2 vcp 0 (\S+)") == pytest.approx(1.31e-12, rel=1e-5)
    assert value(text, r"\nr_3 vcp vtune (\S+)") == pytest.approx(2.17e3, rel=1e-5)
    assert value(text, r"\nc_3 vtune 0 (\S+)") == pytest.approx(1.27e-12, rel=1e-5)
    assert value(text, r"\nv_mid vmid 0 (\S+)") == pytest.approx(0.861)
    assert value(text, r"\nv_end vend 0 (\S+)") == pytest.approx(0.437)
    assert value(text, r"\nv_dd vdd 0 (\S+)") == pytest.approx(1.71)
    assert value(model_line(text, "gate_delay"), r"cout=(\S+)") == pytest.approx(171e-12 / 2e3, rel=1e-3)
    assert value(text, r"\ni_droop c1top 0 dc (\S+)") == pytest.approx(8.7 * 38.3e-12, rel=1e-5)
    late = re.search(r"\nv_ref_late ref_late_source 0 pulse\(0 (\S+) (\S+) ", text)
    assert float(late.group(2)) == pytest.approx(0.5 / 78.125e6 + 0.6e-9, rel=1e-5)
    assert "r_late ref_late_source ref_pfd 50" in text.replace("r_ref_late", "r_late")


def test_no_replica_joins_the_reference_straight(tmp_path):
    params, _ = lock_runs.deck_params(fitted(), 0.0, 8.7)
    text = logic_loop.deck(params, logic_loop.Run(1e-6), tmp_path / "lib.so", tmp_path, tmp_path / "w.txt")
    assert "r_replica ref ref_pfd 1" in text
    assert "v_ref_late" not in text


def test_unmeasured_trim_values_are_typical_and_said_so():
    params, notes = lock_runs.deck_params(fitted(), 0.0, 8.7)
    for key in ("trim_step_deg", "trim_crossing", "sensor_offset_deg"):
        assert params[key] == TYPICAL[key]
        assert any(note.startswith(key) and "not measured" in note for note in notes)
    measured, notes = lock_runs.deck_params(fitted(trim_step_deg=0.9), 0.0, 8.7)
    assert measured["trim_step_deg"] == 0.9
    assert not any(note.startswith("trim_step_deg") for note in notes)


@pytest.mark.parametrize("key", sorted(lock_runs.COPIED) + ["band_table_hz"])
def test_a_missing_parameter_fails(key):
    params = fitted()
    del params[key]
    with pytest.raises(LockRunError, match=key):
        lock_runs.deck_params(params, 0.0, 8.7)


def test_an_unmeasured_latency_fails_with_its_reason():
    params = fitted(div_latency_s=None, not_measured={"div_latency_s": "no divider edge"})
    with pytest.raises(LockRunError, match="no divider edge"):
        lock_runs.deck_params(params, 0.0, 8.7)


@pytest.mark.parametrize("key, wrong", [("div_latency_s", 830.0), ("c1_f", 38.3), ("icp_a", 261.0),
                                        ("preset_tau_s", 23.0), ("vmid_v", 861.0), ("r1_ohm", 13.1)])
def test_a_value_in_the_wrong_unit_fails(key, wrong):
    with pytest.raises(LockRunError, match=key):
        lock_runs.deck_params(fitted(**{key: wrong}), 0.0, 8.7)


@pytest.mark.parametrize("replica, droop", [(None, 8.7), (-1e-12, 8.7), (0.0, -1.0), (0.0, math.nan)])
def test_a_bad_replica_or_droop_fails(replica, droop):
    with pytest.raises(LockRunError):
        lock_runs.deck_params(fitted(), replica, droop)


# band table

def test_table_filled_between_and_beyond_the_measured_bands():
    rows, filled = lock_runs.complete_table(table())
    assert rows[11][1] == pytest.approx(2.560e9)
    assert rows[4][1] == pytest.approx(2.470e9 - 4 * 0.030e9)
    assert rows[15][1] == pytest.approx(2.590e9 + 3 * 0.030e9)
    assert rows[11][0] == pytest.approx(2.560e9 * 0.99)
    assert rows[11][2] == pytest.approx(2.560e9 * 1.01)
    assert rows[9] == table()[9]
    assert (9, 0) not in filled and (11, 1) in filled and (11, 0) in filled
    assert len(filled) == 48 - 4 - 2 * 2


def test_filling_keeps_every_race_as_measured():
    rows, _ = lock_runs.complete_table(table())
    faster = [b for b in range(16) if rows[b][1] > TARGET]
    assert faster == list(range(10, 16))


def test_table_refuses_falling_or_too_few_bands():
    rows = table()
    rows[12][1] = 2.40e9
    with pytest.raises(LockRunError):
        lock_runs.complete_table(rows)
    lonely = [[None] * 3 for _ in range(16)]
    lonely[9] = [2.47e9, 2.495e9, 2.52e9]
    with pytest.raises(LockRunError):
        lock_runs.complete_table(lonely)
    with pytest.raises(LockRunError):
        lock_runs.complete_table(table()[:15])


@pytest.mark.parametrize("band, search, upper", [
    (9, {8: 2.47e9, 9: 2.495e9}, 10),
    (0, {0: 2.51e9, 8: 2.6e9}, 0),
    (15, {15: 2.45e9}, 15),
    (9, {9: 2.5e9}, 10),
])
def test_upper_band(band, search, upper):
    assert lock_runs.upper_band(band, search, TARGET) == upper


def test_upper_band_needs_the_fitted_band():
    with pytest.raises(LockRunError):
        lock_runs.upper_band(9, {8: 2.47e9}, TARGET)


# droop and standby

@pytest.mark.parametrize("measured, used", [(0.4, 8.7), (20.0, 20.0), (-20.0, 20.0), (-0.4, 8.7)])
def test_standby_droop_takes_the_larger(measured, used):
    assert lock_runs.standby_droop(measured) == pytest.approx(used)


@pytest.mark.parametrize("measured", [None, math.nan])
def test_standby_droop_refuses_a_missing_measurement(measured):
    with pytest.raises(LockRunError):
        lock_runs.standby_droop(measured)


def test_refresh_interval_is_the_logic_reset_value():
    text = (ROOT / "rtl" / "wolquad_ctrl.sv").read_text()
    assert re.search(r"refresh_interval\s*<=\s*8'd(\d+);", text).group(1) == str(lock_runs.REFRESH_DEFAULT)
    assert f"REFRESH_UNIT   = {lock_runs.REFRESH_UNIT};" in text


def test_standby_just_short_of_the_refresh_wake():
    params = dict(TYPICAL)
    enter, leave = lock_runs.standby_times(params, 8e-6)
    assert enter >= 20e-9 + 8e-6 + 64 * TREF
    assert enter < 20e-9 + 8e-6 + 66 * TREF
    cycles = (leave - enter) / TREF
    assert cycles == pytest.approx(128 * 32 - 8)
    assert (enter / TREF) % 1 == pytest.approx(0.25)


# lock time on synthetic records

def square(time, edges):
    return signals.square(time, edges, ramp=200e-12)


def record(stop, release, flag, errors, entry=None, codes=(9, 15, 2)):
    """Reference every TREF, divider edges from the cycle after `release` with the given errors."""
    time = np.arange(0, stop, STEP)
    ref_edges = np.arange(1, int(stop / TREF)) * TREF
    first = int(np.ceil(release / TREF)) + 1
    div_edges = ref_edges[first:first + len(errors)] + np.asarray(errors)
    waves = {name: np.zeros_like(time) for name in logic_loop.WAVES}
    waves["time"] = time
    waves["ref"] = square(time, ref_edges)
    waves["fdiv"] = square(time, div_edges)
    waves["div_rst"] = step(time, release, rising=False)
    waves["lock"] = step(time, flag)
    waves["vco_en"] = np.full_like(time, VDD)
    if entry is not None:
        # locked before standby, then down until the release
        waves["lock"] = step(time, entry / 2) - step(time, entry) + step(time, flag)
        waves["div_rst"] = step(time, entry) - step(time, release)
        waves["vco_en"] = VDD - step(time, entry) + step(time, release)
    for name, code in zip(("band", "trim", "icode"), codes):
        waves[name] = np.full_like(time, float(code))
    return waves


def decaying(count, start=600e-12, ratio=0.9, final=3e-12):
    return final + (start - final) * ratio ** np.arange(count)


def settled_at(errors, release):
    index = np.flatnonzero(np.abs(errors - errors[-1]) > 10e-12)[-1] + 1
    return (int(np.ceil(release / TREF)) + 1 + index + 1) * TREF


@pytest.mark.parametrize("flag", [0.3e-6, 1.2e-6])
def test_lock_parts_take_the_later_in_both_orders(flag):
    errors = decaying(140)
    waves = record(2.0e-6, 20e-9, flag, errors)
    parts = lock_runs.lock_parts(waves, 20e-9, VDD, "test")
    settled = settled_at(errors, 20e-9)
    assert 0.3e-6 < settled < 1.2e-6
    assert parts["lock_s"] == pytest.approx(max(flag, settled) - 20e-9, abs=2e-12)
    assert parts["flag_s"] == pytest.approx(flag - 20e-9, abs=2e-12)


def test_lock_parts_fail_without_a_lock():
    waves = record(2.0e-6, 20e-9, 1.0e-6, decaying(140))
    waves["lock"] = np.zeros_like(waves["time"])
    with pytest.raises(LockRunError, match="relock"):
        lock_runs.lock_parts(waves, 20e-9, VDD, "relock")


def test_lock_parts_fail_on_a_garbled_record():
    waves = record(2.0e-6, 20e-9, 1.0e-6, decaying(140))
    waves["fdiv"] = np.zeros_like(waves["time"])
    with pytest.raises(LockRunError):
        lock_runs.lock_parts(waves, 20e-9, VDD, "cold lock")


def short_relock(monkeypatch, flag_after, changed_code=False, wake=False):
    """relock() on a synthetic record, with a refresh interval of two units."""
    monkeypatch.setattr(lock_runs, "REFRESH_DEFAULT", 2)
    monkeypatch.setattr(lock_runs, "RELOCK_CYCLES", 160)
    params = dict(TYPICAL)
    enter, leave = lock_runs.standby_times(params, 0.5e-6)
    release = math.ceil(leave / TREF) * TREF + 0.1e-9
    stop = leave + 160 * TREF
    errors = decaying(int((stop - release) / TREF) - 3)
    waves = record(stop, release, leave + flag_after, errors, entry=enter)
    if changed_code:
        waves["band"][waves["time"] > leave - TREF] = 8
    if wake:
        waves["vco_en"] = np.maximum(waves["vco_en"], step(waves["time"], (enter + leave) / 2)
                                     - step(waves["time"], (enter + leave) / 2 + TREF))

    def fake(params_, run, folder, name):
        assert run.stop == pytest.approx(stop)
        assert run.standby == [(enter, 1), (leave, 0)]
        return waves

    monkeypatch.setattr(lock_runs, "simulate", fake)
    return lock_runs.relock(params, "unused", 0.5e-6), leave, release, errors


@pytest.mark.parametrize("flag_after", [0.2e-6, 1.5e-6])
def test_relock_counts_from_the_standby_release(monkeypatch, flag_after):
    parts, leave, release, errors = short_relock(monkeypatch, flag_after)
    settled = settled_at(errors, release) - leave
    assert 0.2e-6 < settled < 1.5e-6
    assert parts["lock_s"] == pytest.approx(max(flag_after, settled), abs=2e-12)
    assert parts["standby_s"] == pytest.approx((64 - 8) * TREF)
    assert parts["band"] == 9 and not parts["recalibrated"]


def test_relock_refuses_codes_changed_in_standby(monkeypatch):
    with pytest.raises(LockRunError, match="codes"):
        short_relock(monkeypatch, 0.2e-6, changed_code=True)


def test_relock_refuses_a_refresh_wake_in_standby(monkeypatch):
    with pytest.raises(LockRunError, match="refresh wake"):
        short_relock(monkeypatch, 0.2e-6, wake=True)


def test_simulate_refuses_a_missing_library(monkeypatch, tmp_path):
    monkeypatch.setattr(lock_runs, "LIBRARY", tmp_path / "missing.so")
    with pytest.raises(LockRunError, match="missing"):
        lock_runs.simulate(dict(TYPICAL), logic_loop.Run(1e-6), tmp_path, "cold_lock")


# calibration point

ROW = [2.486e9, 2.516e9, 2.5456e9]


def test_tuning_curve_passes_through_the_table():
    for vtune, frequency in zip((0.4, 0.85, 1.3), ROW):
        assert lock_runs.tuning_curve(ROW, vtune) == pytest.approx(frequency)


def test_tuning_curve_is_the_parabola_inside_and_straight_beyond():
    coefficients = np.polyfit((0.4, 0.85, 1.3), ROW, 2)
    assert lock_runs.tuning_curve(ROW, 0.6) == pytest.approx(np.polyval(coefficients, 0.6))
    slope = np.polyval(np.polyder(coefficients), 1.3)
    assert lock_runs.tuning_curve(ROW, 1.4) == pytest.approx(ROW[2] + 0.1 * slope)


def test_calibration_keeps_the_upper_band_that_reaches_down():
    rows = table()
    rows[10] = [2.49e9, 2.53e9, 2.56e9]
    band, vtune = lock_runs.calibration_point(rows, 9, 10, 0.45, TARGET)
    assert band == 10
    assert lock_runs.tuning_curve(rows[10], vtune) == pytest.approx(TARGET, rel=1e-6)
    assert 0.4 < vtune < 0.85


def test_calibration_drops_to_the_band_below_when_the_upper_runs_fast():
    rows = table()
    rows[10] = [2.505e9, 2.53e9, 2.56e9]
    rows[9] = [2.48e9, 2.495e9, 2.515e9]
    assert lock_runs.calibration_band(rows, 9, 10, 0.45, TARGET) == 9
    band, vtune = lock_runs.calibration_point(rows, 9, 10, 0.45, TARGET)
    assert band == 9
    assert lock_runs.tuning_curve(rows[9], vtune) == pytest.approx(TARGET, rel=1e-6)
    assert 0.85 < vtune < 1.3
    assert lock_runs.calibration_point(rows, 9, 9, 0.45, TARGET) == (9, vtune)


def test_calibration_band_needs_only_the_upper_row():
    rows = table()
    rows[9] = [None, rows[9][1], None]
    rows[10] = [2.49e9, 2.53e9, 2.56e9]
    assert lock_runs.calibration_band(rows, 9, 10, 0.45, TARGET) == 10
    rows[10] = [2.505e9, 2.53e9, 2.56e9]
    assert lock_runs.calibration_band(rows, 9, 10, 0.45, TARGET) == 9
    with pytest.raises(LockRunError, match="band 9"):
        lock_runs.calibration_point(rows, 9, 10, 0.45, TARGET)


def test_calibration_needs_the_upper_band_measured():
    rows = table()
    rows[10][0] = None
    with pytest.raises(LockRunError):
        lock_runs.calibration_band(rows, 9, 10, 0.45, TARGET)


@pytest.mark.parametrize("offset, close", [(-4.2e6, False), (-1.5e6, False), (-0.5e6, True),
                                           (0.5e6, True), (4.5e6, True), (5.5e6, False)])
def test_race_is_close_from_1_mhz_below_to_5_mhz_above(offset, close):
    assert lock_runs.race_is_close(TARGET + offset, TARGET) is close


def test_lock_vtune_of_a_straight_band():
    # 2.47 GHz at 0.4 V and 60 MHz/V, so 2.5 GHz at exactly 0.9 V
    row = [2.47e9, 2.497e9, 2.524e9]
    assert lock_runs.lock_vtune(row, TARGET) == pytest.approx(0.9, abs=1e-4)


@pytest.mark.parametrize("row", [[2.51e9, 2.52e9, 2.53e9], [2.47e9, 2.48e9, 2.49e9],
                                 [2.53e9, 2.51e9, 2.49e9], [2.47e9, None, 2.53e9]])
def test_lock_vtune_refuses_a_band_that_misses_or_falls(row):
    with pytest.raises(LockRunError):
        lock_runs.lock_vtune(row, TARGET)


# failed simulations

def fake_ngspice(monkeypatch, tmp_path, log_text, data_text, code=0):
    """simulate() with ngspice replaced by a writer of the given log and data."""
    library = tmp_path / "lib.so"
    library.write_text("")
    for model in lock_runs.OSDI_MODELS:
        (tmp_path / f"{model}.osdi").write_text("")
    monkeypatch.setattr(lock_runs, "LIBRARY", library)
    monkeypatch.setattr(lock_runs, "OSDI", tmp_path)

    class Result:
        returncode = code

    def run(command, stdout, stderr, cwd):
        stdout.write(log_text)
        if data_text is not None:
            (Path(cwd) / "case.txt").write_text(data_text)
        return Result()

    monkeypatch.setattr(lock_runs.subprocess, "run", run)
    return lambda: lock_runs.simulate(dict(TYPICAL), logic_loop.Run(2e-9), tmp_path / "runs", "case")


def data_text(stop, columns=len(logic_loop.WAVES)):
    header = "time " + " ".join(logic_loop.WAVES)
    rows = [" ".join([f"{t:.6e}"] + ["0"] * columns) for t in np.linspace(0, stop, 5)]
    return header + "\n" + "\n".join(rows) + "\n"


def test_simulate_reads_a_whole_run(monkeypatch, tmp_path):
    waves = fake_ngspice(monkeypatch, tmp_path, "done\n", data_text(2e-9))()
    assert waves["time"][-1] == pytest.approx(2e-9)


@pytest.mark.parametrize("log, data, code", [
    ("doAnalyses: Timestep too small\n", data_text(2e-9), 0),
    ("done\n", data_text(2e-9), 1),
    ("done\n", None, 0),
    ("done\n", data_text(1e-9), 0),
    ("done\n", data_text(2e-9, columns=3), 0),
])
def test_simulate_fails_on_a_crash_a_short_or_a_garbled_run(monkeypatch, tmp_path, log, data, code):
    with pytest.raises(LockRunError):
        fake_ngspice(monkeypatch, tmp_path, log, data, code)()
