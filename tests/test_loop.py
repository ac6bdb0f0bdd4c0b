import math

import numpy as np
import pytest
from scipy import signal

from model import loop
from model.loop import LoopParams

TREF = 12.8e-9

# the plan's first cut and the failing case of DR-1 in "Design review of the plan"
FIRST_CUT = dict(icp=100e-6, r1=52e3, c1=10.5e-12, c2=0.36e-12, r3=60e3, c3=0.15e-12,
                 c_varactor=0.0, kvco=50e6, n=32, tref=TREF)
REVIEW_CASE = dict(icp=200e-6, r1=50e3, c1=8.5e-12, c2=0.7e-12, r3=60e3, c3=0.15e-12,
                   c_varactor=0.0, kvco=25e6, n=32, tref=TREF)

# second-order loop: C1 and R1 alone, no delay
SECOND_ORDER = LoopParams(icp=100e-6, r1=10e3, c1=100e-12, c2=0.0, r3=0.0, c3=0.0,
                          c_varactor=0.0, kvco=50e6, n=32, tref=TREF, delay=0.0)


def second_order_hand_values(p):
    k = p.icp * p.kvco / (p.n * p.c1)
    tau = p.r1 * p.c1
    w_c = math.sqrt((k ** 2 * tau ** 2 + math.sqrt(k ** 4 * tau ** 4 + 4 * k ** 2)) / 2)
    w_n = math.sqrt(k)
    zeta = tau * w_n / 2
    w_3db = w_n * math.sqrt(1 + 2 * zeta ** 2 + math.sqrt((1 + 2 * zeta ** 2) ** 2 + 1))
    return w_c, math.degrees(math.atan(w_c * tau)), w_n, zeta, w_3db


# filter corners

def test_corners_for_round_values():
    p = LoopParams(icp=100e-6, r1=10e3, c1=100e-12, c2=10e-12, r3=10e3, c3=5e-12,
                   c_varactor=5e-12, kvco=50e6, n=32, tref=TREF)
    assert loop.zero_hz(p) == pytest.approx(159.155e3, rel=1e-5)
    assert loop.pole_hz(p) == pytest.approx(1.750704e6, rel=1e-5)
    assert loop.third_pole_hz(p) == pytest.approx(1.591549e6, rel=1e-5)
    assert loop.pole_hz(SECOND_ORDER) == math.inf


def test_polynomials_match_the_admittances():
    p = LoopParams(**FIRST_CUT)
    f = np.geomspace(1e4, 1e9, 50)
    s = 2j * np.pi * f
    numerator, denominator = loop.filter_polynomials(p)
    assert numerator(s) / denominator(s) == pytest.approx(loop.transimpedance(s, p), rel=1e-9)


def test_unwrapped_phase_matches_the_complex_gain():
    p = LoopParams(**FIRST_CUT)
    f = np.geomspace(1e4, 2e8, 200)
    difference = loop.open_loop_phase_deg(f, p) - np.degrees(np.angle(loop.open_loop(f, p)))
    assert np.abs((difference + 180) % 360 - 180).max() < 1e-9


# second-order loop worked by hand

def test_second_order_crossover_margin_and_bandwidth():
    w_c, margin, _, _, w_3db = second_order_hand_values(SECOND_ORDER)
    assert loop.crossover_hz(SECOND_ORDER) == pytest.approx(w_c / (2 * math.pi), rel=1e-9)
    assert loop.phase_margin_deg(SECOND_ORDER) == pytest.approx(margin, abs=1e-6)
    assert loop.closed_loop_bw_hz(SECOND_ORDER) == pytest.approx(w_3db / (2 * math.pi), rel=1e-9)
    assert w_c / (2 * math.pi) == pytest.approx(284.9e3, rel=1e-3)
    assert margin == pytest.approx(60.8, abs=0.1)


def test_second_order_step_response():
    _, _, w_n, zeta, _ = second_order_hand_values(SECOND_ORDER)
    w_d = w_n * math.sqrt(1 - zeta ** 2)
    t = np.linspace(0, 10e-6, 2001)
    error = np.exp(-zeta * w_n * t) * (np.cos(w_d * t) - zeta * w_n / w_d * np.sin(w_d * t))
    assert loop.step_response(t, SECOND_ORDER) == pytest.approx(1 - error, abs=1e-7)


# delay

def test_delay_costs_exactly_its_phase_at_crossover():
    delayed = LoopParams(**FIRST_CUT)
    undelayed = LoopParams(**FIRST_CUT, delay=0.0)
    fc = loop.crossover_hz(delayed)
    assert loop.crossover_hz(undelayed) == pytest.approx(fc, rel=1e-9)
    loss = loop.phase_margin_deg(undelayed) - loop.phase_margin_deg(delayed)
    assert loss == pytest.approx(360 * fc * TREF / 2, abs=1e-6)


