from pathlib import Path

import numpy as np
import pytest

from model import loop_deck
from wolquad.loopsim import LockCurve, fit_tuning
from wolquad.measure import MeasureError
from tests.modules import load

loop_bench = load("benches/loop.py", "loop_bench")

TREF = loop_bench.TREF


def response(step, cycles, ratio=0.85, static=0.0):
    """Edge errors decaying geometrically from static + step."""
    return static + step * ratio ** np.arange(cycles)


# tuning fit

def test_fit_recovers_a_quadratic():
    curve = lambda v: 2.48e9 + 60e6 * (v - 0.6) - 20e6 * (v - 0.6) ** 2
    points = {v: curve(v) for v in (0.6, 0.85, 1.1, 0.93)}
    vtune, frequency, slope, curvature = fit_tuning(points)
    assert curve(vtune) == pytest.approx(2.5e9, abs=1)
    assert slope == pytest.approx(60e6 - 40e6 * (vtune - 0.6), rel=1e-6)
    assert curvature == pytest.approx(-20e6, rel=1e-6)
    assert frequency == 2.5e9


def test_fit_uses_the_points_nearest_the_target():
    # a bend far from the target must not move the slope at the lock point
    points = {0.4: 2.30e9, 0.6: 2.48e9, 0.7: 2.495e9, 0.8: 2.51e9}
    vtune, _, slope, _ = fit_tuning(points)
    assert vtune == pytest.approx(0.7 + 1 / 30, abs=1e-6)
    assert slope == pytest.approx(150e6, rel=1e-6)


def test_fit_refuses_a_falling_curve_or_too_few_points():
    with pytest.raises(ValueError):
        fit_tuning({0.6: 2.52e9, 0.85: 2.50e9, 1.1: 2.48e9})
    with pytest.raises(ValueError):
        fit_tuning({0.6: 2.48e9, 1.1: 2.52e9})
    with pytest.raises(ValueError):
        fit_tuning({0.6: 2.40e9, 0.85: 2.42e9, 1.1: 2.44e9})


# settled state, step and agreement

def test_settled_state_of_the_last_ten():
    errors = np.concatenate([np.full(20, 300e-12), -30e-12 + np.linspace(-2e-12, 2e-12, 10)])
    state = loop_bench.settled_state(errors)
    assert state["static"] == pytest.approx(-30e-12, abs=1e-15)
    assert state["spread"] == pytest.approx(4e-12, abs=1e-15)
    with pytest.raises(MeasureError):
        loop_bench.settled_state(errors[:5])


def test_step_goes_on_the_side_of_the_static_error():
    assert loop_bench.step_sign(-29e-12) == -1
    assert loop_bench.step_sign(12e-12) == 1
    assert loop_bench.step_sign(0.0) == 1


def test_equal_responses_agree():
    transistor = response(30e-12, 11, static=-29e-12)
    model = response(31e-12, 120, static=-1e-12)
    assert loop_bench.agreement_pct(transistor, -29e-12, model, -1e-12) == pytest.approx(0, abs=1e-9)


def test_agreement_is_the_largest_difference_as_a_share_of_the_step():
    transistor = response(30e-12, 11, ratio=0.80)
    model = response(30e-12, 40, ratio=0.85)
    expected = 100 * np.max(np.abs(0.80 ** np.arange(11) - 0.85 ** np.arange(11)))
    assert loop_bench.agreement_pct(transistor, 0.0, model, 0.0) == pytest.approx(expected, rel=1e-9)
    # the same figure with the runs swapped
    assert loop_bench.agreement_pct(response(30e-12, 11, ratio=0.85), 0.0,
                                    response(30e-12, 40, ratio=0.80), 0.0) == pytest.approx(expected)


def test_agreement_sees_a_wrong_sign():
    transistor = 30e-12 * 1.1 ** np.arange(11)
    model = response(30e-12, 40)
    assert loop_bench.agreement_pct(transistor, 0.0, model, 0.0) > 100


