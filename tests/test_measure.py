from pathlib import Path

import numpy as np
import pytest

from wolquad import measure
from wolquad.measure import MeasureError

CASES = Path(__file__).parent / "cases"

PS = 1e-12
NS = 1e-9


def clock(edges_rise, edges_fall, t_end, rise_time=20 * PS, step=1 * PS, high=1.8):
    """Piecewise-linear clock whose 50 % crossings are exactly the given edges."""
    corners_t, corners_v = [0.0], [0.0]
    for edge, start, stop in sorted([(e, 0.0, high) for e in edges_rise]
                                    + [(e, high, 0.0) for e in edges_fall]):
        corners_t += [edge - rise_time / 2, edge + rise_time / 2]
        corners_v += [start, stop]
    corners_t.append(t_end)
    corners_v.append(corners_v[-1])
    t = np.arange(0, t_end, step)
    return t, np.interp(t, corners_t, corners_v)


def square(period, duty, count, delay=0.0):
    rises = delay + period * np.arange(1, count + 1)
    return clock(rises, rises + duty * period, period * (count + 2))


# wrdata files

def test_read_pairs_without_header():
    data = measure.read_wrdata(CASES / "wrdata_pairs.txt", ["v(a)", "v(b)"])
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert len(data["time"]) == 12
    assert data["time"][-1] == pytest.approx(236.4 * PS)
    assert data["v(a)"][-1] == pytest.approx(1.79671613)
    assert data["v(b)"][-1] == pytest.approx(1.54638428)


def test_read_pairs_with_names():
    data = measure.read_wrdata(CASES / "wrdata_names.txt", ["a", "V(b)"])
    assert data["a"][2] == pytest.approx(0.964410371)
    assert data["V(b)"][2] == pytest.approx(0.903530233)


def test_read_single_scale_and_supply_power():
    data = measure.read_wrdata(CASES / "wrdata_single.txt", ["v(a)", "v(b)", "vdd#branch"])
    assert data["v(b)"][-1] == pytest.approx(1.54638428)
    t = data["time"]
    assert measure.mean_power(t, data["vdd#branch"], 1.8, t[0], t[-1]) == pytest.approx(1.8e-3)


def test_read_single_scale_without_header(tmp_path):
    path = tmp_path / "single.txt"
    path.write_text("0 1 2 3\n1e-12 4 5 6\n2e-12 7 8 9\n")
    data = measure.read_wrdata(path, ["x", "y", "z"])
    assert data["z"].tolist() == [3, 6, 9]
    assert data["time"].tolist() == [0, 1e-12, 2e-12]


def test_read_names_in_wrong_order():
    with pytest.raises(MeasureError, match="expected"):
        measure.read_wrdata(CASES / "wrdata_names.txt", ["v(b)", "v(a)"])


def test_read_truncated_row():
    with pytest.raises(MeasureError, match=":9:"):
        measure.read_wrdata(CASES / "wrdata_truncated.txt", ["v(a)", "v(b)"])


