import math

import numpy as np
import pytest

from model import fit
from test_model_fit import pulse_train

TREF = 12.8e-9
STARTS = 2e-9 + TREF * np.arange(4)


def reference_pair(delay, late_starts=None):
    t = np.arange(0, 4 * TREF + 2e-9, 1.7e-12)
    ref = pulse_train(t, STARTS, TREF / 2)
    late = pulse_train(t, STARTS + delay if late_starts is None else late_starts, TREF / 2)
    return t, ref, late


def test_replica_delay_of_a_known_copy():
    t, ref, late = reference_pair(640e-12)
    assert fit.replica_delay(t, ref, late, 0.9) == pytest.approx(640e-12, abs=1e-12)


def test_replica_delay_tells_two_delays_apart():
    short = fit.replica_delay(*reference_pair(320e-12), 0.9)
    long = fit.replica_delay(*reference_pair(640e-12), 0.9)
    assert long - short == pytest.approx(320e-12, abs=1e-12)


def test_replica_delay_with_the_last_copy_cut_off():
    t, ref, late = reference_pair(640e-12)
    keep = t < STARTS[-1] + 300e-12
    assert fit.replica_delay(t[keep], ref[keep], late[keep], 0.9) == pytest.approx(
        640e-12, abs=1e-12)


def test_replica_delay_refuses_swapped_signals():
    t, ref, late = reference_pair(640e-12)
    with pytest.raises(fit.FitError):
        fit.replica_delay(t, late, ref, 0.9)


def test_replica_delay_refuses_a_missing_edge():
    t, ref, late = reference_pair(0, late_starts=np.delete(STARTS, 1) + 640e-12)
    with pytest.raises(fit.FitError):
        fit.replica_delay(t, ref, late, 0.9)


def test_replica_delay_refuses_a_flat_copy():
    t, ref, _ = reference_pair(640e-12)
    with pytest.raises(fit.FitError):
        fit.replica_delay(t, ref, np.zeros_like(t), 0.9)


def test_release_error_is_latency_less_replica():
    assert fit.release_error(770e-12, 640e-12) == pytest.approx(130e-12, abs=1e-15)
    assert fit.release_error(640e-12, 770e-12) == pytest.approx(-130e-12, abs=1e-15)


@pytest.mark.parametrize("bad", [(math.nan, 640e-12), (770e-12, None), (770e-12, -1e-12)])
def test_release_error_refuses_bad_input(bad):
    with pytest.raises(fit.FitError):
        fit.release_error(*bad)