def test_agreement_takes_each_run_about_its_own_static_error():
    transistor = response(-30e-12, 11, static=-29e-12)
    model = response(-30e-12, 40, static=0.0)
    assert loop_bench.agreement_pct(transistor, -29e-12, model, 0.0) == pytest.approx(0, abs=1e-9)
    # taken about zero instead, the static error reads as a large disagreement
    assert loop_bench.agreement_pct(transistor, 0.0, model, 0.0) > 30


def test_agreement_refuses_short_or_empty_runs():
    with pytest.raises(MeasureError):
        loop_bench.agreement_pct(response(30e-12, 11), 0.0, response(30e-12, 5), 0.0)
    with pytest.raises(MeasureError):
        loop_bench.agreement_pct([], 0.0, response(30e-12, 5), 0.0)
    with pytest.raises(MeasureError):
        loop_bench.agreement_pct(response(30e-12, 11), 30e-12, response(30e-12, 20), 0.0)
    with pytest.raises(MeasureError):
        loop_bench.agreement_pct(response(30e-12, 11), 0.0, response(-30e-12, 20), 0.0)


# phase-domain edges

def edge_wave(t, edges, width=TREF / 2, supply=1.8):
    corners = np.stack([edges, edges + 20e-12, edges + width, edges + width + 20e-12], axis=1)
    return np.interp(t, corners.ravel(), np.tile([0.0, supply, supply, 0.0], len(edges)))


def test_divider_edges_before_the_detector_starts_are_dropped():
    t = np.arange(0, 20 * TREF, 2e-12)
    ref = (np.arange(19) + 0.5) * TREF
    div = ref + np.where(np.arange(19) < 5, 400e-12, 100e-12)
    data = {"time": t, "ref": edge_wave(t, ref), "fdiv": edge_wave(t, div)}
    _, edges, errors = loop_bench.loop_errors(data, 1.8, start=5 * TREF)
    assert edges[0] == pytest.approx(div[5] + 10e-12, abs=1e-13)
    assert errors == pytest.approx(np.full(len(errors), 100e-12), abs=1e-13)


def test_oscillator_phase_puts_the_first_edge_where_asked():
    curve = LockCurve(band=9, vtune=0.9, kvco=60e6, points={})
    card, free = loop_bench.oscillator_card(curve, 0.9, 2.5e9, 60e6, 1e6, 70e-9, 0.9)
    assert free == 2.5e9
    assert card["f9"] == 2.5e9 and card["kvco"] == 60e6 and card["vcenter"] == 0.9
    cycles = card["phase0"] + free * (70e-9 - loop_bench.DIVIDER_LAG)
    assert cycles / 32 == pytest.approx(round(cycles / 32), abs=1e-9)
    _, faster = loop_bench.oscillator_card(curve, 0.9, 2.5e9, 60e6, 1e6, 70e-9, 0.91)
    assert faster == pytest.approx(2.5e9 + 0.6e6 + 100, rel=1e-12)


# deck

def phase_deck(transistors, **overrides):
    arguments = dict(supply=1.8, band=8, icode=2, oscillator={"f8": 2.5e9, "phase0": 3.0},
                     vtune=0.95, ref_delay=TREF / 2, pfd_release=64e-9, stop=1e-6,
                     output=Path("/tmp/wave.txt"))
    arguments.update(overrides)
    return loop_deck.phase_loop(transistors, **arguments)


def test_phase_deck_takes_standins_or_transistors():
    text = phase_deck([])
    assert "standin/cp.spice" in text and "sky130" not in text
    assert "v(xlpf.c1top)=0.95000" in text
    assert "v_b3 b3 0 1.8" in text and "v_b0 b0 0 0" in text
    assert "v_icode1 icode1 0 1.8" in text and "v_icode0 icode0 0 0" in text
    assert "divide=32" in text and "f8=2500000000" in text

    text = phase_deck(["cp", "lpf"], corner="ss")
    assert "spice/cp.spice" in text and "standin/pfd.spice" in text
    assert ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss" in text
    assert "v(xlpf.nz)=0.95000" in text


