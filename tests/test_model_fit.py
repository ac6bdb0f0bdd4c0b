import json
import math

import numpy as np
import pytest

from model import fit, loop

FREF = 78.125e6


# oscillator gain

def test_kvco_slope_of_known_points():
    assert fit.kvco_slope(2.494e9, 2.500e9, 0.95, 1.05) == pytest.approx(60e6, rel=1e-9)


def test_kvco_slope_refuses_swapped_or_falling_points():
    with pytest.raises(fit.FitError):
        fit.kvco_slope(2.494e9, 2.500e9, 1.05, 0.95)
    with pytest.raises(fit.FitError):
        fit.kvco_slope(2.500e9, 2.494e9, 0.95, 1.05)


@pytest.mark.parametrize("bad", [math.nan, math.inf, "2.5e9", None])
def test_kvco_slope_refuses_a_garbled_point(bad):
    with pytest.raises(fit.FitError):
        fit.kvco_slope(bad, 2.5e9, 0.95, 1.05)


# spur arithmetic

def test_spur_of_round_values():
    # 62.5 MHz/V times 25 uV over 2 fref is 1e-5
    assert fit.spur_dbc(62.5e6, 25e-6, FREF) == pytest.approx(-100.0, abs=1e-9)


def test_spur_doubles_with_the_ripple():
    assert fit.spur_dbc(62.5e6, 50e-6) - fit.spur_dbc(62.5e6, 25e-6) == pytest.approx(
        20 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("kvco, ripple", [(0.0, 1e-5), (60e6, 0.0), (-60e6, 1e-5), (60e6, math.nan)])
def test_spur_refuses_empty_inputs(kvco, ripple):
    with pytest.raises(fit.FitError):
        fit.spur_dbc(kvco, ripple)


# Fourier read

def ripple_wave(amplitude, ramp=0.0, harmonic=0.0, points=7919):
    t = np.sort(np.random.default_rng(3).uniform(0, 12 / FREF, points))
    t = np.concatenate(([0.0], t, [12 / FREF]))
    v = (0.85 + amplitude * np.sin(2 * np.pi * FREF * t + 0.3)
         + harmonic * np.sin(4 * np.pi * FREF * t) + ramp * t)
    return t, v


def test_fourier_reads_the_fundamental_through_a_ramp_and_a_harmonic():
    t, v = ripple_wave(30e-6, ramp=2e3, harmonic=80e-6)
    start = 8 / FREF
    assert fit.fourier_amplitude(t, v, FREF, start, 4) == pytest.approx(30e-6, rel=0.01)


def test_fourier_sees_no_fundamental_in_a_pure_harmonic():
    t, v = ripple_wave(0.0, harmonic=80e-6)
    assert fit.fourier_amplitude(t, v, FREF, 8 / FREF, 4) < 0.5e-6


def test_fourier_refuses_a_window_past_the_run_and_a_bad_sample():
    t, v = ripple_wave(30e-6)
    with pytest.raises(fit.FitError):
        fit.fourier_amplitude(t, v, FREF, 10 / FREF, 4)
    v[100] = math.nan
    with pytest.raises(fit.FitError):
        fit.fourier_amplitude(t, v, FREF, 0.0, 4)


# pulses and edges

def pulse_train(t, starts, width, edge=20e-12, vdd=1.8):
    v = np.zeros_like(t)
    for start in starts:
        rise = np.clip((t - start) / edge, 0, 1)
        fall = np.clip((t - start - width) / edge, 0, 1)
        v += vdd * (rise - fall)
    return v


def test_reset_pulse_is_the_overlap_in_either_order():
    t = np.arange(0, 40e-9, 1.7e-12)
    starts = np.array([2e-9, 14.8e-9, 27.6e-9])
    up = pulse_train(t, starts, 400e-12)
    dn = pulse_train(t, starts + 250e-12, 150e-12 + 80e-12)
    for a, b in ((up, dn), (dn, up)):
        widths = fit.overlap_widths(t, a, b, 0.9)
        assert len(widths) == 3
        assert widths == pytest.approx(150e-12, abs=1e-12)


def test_reset_pulse_needs_both_high():
    t = np.arange(0, 20e-9, 2e-12)
    up = pulse_train(t, [2e-9], 300e-12)
    dn = pulse_train(t, [5e-9], 300e-12)
    with pytest.raises(fit.FitError):
        fit.overlap_widths(t, up, dn, 0.9)


def test_divider_latency_from_a_known_first_edge():
    period = 400e-12
    release = 10e-9
    latency = 670e-12
    t = np.arange(0, 40e-9, 2e-12)
    # the 20 ps edge crosses half supply 10 ps after it starts
    fdiv = pulse_train(t, [release + 32 * period + latency - 10e-12], 6.4e-9)
    edge = fit.first_edge_after(t, fdiv, 0.9, release)
    assert fit.divider_latency(release, edge, period) == pytest.approx(latency, abs=2e-12)


def test_divider_latency_refuses_an_edge_before_release():
    with pytest.raises(fit.FitError):
        fit.divider_latency(10e-9, 9e-9, 400e-12)
    t = np.arange(0, 20e-9, 2e-12)
    with pytest.raises(fit.FitError):
        fit.first_edge_after(t, pulse_train(t, [2e-9], 1e-9), 0.9, 10e-9)


def test_settling_tau_of_exponentials_both_ways():
    t = np.linspace(0, 5e-6, 20001)
    start = 10e-9
    rising = np.where(t < start, 0.4, 0.85 - 0.45 * np.exp(-(t - start) / 1.1e-6))
    falling = np.where(t < start, 1.3, 0.85 + 0.45 * np.exp(-(t - start) / 0.3e-6))
    assert fit.settling_tau(t, rising, start, 0.4, 0.85) == pytest.approx(1.1e-6, rel=1e-3)
    assert fit.settling_tau(t, falling, start, 1.3, 0.85) == pytest.approx(0.3e-6, rel=1e-3)


def test_settling_tau_refuses_a_run_that_never_gets_there():
    t = np.linspace(0, 1e-6, 1001)
    v = 0.4 + 0.1 * t / 1e-6
    with pytest.raises(fit.FitError):
        fit.settling_tau(t, v, 0.0, 0.4, 0.85)


def test_charge_of_a_constant_current():
    t = np.linspace(0, 10e-9, 101)
    assert fit.charge(t, np.full_like(t, 1e-3), 2e-9, 3e-9) == pytest.approx(1e-12, rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.charge(t, np.full_like(t, 1e-3), 2e-9, 11e-9)


# filter fit

FILTER = (18e3, 40e-12, 1.5e-12, 2.5e3, 0.13e-12)


@pytest.mark.parametrize("values", [FILTER, (7e3, 36e-12, 1.2e-12, 2e3, 0.1e-12)])
def test_filter_fit_recovers_known_values_from_the_design_guess(values):
    f = np.geomspace(1e3, 1e10, 141)
    fitted, worst = fit.fit_filter(f, fit.filter_admittance(f, *values),
                                   (14e3, 36e-12, 1.2e-12, 2e3, 0.1e-12))
    assert fitted == pytest.approx(values, rel=1e-4)
    assert worst < 1e-6


def test_filter_fit_refuses_a_garbled_sweep():
    f = np.geomspace(1e3, 1e10, 141)
    admittance = fit.filter_admittance(f, *FILTER)
    admittance[7] = np.nan
    with pytest.raises(fit.FitError):
        fit.fit_filter(f, admittance, FILTER)
    with pytest.raises(fit.FitError):
        fit.fit_filter(f[:5], fit.filter_admittance(f[:5], *FILTER), FILTER)


# parameters

def params():
    table = [[2.4e9 + 30e6 * b + 20e6 * k for k in range(3)] for b in range(16)]
    table[3][0] = None
    return {
        "fref_hz": FREF, "n_div": 32, "band_table_hz": table, "kvco_hz_per_v": 60e6,
        "lock_band": 8, "lock_vtune_v": 1.0, "icp_a": 300e-6, "r1_ohm": 14e3,
        "c1_f": 36e-12, "c2_f": 1.2e-12, "r3_ohm": 2e3, "c3_f": 0.8e-12, "vmid_v": 0.85,
        "vend_v": 0.4, "div_latency_s": 0.67e-9, "retime_delay_s": 0.13e-9, "pfd_reset_s": 0.37e-9,
        "preset_tau_s": 1.1e-6, "droop_v_per_s": -0.02, "trim_step_deg": None,
        "sensor_offset_deg": None, "vdd_v": 1.8,
        "not_measured": dict(fit.NOT_MEASURED),
    }


def test_parameters_read_back_as_written(tmp_path):
    path = fit.write_params(params(), tmp_path / "model_params.json")
    assert fit.load_params(path) == params()
    assert "trim_step_deg" in json.loads(path.read_text())["not_measured"]


def test_a_null_value_needs_its_reason():
    bad = params()
    bad["div_latency_s"] = None
    with pytest.raises(fit.FitError):
        fit.validate_params(bad)
    bad["not_measured"]["div_latency_s"] = "no divider edge within the run"
    assert fit.validate_params(bad) is bad
    del bad["not_measured"]["trim_step_deg"]
    with pytest.raises(fit.FitError):
        fit.validate_params(bad)


@pytest.mark.parametrize("key, value", [("kvco_hz_per_v", None), ("icp_a", "3e-4"),
                                        ("c1_f", -36e-12), ("r1_ohm", math.nan)])
def test_parameters_refuse_a_bad_value(key, value):
    bad = params()
    bad[key] = value
    with pytest.raises(fit.FitError):
        fit.validate_params(bad)


def test_parameters_refuse_a_missing_key_or_table_row(tmp_path):
    bad = params()
    del bad["c2_f"]
    with pytest.raises(fit.FitError):
        fit.validate_params(bad)
    bad = params()
    bad["band_table_hz"] = bad["band_table_hz"][:15]
    with pytest.raises(fit.FitError):
        fit.validate_params(bad)
    (tmp_path / "garbled.json").write_text('{"fref_hz": 7.8e7,')
    with pytest.raises(fit.FitError):
        fit.load_params(tmp_path / "garbled.json")


def test_loop_figures_match_the_linear_model():
    p = params()
    expected = loop.LoopParams(icp=300e-6, r1=14e3, c1=36e-12, c2=1.2e-12, r3=2e3, c3=0.8e-12,
                               c_varactor=0.0, kvco=60e6, n=32, tref=1 / FREF)
    figures = fit.loop_figures(p)
    assert figures["bw_mhz"] == pytest.approx(loop.closed_loop_bw_hz(expected) / 1e6, rel=1e-9)
    assert figures["pm_deg"] == pytest.approx(loop.phase_margin_deg(expected), rel=1e-9)
    doubled = fit.loop_figures(p, icp=600e-6)
    assert doubled["bw_mhz"] > 1.5 * figures["bw_mhz"]


# ngspice log and echoes

def test_fatal_messages_but_not_the_operating_point_search():
    assert fit.FATAL.search("doAnalyses: TRAN:  Timestep too small; time = 1e-9")
    assert fit.FATAL.search("run simulation(s) aborted")
    assert not fit.FATAL.search("Warning: singular matrix:  check node xpll.x1.p2\n"
                                "Warning: Dynamic gmin stepping failed")


def test_echoed_values_must_each_appear_once_as_numbers():
    assert fit.echoed("leak = -8.2e-13\n", ["leak"]) == {"leak": pytest.approx(-8.2e-13)}
    with pytest.raises(fit.FitError):
        fit.echoed("other = 1\n", ["leak"])
    with pytest.raises(fit.FitError):
        fit.echoed("leak = nan\n", ["leak"])
    with pytest.raises(fit.FitError):
        fit.echoed("leak = 1e-12\nleak = 2e-12\n", ["leak"])


def test_table_points_cover_the_lock_band():
    assert fit.table_points(8) == [(8, 0.4), (8, 0.85), (8, 1.3)]
    assert len(fit.table_points(3, full=True)) == 48


def fake_tuning(monkeypatch, runs):
    """fit.tuning replaced by a band at 2.4 GHz + 25 MHz a code + 60 MHz/V from 0.85 V."""
    def tuning(corner, points, name):
        runs.append(list(points))
        return {(b, v): 2.4e9 + 25e6 * b + 60e6 * (v - 0.85) for b, v in points}
    monkeypatch.setattr(fit, "tuning", tuning)


def test_band_search_reads_the_bands_of_the_binary_search(monkeypatch):
    runs = []
    fake_tuning(monkeypatch, runs)
    band, measured = fit.band_search(None)
    # 2.5 GHz lies between band 4 (2.5 GHz, kept) and band 5
    assert band == 4
    assert sorted(measured) == [4, 5, 6, 8]
    assert [run[0][0] for run in runs] == [8, 4, 6, 5]


def test_band_search_reads_band_zero_when_every_trial_is_fast(monkeypatch):
    runs = []
    fake_tuning(monkeypatch, runs)
    monkeypatch.setattr(fit, "TARGET", 2.3e9)
    band, measured = fit.band_search(None)
    assert band == 0
    assert sorted(measured) == [0, 1, 2, 4, 8]


def test_band_table_runs_only_the_missing_points_and_keeps_the_rest(monkeypatch):
    runs = []
    fake_tuning(monkeypatch, runs)
    known = {9: 2.625e9, 8: 2.6e9}
    table = fit.band_table(None, fit.table_points(9), "table", known=known)
    assert runs == [[(9, 0.4), (9, 1.3)]]
    assert table[9] == pytest.approx([2.598e9, 2.625e9, 2.652e9])
    assert table[8] == [None, 2.6e9, None]
    assert table[3] == [None, None, None]

    table = fit.band_table(None, fit.table_points(8) + fit.table_points(9), "below",
                           known=known, table=table)
    assert runs[1] == [(8, 0.4), (8, 1.3)]
    assert table[8] == pytest.approx([2.573e9, 2.6e9, 2.627e9])
    assert table[9] == pytest.approx([2.598e9, 2.625e9, 2.652e9])
    fit.band_table(None, fit.table_points(9), "again", known=known, table=table)
    assert len(runs) == 2


def test_ladder_check_catches_the_false_state():
    fit.check_ladder(0.8925, 0.47, 1.89)
    fit.check_ladder(0.8075, 0.44, 1.71)
    with pytest.raises(fit.FitError):
        fit.check_ladder(-1.16, 2.53, 1.89)
    with pytest.raises(fit.FitError):
        fit.check_ladder(0.85, 0.85, 1.8)
    with pytest.raises(fit.FitError):
        fit.check_ladder(0.85, 0.3, 1.8)


def test_nodeset_scales_the_taps_with_the_supply():
    line = fit.bias_nodeset(1.71, "xpll.")
    assert line.startswith(".nodeset ")
    assert "v(xpll.vmid)=0.8075" in line and "v(xpll.vend)=0.4275" in line


@pytest.mark.parametrize("kvco, code", [(86.06e6, 1), (35.83e6, 5), (47.75e6, 3), (97.44e6, 1),
                                        (10e6, 7), (400e6, 0)])
def test_pump_code_from_kvco_at_lock(kvco, code):
    assert fit.pump_code(kvco) == code


def test_pump_code_refuses_a_missing_gain():
    with pytest.raises(fit.FitError):
        fit.pump_code(0.0)


# static phase error search

def pump(zero, slope, bend=0.0):
    """Mean pump current against fdiv's offset, zero at `zero`, with an optional bend."""
    readings = []

    def mean_current(index, offset):
        readings.append(offset)
        lag = offset - zero
        return slope * lag + bend * lag * abs(lag), {"index": index}
    return mean_current, readings


def test_balance_takes_one_step_on_a_straight_pump():
    # 300 uA over 12.8 ns, 2 ps from balance: the first step lands on it
    slope = 300e-6 / 12.8e-9
    mean_current, readings = pump(711e-12, slope)
    offset, current, data, runs = fit.balance_offset(mean_current, 709e-12, slope)
    assert runs == 2 and data["index"] == 1
    assert offset == pytest.approx(711e-12, abs=1e-16)
    assert abs(current) < 2e-9


def test_balance_corrects_a_wrong_first_slope_by_secant_steps():
    slope = 300e-6 / 12.8e-9
    mean_current, readings = pump(711e-12, slope, bend=2e6)
    offset, current, _, runs = fit.balance_offset(mean_current, 600e-12, 0.5 * slope)
    assert abs(current) < 2e-9
    assert offset == pytest.approx(711e-12, abs=0.1e-12)
    assert 2 < runs <= 8
    # the second reading is a full step with the given slope, twice too far
    assert readings[1] - readings[0] == pytest.approx(2 * 111e-12, rel=0.05)


def test_balance_refuses_a_current_that_falls_with_the_lag():
    mean_current, _ = pump(711e-12, -300e-6 / 12.8e-9)
    with pytest.raises(fit.FitError, match="does not rise"):
        fit.balance_offset(mean_current, 700e-12, 300e-6 / 12.8e-9)


def test_balance_refuses_a_bad_start_slope_and_gives_up_after_its_runs():
    mean_current, _ = pump(711e-12, 300e-6 / 12.8e-9)
    with pytest.raises(fit.FitError):
        fit.balance_offset(mean_current, 700e-12, 0.0)

    # a first slope ten times too steep leaves most of the error for the run that is not made
    with pytest.raises(fit.FitError, match="after 2 runs"):
        fit.balance_offset(mean_current, 700e-12, 10 * 300e-6 / 12.8e-9, tries=2)


# standby leak

class LeakCorner:
    name, header, netlist, vdd, temp = "ss_hot", "h.spice", "c.spice", 1.71, 125.0

    def __init__(self, workdir):
        self.workdir = workdir


@pytest.mark.parametrize("leak, droop", [(-2.868e-10, -2.868e-10 / 37e-12), (3.0e-12, 3.0e-12 / 37e-12)])
def test_droop_is_the_leak_over_the_filter(monkeypatch, tmp_path, leak, droop):
    decks = []
    monkeypatch.setattr(fit, "run", lambda corner, name, lines: decks.append(lines) or f"leak = {leak}\n")
    assert fit.droop(LeakCorner(tmp_path), 13, 0.49, 37e-12) == pytest.approx((droop, leak))
    assert ".nodeset v(xpll.vcp)=0.49000 v(xpll.xlpf.nz)=0.49000" in decks[0]


@pytest.mark.parametrize("text", ["leak = -0.0448345\n", "leak = 2e-6\n", "leak = nan\n", ""])
def test_droop_from_a_false_operating_point_or_no_value_fails(monkeypatch, tmp_path, text):
    monkeypatch.setattr(fit, "run", lambda corner, name, lines: text)
    with pytest.raises(fit.FitError):
        fit.droop(LeakCorner(tmp_path), 13, 0.49, 37e-12)


# pump current

def pump_text(up, down):
    return f"pump_up = {up}\npump_down = {down}\n"


def test_pump_current_is_read_at_the_lock_vtune(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(fit, "run", lambda corner, name, lines: decks.append(lines) or pump_text(2.9e-4, -2.8e-4))
    assert fit.pump_current(LeakCorner(tmp_path), 0.6468) == pytest.approx((2.9e-4, 2.8e-4))
    assert len(decks) == 1 and "v_cp vcp 0 0.64680" in decks[0]


def test_pump_point_of_the_wrong_sign_is_taken_again_beside_it(monkeypatch, tmp_path):
    answers = iter([pump_text(-8.1e-12, -2.89e-4), pump_text(2.88e-4, -2.89e-4)])
    decks = []
    monkeypatch.setattr(fit, "run", lambda corner, name, lines: decks.append(lines) or next(answers))
    assert fit.pump_current(LeakCorner(tmp_path), 0.6468) == pytest.approx((2.88e-4, 2.89e-4))
    assert "v_cp vcp 0 0.63680" in decks[1]


def test_pump_of_the_wrong_sign_everywhere_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(fit, "run", lambda corner, name, lines: pump_text(2.9e-4, 2.8e-4))
    with pytest.raises(fit.FitError, match="wrong sign"):
        fit.pump_current(LeakCorner(tmp_path), 0.6468)
