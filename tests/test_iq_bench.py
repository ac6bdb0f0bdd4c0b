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