def test_phase_deck_writes_the_detector_reference():
    # both detectors compare ref_late, their replica's output
    for transistors in (["cp", "lpf"], ["bias", "pfd", "cp", "lpf"]):
        text = phase_deck(transistors)
        assert "wrdata /tmp/wave.txt ref_late fdiv vtune" in text
        detector = next(line for line in text.splitlines() if line.startswith("xpfd "))
        assert detector.split()[8:11] == ["vss", "rst_div", "ref_late"]


def test_phase_deck_refuses_what_it_cannot_build():
    with pytest.raises(ValueError):
        phase_deck(["qvco"])
    with pytest.raises(ValueError):
        phase_deck(["cp"], netlist="cells.spice", header="header.spice")
    with pytest.raises(ValueError):
        phase_deck([], band=16)


# free-running oscillator

def tank(t, frequency, start=0.0):
    phase = 2 * np.pi * frequency * t
    swing = np.where(t > start, 0.2, 0.0)
    return {"time": t, "xpll.ip": 1.8 + swing * np.sin(phase), "xpll.in": 1.8 - swing * np.sin(phase)}


def test_free_run_reads_the_tank_frequency():
    t = np.arange(0, 40e-9, 2e-12)
    assert loop_bench.free_run(tank(t, 2.5005e9), 10e-9) == pytest.approx(2.5005e9, rel=2e-6)
    assert loop_bench.free_run(tank(t, 1.25e9), 10e-9) == pytest.approx(1.25e9, rel=2e-6)


def test_free_run_refuses_a_stopped_oscillator():
    t = np.arange(0, 40e-9, 2e-12)
    with pytest.raises(MeasureError):
        loop_bench.free_run(tank(t, 2.5e9, start=39.5e-9), 10e-9)
    with pytest.raises(MeasureError):
        loop_bench.free_run(tank(t, 2.5e9, start=50e-9), 10e-9)


def test_free_run_stops_where_asked():
    t = np.arange(0, 40e-9, 2e-12)
    data = tank(t, 2.5e9)
    late = t > 20e-9
    data["xpll.ip"][late] = 1.8 + 0.2 * np.sin(2 * np.pi * 2.5e9 * 20e-9 + 2 * np.pi * 2.6e9 * (t[late] - 20e-9))
    data["xpll.in"][late] = 3.6 - data["xpll.ip"][late]
    assert loop_bench.free_run(data, 5e-9, 19e-9) == pytest.approx(2.5e9, rel=2e-6)
    assert loop_bench.free_run(data, 21e-9) == pytest.approx(2.6e9, rel=2e-6)


# window means and the start vtune

def test_window_mean_of_a_ramp_and_a_ripple():
    t = np.arange(0, 20e-9, 1e-12)
    ramp = 0.9 + 1e6 * t
    assert loop_bench.window_mean(t, ramp, 2e-9, 6e-9) == pytest.approx(0.904, abs=1e-9)
    ripple = 0.95 + 5e-3 * np.sin(2 * np.pi * 5e9 * t)
    assert loop_bench.window_mean(t, ripple, 1e-9, 13.8e-9) == pytest.approx(0.95, abs=1e-7)


def test_window_mean_refuses_a_window_outside_or_bad_data():
    t = np.arange(0, 20e-9, 1e-12)
    v = np.full(len(t), 0.9)
    with pytest.raises(MeasureError):
        loop_bench.window_mean(t, v, 10e-9, 25e-9)
    with pytest.raises(MeasureError):
        loop_bench.window_mean(t, v, 6e-9, 2e-9)
    v[5] = np.nan
    with pytest.raises(MeasureError):
        loop_bench.window_mean(t, v, 2e-9, 6e-9)
    with pytest.raises(MeasureError):
        loop_bench.window_mean(t[:10], v[:5], 0.0, 1e-12)


def test_start_vtune_ignores_the_carrier_ripple_and_the_edge():
    t = np.arange(0, 80e-9, 1e-12)
    vtune = 0.9608 + 5e-3 * np.sin(2 * np.pi * 5e9 * t)
    edge = 71.08e-9
    # the pump's kick at the edge and a 6 mV peak of ripple there are both left out
    vtune = vtune + np.where(t > edge, -3e-3, 0.0)
    assert loop_bench.start_vtune({"time": t, "vtune": vtune}, edge) == pytest.approx(0.9608, abs=2e-5)
    with pytest.raises(MeasureError):
        loop_bench.start_vtune({"time": t, "vtune": vtune}, 5e-9)