def test_step_response_with_the_delay_matches_a_sampled_circuit():
    # Reference: the filter's node equations stepped exactly between samples of
    # tau / 64, with the delay as a whole number of samples.
    p = loop.DESIGN
    c_tune = p.c3 + p.c_varactor
    a = np.array([
        [-1 / (p.r1 * p.c1), 1 / (p.r1 * p.c1), 0, 0],
        [1 / (p.r1 * p.c2), -1 / (p.r1 * p.c2) - 1 / (p.r3 * p.c2), 1 / (p.r3 * p.c2), 0],
        [0, 1 / (p.r3 * c_tune), -1 / (p.r3 * c_tune), 0],
        [0, 0, 2 * np.pi * p.kvco / p.n, 0],
    ])
    b = np.array([[0], [1 / p.c2], [0], [0]])
    samples = 64
    step = p.tref / 2 / samples
    a_d, b_d, *_ = signal.cont2discrete((a, b, np.eye(4), np.zeros((4, 1))), step)

    count = int(2e-6 / step)
    state = np.zeros(4)
    error = np.zeros(count + samples)
    phase = np.zeros(count)
    for k in range(count):
        phase[k] = state[3]
        error[k + samples] = 1 - phase[k]
        state = a_d @ state + b_d[:, 0] * p.icp / (2 * np.pi) * error[k]

    t = step * np.arange(count)
    assert loop.step_response(t, p) == pytest.approx(phase, abs=5e-4)


# parameters

def test_missing_or_negative_parameters_raise():
    values = dict(FIRST_CUT)
    del values["kvco"]
    with pytest.raises(TypeError):
        LoopParams(**values)
    with pytest.raises(TypeError):
        loop.open_loop(1e6, values)
    with pytest.raises(ValueError):
        LoopParams(**{**FIRST_CUT, "r1": -52e3})
    with pytest.raises(ValueError):
        LoopParams(**{**FIRST_CUT, "c_varactor": -0.6e-12})
    with pytest.raises(ValueError):
        LoopParams(**{**FIRST_CUT, "icp": 0.0})
    with pytest.raises(ValueError):
        LoopParams(**FIRST_CUT, delay=-1e-9)
    with pytest.raises(TypeError):
        LoopParams(**{**FIRST_CUT, "c1": "10.5p"})


# cases from the plan and its review

def test_review_case_before_the_third_pole():
    p = LoopParams(**{**REVIEW_CASE, "r3": 0.0, "c3": 0.0}, delay=0.0)
    fc = loop.crossover_hz(p)
    assert fc == pytest.approx(1.17e6, abs=0.005e6)
    assert loop.phase_margin_deg(p) == pytest.approx(58.9, abs=0.05)

    # closed form with C2: gain through C1 + C2 and the zero and pole of R1
    w = 2 * math.pi * fc
    c_sum = p.c1 + p.c2
    tau_zero = p.r1 * p.c1
    tau_pole = p.r1 * p.c1 * p.c2 / c_sum
    gain = (p.icp * p.kvco / (p.n * c_sum * w ** 2)
            * math.hypot(1, w * tau_zero) / math.hypot(1, w * tau_pole))
    assert gain == pytest.approx(1, rel=1e-9)
    margin = math.degrees(math.atan(w * tau_zero) - math.atan(w * tau_pole))
    assert loop.phase_margin_deg(p) == pytest.approx(margin, abs=1e-6)


def test_review_case_with_the_third_pole_and_delay():
    # The review quotes 44 deg after the third pole and 42 deg with the delay.
    # This model gives 52.8 and 50.1 deg for the same values. Both fail the
    # 55 deg limit, which is the finding.
    undelayed = LoopParams(**REVIEW_CASE, delay=0.0)
    delayed = LoopParams(**REVIEW_CASE)
    assert loop.crossover_hz(delayed) == pytest.approx(1.141e6, abs=0.002e6)
    assert loop.phase_margin_deg(undelayed) == pytest.approx(52.8, abs=0.1)
    assert loop.phase_margin_deg(delayed) == pytest.approx(50.1, abs=0.1)
    assert loop.phase_margin_deg(delayed) < 55


def test_first_cut():
    p = LoopParams(**FIRST_CUT)
    assert loop.crossover_hz(p) == pytest.approx(1.24e6, abs=0.005e6)
    assert loop.phase_margin_deg(p) == pytest.approx(59, abs=0.5)
    assert loop.closed_loop_bw_hz(p) == pytest.approx(2.07e6, abs=0.005e6)

    sweep = loop.gain_sweep(p)
    assert sweep["bandwidth_hz"] == pytest.approx((1.63e6, 2.53e6), abs=0.005e6)
    assert sweep["margin_deg"][0] == pytest.approx(57.7, abs=0.05)
    assert 1.3e-6 < loop.settling_time_s(p) < 1.5e-6


def test_first_cut_loses_margin_to_the_varactor_load():
    p = LoopParams(**{**FIRST_CUT, "c_varactor": 0.6e-12})
    assert loop.phase_margin_deg(p) == pytest.approx(39, abs=1)


def test_design_holds_the_loop_rows_over_the_gain_spread():
    sweep = loop.gain_sweep(loop.DESIGN)
    assert 1.5e6 <= sweep["bandwidth_hz"][0] < sweep["bandwidth_hz"][1] <= 3e6
    assert sweep["margin_deg"][0] >= 55
    # relock budget: settle from 0.5 ns within 1.4 us
    assert loop.settling_time_s(loop.DESIGN) < 1.4e-6


# outputs

def test_plot_and_command_line(tmp_path, capsys):
    path = loop.plot(loop.DESIGN, tmp_path / "loop.png")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    loop.main([])
    printed = capsys.readouterr().out
    assert "crossover" in printed and "phase margin" in printed and "bandwidth" in printed
