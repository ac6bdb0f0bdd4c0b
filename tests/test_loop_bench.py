import numpy as np
import pytest

from wolquad.measure import MeasureError
from tests.modules import load

loop_bench = load("benches/loop.py", "loop_bench")

VDD = 1.8
TREF = loop_bench.TREF
STEP = 2e-12


def square(t, edges, width):
    """Logic level high for `width` after each rising edge, with 20 ps ramps."""
    edges = np.asarray(edges)
    corners = np.stack([edges, edges + 20e-12, edges + width, edges + width + 20e-12], axis=1)
    levels = np.tile([0.0, VDD, VDD, 0.0], len(edges))
    return np.interp(t, corners.ravel(), levels, left=0.0, right=0.0)


def waveforms(errors, out_period=TREF / 32, supply_current=-10e-3):
    """Reference edges every TREF, divider edges offset by `errors`, a clock, a supply."""
    cycles = len(errors)
    ref_edges = (np.arange(cycles + 2) + 1) * TREF
    div_edges = ref_edges[:cycles] + np.asarray(errors)
    t = np.arange(0, (cycles + 2.5) * TREF, STEP)
    out_edges = np.arange(out_period / 3, t[-1] - out_period, out_period)
    return {
        "time": t,
        "ref": square(t, ref_edges, TREF / 2),
        "fdiv": square(t, div_edges, TREF / 2),
        "clk_ip": square(t, out_edges, out_period / 2),
        "i(vdd)": np.full_like(t, supply_current),
    }


def settling(first, last, cycles=40):
    return np.geomspace(first, last, cycles)


def test_figures_of_a_settling_loop():
    errors = settling(800e-12, 2e-12)
    figures = loop_bench.figures(waveforms(errors), VDD)
    assert figures["step_ps"] == pytest.approx(800, abs=0.5)
    expected = 100 * (800e-12 - errors[10]) / 800e-12
    assert figures["correction_pct"] == pytest.approx(expected, abs=0.2)
    assert figures["lock_pp_ps"] == pytest.approx((errors[-10] - errors[-1]) * 1e12, abs=0.2)
    assert figures["ratio"] == pytest.approx(32, abs=1e-3)
    assert figures["power_mw"] == pytest.approx(18.0, rel=1e-3)


def test_early_divider_gives_the_same_step():
    figures = loop_bench.figures(waveforms(-settling(700e-12, 2e-12)), VDD)
    assert figures["step_ps"] == pytest.approx(700, abs=0.5)
    assert figures["final_error_ps"] < 0


def test_growing_error_gives_a_negative_correction():
    errors = settling(100e-12, 900e-12)
    figures = loop_bench.figures(waveforms(errors), VDD)
    assert figures["correction_pct"] == pytest.approx(100 * (1 - errors[10] / errors[0]), abs=0.5)
    assert figures["correction_pct"] < -50


def test_ratio_tells_a_wrong_count():
    figures = loop_bench.figures(waveforms(settling(800e-12, 2e-12), out_period=TREF / 31), VDD)
    assert figures["ratio"] == pytest.approx(31, abs=1e-3)


def test_lock_spread_is_taken_over_the_last_ten_cycles():
    errors = np.concatenate([np.full(30, 500e-12), np.linspace(6e-12, 1e-12, 10)])
    figures = loop_bench.figures(waveforms(errors), VDD)
    assert figures["lock_pp_ps"] == pytest.approx(5, abs=0.2)


def test_missing_divider_edges_raise():
    data = waveforms(settling(800e-12, 2e-12))
    data["fdiv"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        loop_bench.figures(data, VDD)


def test_short_run_is_refused(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a)\n0 0\n1e-9 1\n")
    with pytest.raises(SystemExit):
        loop_bench.read_run(path, ["a"], 2e-9)


def test_whole_run_is_asked_by_its_variable_at_tt_only():
    name = loop_bench.WHOLE_LOOP_VARIABLE
    assert loop_bench.whole_loop_asked("tt", {}) is False
    assert loop_bench.whole_loop_asked("tt", {name: "0"}) is False
    assert loop_bench.whole_loop_asked("tt", {name: "1"}) is True
    with pytest.raises(SystemExit):
        loop_bench.whole_loop_asked("ff_cold", {name: "1"})
    with pytest.raises(SystemExit):
        loop_bench.whole_loop_asked("tt", {name: "yes"})
