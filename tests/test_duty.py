import os
import subprocess
import sys

import numpy as np
import pytest

from tests.modules import ROOT, load
from wolquad.measure import MeasureError

post = load("benches/duty_post.py", "duty_post")

PERIOD = 400e-12
STEP = 1e-12
VDD = 1.71


def clock(t, duty, period=PERIOD, delay=37e-12, ramp=30e-12):
    """Rail-to-rail clock whose half-supply crossings sit exactly at the edges."""
    rises = delay + period * np.arange(int(t[-1] / period) + 1)
    corners_t, corners_v = [], []
    for rise in rises:
        fall = rise + duty * period
        corners_t += [rise - ramp / 2, rise + ramp / 2, fall - ramp / 2, fall + ramp / 2]
        corners_v += [0, VDD, VDD, 0]
    return np.interp(t, corners_t, corners_v)


def write(folder, duties, periods=None, name="duty.txt", columns=None):
    t = np.arange(0, 30 * PERIOD, STEP)
    periods = periods or [PERIOD] * 4
    waves = [clock(t, duty, period) for duty, period in zip(duties, periods)]
    table = np.column_stack([t] + waves + [np.full_like(t, VDD), 0.4 * np.sin(2 * np.pi * t / PERIOD)])
    header = columns or post.COLUMNS
    lines = [" ".join(["time"] + header)] + [" ".join(f"{x:.12e}" for x in row) for row in table]
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(lines):
    return dict(line.split(" = ") for line in lines if " = " in line)


def test_known_duty(tmp_path):
    lines = post.report(write(tmp_path, [0.45, 0.45, 0.45, 0.45]))
    assert float(figures(lines)["dev_pct"]) == pytest.approx(5.0, abs=0.01)
    assert "duty clk_ip 45.0000 % (-5.0000)" in lines


def test_factor_of_two_in_duty(tmp_path):
    duties = post.output_duties(post.measure.read_wrdata(write(tmp_path, [0.25, 0.5, 0.5, 0.5]),
                                                         post.COLUMNS))
    assert duties["clk_ip"] == pytest.approx(25.0, abs=0.01)
    assert post.worst_deviation(duties) == pytest.approx(25.0, abs=0.01)


def test_edges_not_swapped(tmp_path):
    duties = post.output_duties(post.measure.read_wrdata(write(tmp_path, [0.5, 0.3, 0.5, 0.5]),
                                                         post.COLUMNS))
    assert duties["clk_in"] == pytest.approx(30.0, abs=0.01)


def test_output_at_half_the_tank_frequency_fails(tmp_path):
    path = write(tmp_path, [0.5, 0.5, 0.5, 0.5], periods=[PERIOD, PERIOD, 2 * PERIOD, PERIOD])
    with pytest.raises(MeasureError, match="clk_qp"):
        post.report(path)


@pytest.mark.parametrize("duties", [(0.48, 0.53, 0.51, 0.495), (0.495, 0.51, 0.53, 0.48)])
def test_worst_of_four_in_both_orders(tmp_path, duties):
    assert float(figures(post.report(write(tmp_path, duties)))["dev_pct"]) == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("duties", [(0.52, 0.47, 0.5, 0.5), (0.5, 0.5, 0.47, 0.52)])
def test_low_and_high_duties_in_both_orders(tmp_path, duties):
    assert float(figures(post.report(write(tmp_path, duties)))["dev_pct"]) == pytest.approx(3.0, abs=0.01)


def test_missing_file(tmp_path):
    with pytest.raises(OSError):
        post.report(tmp_path / "duty.txt")


def test_garbled_file(tmp_path):
    path = write(tmp_path, [0.5] * 4)
    text = path.read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError):
        post.report(path)


def test_missing_column(tmp_path):
    with pytest.raises(MeasureError):
        post.report(write(tmp_path, [0.5] * 4, columns=post.COLUMNS[:3] + ["v(other)"] + post.COLUMNS[4:]))


def test_too_short(tmp_path):
    path = write(tmp_path, [0.5] * 4)
    text = path.read_text().splitlines()
    path.write_text("\n".join(text[:4000]) + "\n")
    with pytest.raises(MeasureError, match="periods"):
        post.report(path)


def run_script(folder):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "duty_post.py")],
                          env=env, capture_output=True, text=True)


def test_script_prints_the_figure(tmp_path):
    write(tmp_path, [0.5, 0.49, 0.5, 0.5])
    result = run_script(tmp_path)
    assert result.returncode == 0
    assert float(figures(result.stdout.splitlines())["dev_pct"]) == pytest.approx(1.0, abs=0.01)


def test_script_fails_without_file_or_folder(tmp_path):
    assert run_script(tmp_path).returncode != 0
    assert run_script(None).returncode != 0
