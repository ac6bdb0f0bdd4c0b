import math

import numpy as np
import pytest

from tests.modules import load

iq = load("benches/iq.py", "iq_bench")


def test_dither_level_sits_between_the_codes_on_the_own_side():
    own, other = np.array([1.0, 2.0]), np.array([1.2, 1.6])
    tau = 40e-9
    ripple = math.tanh(iq.TREF / (2 * tau))
    level = iq.dither_level(own, other, tau)
    assert level == pytest.approx((own + other) / 2 + ripple * (own - other) / 2)
    assert level[0] < 1.1 and level[1] > 1.8
    mirror = iq.dither_level(other, own, tau)
    assert (level + mirror) / 2 == pytest.approx((own + other) / 2)


def test_passing_operating_point_errors_are_not_fatal():
    iq.check_output(["Error: 9.23194e+258, 2 out of range for ^", "Warning: singular matrix:  check node x"],
                    "run")
    for line in ["doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node \"xiq.tail\"",
                 "Warning from checkvalid: vector xbias.nb is not available or has zero length.",
                 "singular matrix:  check node x"]:
        with pytest.raises(iq.BenchError):
            iq.check_output([line], "run")


def test_monitors_are_read_or_fail():
    lines = [f"{name}[0] = {0.8 + k / 100:.10e}\n" for k, name in enumerate(iq.MONITORS)]
    assert iq.read_monitors(lines) == pytest.approx([0.8 + k / 100 for k in range(len(iq.MONITORS))])
    with pytest.raises(iq.BenchError):
        iq.read_monitors(lines[1:])


def test_pwl_keeps_every_point():
    text = iq.pwl([(0, 1e-3), (1e-10, 1e-3), (1.2e-10, 0)])
    assert text.startswith("[ ") and text.endswith(" ]")
    assert [float(v) for v in text[1:-1].split()] == pytest.approx([0, 1e-3, 1e-10, 1e-3, 1.2e-10, 0])


def test_reference_edge_is_centred_on_the_strobe():
    values = iq.reference(1.8, 48e-9)
    assert values[1] == 1.8
    assert values[2] + values[3] / 2 == pytest.approx(48e-9, abs=1e-15)
    assert values[6] == iq.TREF


def duty_data(moves, start=0.95, strobe=iq.STROBE, stop=iq.STOP):
    t = np.linspace(0, stop, 1201)
    data = {"time": t}
    released = iq.RELEASE + 20e-12
    for name, move in zip(iq.BUFFERS, moves):
        # charged by 50 mV up to the release, then one bump of move
        bump = np.where(t > released, np.sin(np.pi * (t - released) / (strobe - released)) ** 2, 0)
        data[f"v(xbuf_{name}.ctl)"] = start - 0.05 + 0.05 * np.minimum(t / released, 1) + move * bump
    return data


def test_duty_move_keeps_its_sign_and_size():
    data = duty_data([1e-3, -4e-3, 2e-3, 0.0])
    ctl = iq.judge_duty(data, 1.71, iq.STROBE)
    assert ctl["start"] == pytest.approx([0.95] * 4)
    assert ctl["move"] == pytest.approx([1e-3, -4e-3, 2e-3, 0.0], abs=2e-5)


def test_duty_start_off_the_rails_fails():
    data = duty_data([0.0] * 4)
    data["v(xbuf_qp.ctl)"] = data["v(xbuf_qp.ctl)"] * 0 + 4.4e8
    with pytest.raises(iq.BenchError):
        iq.judge_duty(data, 1.71, iq.STROBE)
    del data["v(xbuf_qp.ctl)"]
    with pytest.raises(KeyError):
        iq.judge_duty(data, 1.71, iq.STROBE)


def test_settled_duty_is_the_mean_of_the_end():
    t = np.linspace(0, iq.DUTY_STOP, 5001)
    data = {"time": t}
    for k, name in enumerate(iq.BUFFERS):
        data[f"v(xbuf_{name}.ctl)"] = np.where(t < iq.DUTY_STOP - iq.DUTY_READ, 1.0, 0.9 + k / 100)
    assert iq.settled_duty(data, iq.DUTY_STOP) == pytest.approx([0.9, 0.91, 0.92, 0.93], abs=1e-3)


def duty_bench(level, starts):
    bench = object.__new__(iq.Bench)
    bench.duty_level = np.array(level)
    bench.duty_starts = [list(points) for points in starts]
    return bench


def test_duty_current_follows_a_secant():
    # ctl at the release = 1.0 V + 300 V/A * I
    starts = [[(0.0, 1.0), (-1e-4, 0.97)]] * 4
    bench = duty_bench([0.91, 0.94, 0.97, 1.03], starts)
    assert bench.duty_current() == pytest.approx([-3e-4, -2e-4, -1e-4, 1e-4], rel=1e-6)

    # one start only: the guess of the slope
    bench = duty_bench([0.9] * 4, [[(0.0, 1.0)]] * 4)
    assert bench.duty_current() == pytest.approx([-0.1 / iq.DUTY_OHM_GUESS] * 4)


def test_duty_current_beyond_its_limit_fails():
    bench = duty_bench([0.9, 0.9, 0.9, 0.1], [[(0.0, 1.0)]] * 4)
    with pytest.raises(iq.BenchError):
        bench.duty_current()


def test_false_operating_point_is_named():
    data = duty_data([0.0] * 4)
    for name in iq.SAVED:
        data.setdefault(name, np.full_like(data["time"], 0.85))
    assert iq.false_point(data, 1.71) is None
    data["v(clk_qn)"] = data["v(clk_qn)"] - 1.29
    assert "clk_qn" in iq.false_point(data, 1.71)
    data["v(clk_qn)"] = data["v(clk_qn)"] * 0 + 4.4e8
    assert "clk_qn" in iq.false_point(data, 1.71)
    data["v(clk_qn)"] = data["v(clk_qn)"] * 0 + 0.85
    data["v(xiq.sa)"] = data["v(xiq.sa)"] * 0 + 2.6
    assert iq.false_point(data, 1.71) is None
    data["v(xiq.sb)"] = data["v(xiq.sb)"] * 0 - 9.5e8
    assert "xiq.sb" in iq.false_point(data, 1.71)



def filter_bench(starts):
    bench = object.__new__(iq.Bench)
    bench.starts = [list(points) for points in starts]
    return bench



def test_filter_start_follows_a_secant():
    bench = filter_bench([[(0.0, 0.5), (4e-6, 1.3)]] * 2)
    assert bench.start_current(np.array([0.9, 1.1])) == pytest.approx([2e-6, 3e-6])
    bench = filter_bench([[(0.0, 0.5)]] * 2)
    assert bench.start_current(np.array([0.5 + 0.9, 0.5 - 0.45])) == pytest.approx([1e-5, -5e-6])
