import numpy as np
import pytest

from model.lock_report import report, settling_time
from wolquad.measure import MeasureError


def test_settling_time_finds_last_excursion():
    edges = np.arange(6) * 12.8e-9
    errors = np.array([500, 200, -40, 12, 3, 1]) * 1e-12
    assert settling_time(edges, errors, 10e-12) == pytest.approx(edges[4])


def test_settling_time_settled_from_the_start():
    edges = np.arange(4) * 12.8e-9
    errors = np.array([2, -3, 1, 0]) * 1e-12
    assert settling_time(edges, errors, 10e-12) == edges[0]


def test_settling_time_rejects_a_last_step():
    edges = np.arange(3) * 12.8e-9
    errors = np.array([0, 0, 50]) * 1e-12
    assert settling_time(edges, errors, 10e-12) == edges[2]
    errors = np.array([0, 50, 0]) * 1e-12
    assert settling_time(edges, errors, 10e-12) == edges[2]


def square(time, period, delay, supply=1.8, edge=20e-12):
    phase = ((time - delay) % period) / period
    high = np.clip(phase * period / edge, 0, 1) * (phase < 0.5)
    fall = np.clip(1 - (phase - 0.5) * period / edge, 0, 1) * (phase >= 0.5)
    return supply * np.maximum(high, fall)


def write_run(path, lag):
    time = np.arange(0, 40 * 12.8e-9, 2e-12)
    ref = square(time, 12.8e-9, 1e-9)
    fdiv = square(time, 12.8e-9, 1e-9 + lag)
    with open(path, "w") as handle:
        handle.write("time ref fdiv vtune clk_ip\n")
        for row in zip(time, ref, fdiv, np.full_like(time, 0.6), ref):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


@pytest.mark.parametrize("lag", [130e-12, -130e-12])
def test_report_reads_a_known_lag(tmp_path, lag):
    path = tmp_path / "run.txt"
    write_run(path, lag)
    errors = report(path)
    assert errors[-10:] == pytest.approx(np.full(10, lag), abs=0.05e-12)


def test_report_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time ref fdiv vtune clk_ip\n0 0 0 x 0\n")
    with pytest.raises(MeasureError):
        report(path)