# pump kick and balance

def vcp_wave(t, step, at, drift=-20.0, ripple=0.2e-3):
    """vcp with a steady drift (V/s), carrier ripple and a step of the pump's charge at 'at'."""
    rise = np.clip((t - at) / 200e-12, 0.0, 1.0)
    return 1.113 + drift * t + ripple * np.sin(2 * np.pi * 2.5e9 * t) + step * rise


def test_pump_kick_reads_the_step_without_the_drift():
    t = np.arange(0, 80e-9, 1e-12)
    for step in (3e-3, -1.5e-3, 0.0):
        kick = loop_bench.pump_kick(t, vcp_wave(t, step, 71.0e-9), 71.0e-9, 71.03e-9)
        assert kick == pytest.approx(step, abs=2e-5)
    # the drift alone would read as a kick of -0.04 mV over the window
    assert loop_bench.pump_kick(t, vcp_wave(t, 0.0, 71e-9, drift=0.0), 71e-9, 71.03e-9) == \
        pytest.approx(0.0, abs=1e-6)


def test_pump_kick_refuses_a_run_that_ends_too_soon():
    t = np.arange(0, 72e-9, 1e-12)
    with pytest.raises(MeasureError):
        loop_bench.pump_kick(t, vcp_wave(t, 3e-3, 71e-9), 71e-9, 71.03e-9)
    with pytest.raises(MeasureError):
        loop_bench.pump_kick(t, vcp_wave(t, 3e-3, 71e-9), 71.03e-9, 71e-9)


def test_balance_point_is_where_the_kick_crosses_zero():
    gain = 0.08e-3 / 1e-12
    kick = lambda error: gain * (error + 23e-12)
    points = [(-0.24e-12, kick(-0.24e-12)), (-30.24e-12, kick(-30.24e-12))]
    static, read = loop_bench.balance_point(points)
    assert static == pytest.approx(-23e-12, abs=1e-16)
    assert read == pytest.approx(gain, rel=1e-9)
    assert loop_bench.balance_point(points[::-1])[0] == pytest.approx(-23e-12, abs=1e-16)
    # a point on each side
    assert loop_bench.balance_point([(-40e-12, kick(-40e-12)), (5e-12, kick(5e-12))])[0] == \
        pytest.approx(-23e-12, abs=1e-16)


def test_balance_point_refuses_a_wrong_sign_or_too_few_points():
    with pytest.raises(MeasureError):
        loop_bench.balance_point([(-0.24e-12, -1e-3), (-30.24e-12, 1e-3)])
    with pytest.raises(MeasureError):
        loop_bench.balance_point([(-0.24e-12, 1e-3)])
    with pytest.raises(MeasureError):
        loop_bench.balance_point([(-1e-12, 1e-3), (-1e-12, 2e-3)])
    with pytest.raises(MeasureError):
        loop_bench.balance_point([(-1e-12, np.nan), (-30e-12, 2e-3)])


# fit moved to the free-running oscillator

def test_shifted_fit_passes_through_the_free_running_point():
    curve = lambda v: 2.48e9 + 60e6 * (v - 0.6) - 20e6 * (v - 0.6) ** 2
    points = {v: curve(v) for v in (0.6, 0.85, 1.1, 1.05)}
    fit = fit_tuning(points)
    # the oscillator runs 100 ppm fast at 0.95 V
    fast = curve(0.95) + 250e3
    moved, shift = loop_bench.shifted_fit(points, fit, fast, 0.95)
    assert shift == pytest.approx(250e3, rel=1e-6)
    assert curve(moved[0]) + 250e3 == pytest.approx(2.5e9, abs=1)
    assert moved[0] < fit[0]
    slow, shift = loop_bench.shifted_fit(points, fit, curve(0.95) - 250e3, 0.95)
    assert shift == pytest.approx(-250e3, rel=1e-6) and slow[0] > fit[0]
    with pytest.raises(MeasureError):
        loop_bench.shifted_fit(points, fit, np.nan, 0.95)