@pytest.mark.parametrize("text, message", [
    ("", "no data"),
    ("# comment only\n\n", "no data"),
    (" time v(a)\n", "header but no data"),
    ("0 1\n1e-12 x\n", "not a number"),
    ("0 1\n1e-12 nan\n", "non-finite"),
    ("0 1 0 2\n1e-12 1 1e-12 2\n", "do not fit"),
    ("0 1\n2e-12 1\n1e-12 1\n", "time does not increase"),
    ("0 1\n0 1\n", "time does not increase"),
    ("0 1\n", "fewer than two"),
])
def test_read_garbled(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(path, ["v(a)"])


def test_read_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(a)"])


# crossings

def test_crossings_of_a_sine():
    t = np.arange(0, 3.3 * NS, 1 * PS)
    v = np.sin(2 * np.pi * 1e9 * t)
    assert measure.crossings(t, v, 0.0, "rise") == pytest.approx([1 * NS, 2 * NS, 3 * NS], abs=1e-15)
    assert measure.crossings(t, v, 0.0, "fall") == pytest.approx([0.5 * NS, 1.5 * NS, 2.5 * NS], abs=1e-15)


def test_crossings_at_an_offset_level():
    t, v = clock([100 * PS, 500 * PS], [300 * PS], 700 * PS)
    # 1.35 V is three quarters up the 20 ps ramp
    assert measure.crossings(t, v, 1.35, "rise") == pytest.approx([105 * PS, 505 * PS])
    assert measure.crossings(t, v, 1.35, "fall") == pytest.approx([295 * PS])


def test_ringing_counts_once():
    t = np.array([0, 10, 20, 30, 40, 50, 60, 70, 80]) * PS
    v = np.array([0, 0, 0.95, 0.85, 0.95, 1.8, 0.85, 1.8, 1.8])
    assert measure.crossings(t, v, 0.9, "rise") == pytest.approx([35 * PS])


def test_crossings_that_cannot_be_judged():
    t = np.arange(10) * PS
    with pytest.raises(MeasureError):
        measure.crossings(t, np.zeros(10), 0.9)
    with pytest.raises(MeasureError):
        measure.crossings(t, np.linspace(0, 0.5, 10), 0.9)
    with pytest.raises(MeasureError):
        measure.crossings(t, np.linspace(0, 1.8, 9), 0.9)
    with pytest.raises(MeasureError):
        measure.crossings(t, np.linspace(0, 1.8, 10), 0.9, "up")


# edge errors, spreads and correction

TREF = 12.8 * NS


def test_edge_error_signs():
    ref = TREF * np.arange(1, 11)
    assert measure.edge_errors(ref, ref - 300 * PS) == pytest.approx(np.full(10, -300 * PS))
    assert measure.edge_errors(ref, ref[2:7] + 40 * PS) == pytest.approx(np.full(5, 40 * PS))


def test_edge_errors_that_cannot_be_paired():
    ref = TREF * np.arange(1, 11)
    with pytest.raises(MeasureError):
        measure.edge_errors([], ref)
    with pytest.raises(MeasureError):
        measure.edge_errors(ref, [])
    with pytest.raises(MeasureError):
        measure.edge_errors(ref, ref[::2])


def test_spreads():
    assert measure.spread_pp([3, -2, 1]) == 5
    errors = [400, -300, 5, -3, 2]
    assert measure.settled_spread(errors, last=3) == 8
    with pytest.raises(MeasureError):
        measure.settled_spread(errors, last=6)
    with pytest.raises(MeasureError):
        measure.spread_pp([])


def test_correction_of_a_shrinking_and_a_growing_error():
    k = np.arange(12)
    assert measure.correction_pct(500 * 0.8 ** k) == pytest.approx(100 * (1 - 0.8 ** 10))
    assert measure.correction_pct(-500 * 0.8 ** k) == pytest.approx(100 * (1 - 0.8 ** 10))
    assert measure.correction_pct(500 * 1.1 ** k) == pytest.approx(100 * (1 - 1.1 ** 10))
    assert measure.correction_pct(500 * 0.5 ** k, cycles=1) == pytest.approx(50)


def test_correction_that_cannot_be_judged():
    with pytest.raises(MeasureError):
        measure.correction_pct(np.ones(10), cycles=10)
    with pytest.raises(MeasureError):
        measure.correction_pct(np.zeros(12))


def test_worst_in_both_orders():
    assert measure.worst([1, 3], "max") == 3
    assert measure.worst([3, 1], "max") == 3
    assert measure.worst([1, 3], "min") == 1
    assert measure.worst([3, 1], "min") == 1
    with pytest.raises(MeasureError):
        measure.worst([])
    with pytest.raises(MeasureError):
        measure.worst([1, 3], "mean")


# clock figures

def test_cycle_ratio():
    ref = TREF * np.arange(0, 16)
    out = 0.13 * NS + 0.4 * NS * np.arange(0, 520)
    assert measure.cycle_ratio(out, ref) == pytest.approx(32.0, abs=1e-9)
    assert measure.cycle_ratio(out / 1.001, ref) == pytest.approx(32.032, abs=1e-9)


def test_cycle_ratio_uses_the_last_cycles():
    ref = TREF * np.arange(0, 30)
    slow = 0.13 * NS + np.arange(0, 300) / 2.4e9
    fast = slow[-1] + np.arange(1, 700) / 2.5e9
    assert measure.cycle_ratio(np.concatenate([slow, fast]), ref) == pytest.approx(32.0, abs=1e-9)


def test_cycle_ratio_needs_enough_cycles():
    ref = TREF * np.arange(0, 16)
    out = 0.4 * NS * np.arange(0, 300)
    with pytest.raises(MeasureError):
        measure.cycle_ratio(out, ref)
    with pytest.raises(MeasureError):
        measure.cycle_ratio(out[:1], ref, cycles=1)


def test_frequency():
    t, v = square(0.4 * NS, 0.5, 20, delay=33 * PS)
    assert measure.frequency(t, v, 0.9) == pytest.approx(2.5e9, rel=1e-9)
    t, v = square(0.4 * NS, 0.5, 1)
    with pytest.raises(MeasureError):
        measure.frequency(t, v, 0.9)


def test_duty():
    t, v = square(0.4 * NS, 0.4, 20)
    assert measure.duty_pct(t, v, 0.9) == pytest.approx(40.0, abs=1e-6)
    assert measure.duty_dev_pct(t, v, 0.9) == pytest.approx(10.0, abs=1e-6)
    with pytest.raises(MeasureError):
        measure.duty_pct(t[:100], v[:100], 0.9)


def test_worst_duty_in_both_orders():
    t, low = square(0.4 * NS, 0.48, 20)
    _, high = square(0.4 * NS, 0.53, 20)
    assert measure.worst_duty_dev_pct(t, [low, high], 0.9) == pytest.approx(3.0, abs=1e-6)
    assert measure.worst_duty_dev_pct(t, {"qn": high, "ip": low}, 0.9) == pytest.approx(3.0, abs=1e-6)


def test_phase_lag_of_quadrature_sines():
    w = 2 * np.pi * 2.5e9
    t = np.arange(0, 4 * NS, 0.2 * PS)
    i = np.sin(w * t)
    assert measure.phase_lag_deg(t, i, np.sin(w * t - np.pi / 2), 0.0) == pytest.approx(90, abs=0.01)
    assert measure.phase_lag_deg(t, i, np.sin(w * t + np.pi / 2), 0.0) == pytest.approx(270, abs=0.01)
    assert measure.phase_lag_deg(t, i, np.sin(w * t - np.radians(93)), 0.0) == pytest.approx(93, abs=0.01)


def test_phase_lag_near_zero_averages_as_an_angle():
    period = 0.4 * NS
    a = period * np.arange(1, 11)
    shift = np.where(np.arange(10) % 2 == 0, 2 * PS, -1 * PS)
    t, va = clock(a, a + period / 2, 12 * period)
    _, vb = clock(a + shift, a + shift + period / 2, 12 * period)
    lag = measure.phase_lag_deg(t, va, vb, 0.9)
    assert min(lag, 360 - lag) < 0.5
    expected = 360 * 0.5 * PS / period
    assert lag == pytest.approx(expected, abs=0.01)


def test_phase_lag_without_whole_cycles():
    t, v = square(0.4 * NS, 0.5, 1)
    with pytest.raises(MeasureError):
        measure.phase_lag_deg(t, v, v, 0.9)
    t, v = square(0.4 * NS, 0.5, 4)
    with pytest.raises(MeasureError):
        measure.phase_lag_deg(t, v, v[:-1], 0.9)


# power

def test_power_signs():
    t = np.linspace(0, 10 * NS, 101)
    delivering = np.full_like(t, -1e-3)
    assert measure.mean_power(t, delivering, 1.8, 0, 10 * NS) == pytest.approx(1.8e-3)
    assert measure.mean_power(t, -delivering, 1.8, 0, 10 * NS) == pytest.approx(-1.8e-3)

    # from -2 mA to +1 mA, so the supply delivers 0.5 mA on average
    mixed = -2e-3 + 3e-3 * t / (10 * NS)
    assert measure.mean_power(t, mixed, 1.8, 0, 10 * NS) == pytest.approx(0.9e-3)


def test_power_over_a_window_between_samples():
    t = np.linspace(0, 10 * NS, 11)
    ramp = -1e-3 * t / NS
    supply = np.full_like(t, 1.8)
    t0, t1 = 2.5 * NS, 7.25 * NS
    expected = 1.8 * 1e-3 * (t0 + t1) / 2 / NS
    assert measure.mean_power(t, ramp, supply, t0, t1) == pytest.approx(expected)


def test_power_that_cannot_be_judged():
    t = np.linspace(0, 10 * NS, 11)
    i = np.full_like(t, -1e-3)
    with pytest.raises(MeasureError):
        measure.mean_power(t, i, 1.8, 5 * NS, 11 * NS)
    with pytest.raises(MeasureError):
        measure.mean_power(t, i, 1.8, 6 * NS, 5 * NS)
    with pytest.raises(MeasureError):
        measure.mean_power(t, i[:-1], 1.8, 0, 5 * NS)


# fundamentals and quadrature

def quadrature_set(lag_p_deg, lag_n_deg, period=400 * PS, cycles=12, wave="square", swap=False):
    t = np.arange(0, period * cycles, 0.5 * PS)

    def signal(delay_deg):
        phase = 2 * np.pi * (t / period - delay_deg / 360)
        if wave == "sine":
            return 0.9 + 0.8 * np.sin(phase)
        return np.interp(np.sin(phase), [-0.05, 0.05], [0.0, 1.8])

    ip, in_ = signal(0), signal(180)
    qp, qn = signal(lag_p_deg), signal(180 + lag_n_deg)
    if swap:
        ip, qp, in_, qn = qp, ip, qn, in_
    return t, ip, in_, qp, qn


@pytest.mark.parametrize("wave", ["sine", "square"])
def test_quadrature_of_exact_pairs_is_zero(wave):
    result = measure.quadrature_error_deg(*quadrature_set(90, 90, wave=wave))
    assert result["pairs"] == pytest.approx((0, 0), abs=0.01)
    assert result["worst"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("wave", ["sine", "square"])
def test_quadrature_reads_three_degrees(wave):
    result = measure.quadrature_error_deg(*quadrature_set(93, 90, wave=wave))
    assert result["pairs"][0] == pytest.approx(3, abs=0.02)
    assert result["worst"] == pytest.approx(3, abs=0.02)
    assert measure.quadrature_error_deg(*quadrature_set(87, 90, wave=wave))["worst"] == pytest.approx(-3, abs=0.02)


def test_quadrature_picks_the_worse_pair_in_both_orders():
    first = measure.quadrature_error_deg(*quadrature_set(91, 88))
    assert first["pairs"] == pytest.approx((1, -2), abs=0.02)
    assert first["worst"] == pytest.approx(-2, abs=0.02)
    second = measure.quadrature_error_deg(*quadrature_set(88, 91))
    assert second["pairs"] == pytest.approx((-2, 1), abs=0.02)
    assert second["worst"] == pytest.approx(-2, abs=0.02)
    third = measure.quadrature_error_deg(*quadrature_set(92.5, 89))
    assert third["worst"] == pytest.approx(2.5, abs=0.02)


def test_quadrature_of_swapped_phases_is_large_and_negative():
    result = measure.quadrature_error_deg(*quadrature_set(91, 91, swap=True))
    assert result["worst"] == pytest.approx(-181, abs=0.05)


def test_quadrature_takes_the_fundamental_not_the_edges():
    # a duty error moves the rising edge but not the fundamental's phase
    t, ip, in_, qp, qn = quadrature_set(90, 90)
    late = np.interp(np.sin(2 * np.pi * (t / (400 * PS) - 0.25)), [0.05, 0.15], [0.0, 1.8])
    result = measure.quadrature_error_deg(t, ip, in_, late, qn)
    assert result["pairs"][0] == pytest.approx(0, abs=0.05)


def test_quadrature_fails_on_a_flat_or_missing_output():
    t, ip, in_, qp, qn = quadrature_set(90, 90)
    with pytest.raises(MeasureError):
        measure.quadrature_error_deg(t, ip, in_, np.full_like(t, 0.9), qn)
    with pytest.raises(MeasureError):
        measure.quadrature_error_deg(t, ip, in_, qp[:-5], qn)
    with pytest.raises(MeasureError):
        measure.quadrature_error_deg(t[:300], ip[:300], in_[:300], qp[:300], qn[:300])
    garbled = qp.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        measure.quadrature_error_deg(t, ip, in_, garbled, qn)


def test_fundamental_lag_of_a_sine_pair():
    t = np.arange(0, 4e-9, 1 * PS)
    a = np.sin(2 * np.pi * t / (400 * PS))
    b = np.sin(2 * np.pi * t / (400 * PS) - np.radians(87.5))
    assert measure.fundamental_lag_deg(t, a, b) == pytest.approx(87.5, abs=0.01)
    assert measure.fundamental_lag_deg(t, b, a) == pytest.approx(-87.5, abs=0.01)


def test_window_mean_of_a_ramp():
    t = np.linspace(0, 1, 11)
    assert measure.window_mean(t, 2 * t, 0.25, 0.75) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        measure.window_mean(t, 2 * t, 0.5, 1.5)


def test_quadrature_fails_on_an_output_that_misses_edges():
    t, ip, in_, qp, qn = quadrature_set(90, 90)
    skipping = qp.copy()
    cycle = (t > 2000 * PS) & (t < 2400 * PS)
    skipping[cycle] = 0.0
    with pytest.raises(MeasureError, match="Q\\+ does not toggle"):
        measure.quadrature_error_deg(t, ip, in_, skipping, qn)
    with pytest.raises(MeasureError, match="I- does not toggle"):
        measure.quadrature_error_deg(t, ip, skipping, qp, qn)
