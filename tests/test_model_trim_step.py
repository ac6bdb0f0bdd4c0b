import math

import numpy as np
import pytest

from model import fit, trim_step

FREQUENCY = 2.5e9


def test_step_and_crossing_of_known_leads():
    step, crossing = trim_step.step_and_crossing({15: 90.4, 17: 88.8})
    assert step == pytest.approx(0.8)
    assert crossing == pytest.approx(15.5)


def test_step_and_crossing_in_either_order():
    assert trim_step.step_and_crossing({17: 88.8, 15: 90.4}) == pytest.approx((0.8, 15.5))


def test_crossing_beyond_the_codes():
    step, crossing = trim_step.step_and_crossing({15: 85.0, 17: 83.0})
    assert step == pytest.approx(1.0)
    assert crossing == pytest.approx(10.0)


@pytest.mark.parametrize("phases", [{15: 88.8, 17: 90.4}, {15: 90.0, 17: 90.0}, {15: 110.0, 17: 80.0},
                                    {15: 270.4, 17: 268.8}, {15: math.nan, 17: 88.8}, {15: None, 17: 88.8}, {15: 90.4}])
def test_step_refuses_a_rising_flat_huge_or_garbled_lead(phases):
    with pytest.raises(fit.FitError):
        trim_step.step_and_crossing(phases)


def tanks(lead_deg, stop=24e-9, step=2e-12):
    time = np.arange(0, stop, step)
    phase = 2 * np.pi * FREQUENCY * time
    return {"time": time, "xpll.ip": 1.5 + 0.3 * np.sin(phase), "xpll.in": 1.5 - 0.3 * np.sin(phase),
            "xpll.qp": 1.5 + 0.3 * np.sin(phase - math.radians(lead_deg)),
            "xpll.qn": 1.5 - 0.3 * np.sin(phase - math.radians(lead_deg))}


@pytest.mark.parametrize("lead", [88.0, 92.5])
def test_lead_of_i_over_q(lead):
    assert trim_step.lead_deg(tanks(lead), 14e-9) == pytest.approx(lead, abs=0.05)


def test_lead_reads_a_swapped_pair_as_a_lag():
    data = tanks(90.7)
    data["xpll.qp"], data["xpll.qn"] = data["xpll.qn"], data["xpll.qp"]
    assert trim_step.lead_deg(data, 14e-9) == pytest.approx(270.7, abs=0.05)