# measured pump and filter in the model

def test_phase_deck_takes_measured_pump_and_filter():
    pump = {"iunit": 70e-6, "mismatch": 0.04}
    lpf = {"r1": 19e3, "c1": 40.9e-12, "c2": 1.3e-12, "r3": 2.7e3, "c3": 0.11e-12}
    text = phase_deck([], pump=pump, lpf=lpf)
    assert "standin/cp.spice" not in text and "standin/lpf.spice" not in text
    assert "iunit=7.000000e-05 mismatch=0.040000" in text
    assert "r1 vcp c1top 1.900000e+04" in text and "c1 c1top vss 4.090000e-11" in text
    assert "r3 vcp vtune 2.700000e+03" in text
    assert "v(xlpf.c1top)=0.95000" in text
    assert "standin/pfd.spice" in text


def test_phase_deck_refuses_measured_values_for_a_transistor_block_or_bad_values():
    with pytest.raises(ValueError):
        phase_deck(["cp"], pump={"iunit": 70e-6, "mismatch": 0.0})
    with pytest.raises(ValueError):
        phase_deck([], pump={"iunit": -70e-6, "mismatch": 0.0})
    with pytest.raises(ValueError):
        phase_deck([], lpf={"r1": 19e3, "c1": 0.0, "c2": 1.3e-12, "r3": 2.7e3, "c3": 0.1e-12})


# reference moved after the retimed release

def test_reference_keeps_its_release_edge_and_moves_after_it():
    edges = loop_bench.reference_edges(-0.8e-9, 4, 100e-9)
    standard = (np.arange(len(edges)) + 0.5) * TREF
    assert edges[:5] == pytest.approx(standard[:5], abs=1e-15)
    assert np.array(edges[5:]) - standard[5:] == pytest.approx(-0.8e-9, abs=1e-15)
    later = loop_bench.reference_edges(3e-9, 0, 100e-9)
    assert later[0] == pytest.approx(TREF / 2) and later[1] == pytest.approx(1.5 * TREF + 3e-9)


@pytest.mark.parametrize("shift", [-TREF / 2, -TREF / 2 + 0.1e-9, TREF])
def test_reference_shift_that_cuts_a_phase_short_is_refused(shift):
    with pytest.raises(SystemExit):
        loop_bench.reference_edges(shift, 0, 100e-9)


def test_reference_source_times_only_increase():
    line = loop_bench.reference_source(1.8, loop_bench.reference_edges(-TREF / 2 + 0.2e-9, 0, 60e-9))
    values = [float(x) for x in line.split("pwl(")[1].rstrip(")").split()]
    assert np.all(np.diff(values[0::2]) > 0)
    assert set(values[1::2]) == {0.0, 1.8}


def retimed(release):
    t = np.linspace(0, 60e-9, 6001)
    return {"time": t, "rst_div": np.interp(t, [0, release, release + 50e-12, 60e-9], [1.8, 1.8, 0, 0])}


EDGE = loop_bench.release_edge(loop_bench.EARLY_CYCLE)


def test_divider_release_is_read_from_rst_div():
    data = retimed(EDGE + 130e-12)
    assert loop_bench.divider_release(data, 1.8) == pytest.approx(EDGE + 155e-12, abs=2e-12)


@pytest.mark.parametrize("release", [EDGE - TREF, EDGE - 50e-12, EDGE + TREF / 2 + 0.1e-9, EDGE + TREF])
def test_release_off_the_reference_edge_after_div_rst_fails(release):
    with pytest.raises(MeasureError):
        loop_bench.divider_release(retimed(release), 1.8)


def test_release_that_never_comes_fails():
    data = retimed(EDGE + 130e-12)
    data["rst_div"] = np.full_like(data["time"], 1.8)
    with pytest.raises(MeasureError, match="never releases"):
        loop_bench.divider_release(data, 1.8)
