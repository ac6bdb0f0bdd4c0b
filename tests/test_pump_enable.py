import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cp_enable  # noqa: E402
from cp_corner import BenchError  # noqa: E402
from cp_enable import check_late, cycle_charges, judge, set_params  # noqa: E402

DECK = """* title
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param vlock=0.64
.param lead=16
.param tlate=1.209n
.end
"""


def figures_for(charges, static):
    found = {f"charge_fc_{k}": q for k, q in enumerate(charges, start=1)}
    found["charge_fc_20"] = static
    return found


# deck parameters

def test_parameters_are_replaced():
    text = set_params(DECK, vlock=0.51, lead=0)
    assert ".param vlock=0.51\n" in text and ".param lead=0\n" in text
    assert ".param vlock=0.64" not in text and ".param vdd=1.8" in text


def test_missing_parameter_fails():
    with pytest.raises(BenchError):
        set_params(DECK.replace(".param lead=16\n", ""), lead=16)


def test_repeated_parameter_fails():
    with pytest.raises(BenchError):
        set_params(DECK + ".param vlock=0.6\n", vlock=0.6)


def test_every_corner_has_a_lock_vtune():
    assert set(cp_enable.LOCK_VTUNE) == {"tt", "ss_hot", "ss_cold", "ff_cold"}
    assert cp_enable.LOCK_VTUNE["ss_hot"] == 0.51


# charges from the figures

def test_charges_are_read_in_cycle_order():
    charges, static = cycle_charges(figures_for(range(141, 151), 150.0))
    assert charges == list(range(141, 151)) and static == 150.0


def test_missing_cycle_fails():
    found = figures_for([150.0] * 10, 150.0)
    del found["charge_fc_7"]
    with pytest.raises(BenchError):
        cycle_charges(found)


def test_missing_static_cycle_fails():
    found = figures_for([150.0] * 10, 150.0)
    del found["charge_fc_20"]
    with pytest.raises(BenchError):
        cycle_charges(found)


# the judgement

def test_settled_pump_has_no_error():
    errors, _ = judge([150.0] * 10, 150.0)
    assert errors == [0.0] * 10


def test_known_error_and_worst_cycle():
    charges = [150.0] * 10
    charges[2] = 165.0
    charges[6] = 141.0
    errors, worst = judge(charges, 150.0)
    assert errors[2] == pytest.approx(0.10) and errors[6] == pytest.approx(-0.06)
    assert worst == 3


def test_worst_is_found_in_both_orders():
    _, worst = judge([130.0, 160.0] + [150.0] * 8, 150.0)
    assert worst == 1
    _, worst = judge([160.0, 130.0] + [150.0] * 8, 150.0)
    assert worst == 2


def test_swapped_sign_is_a_large_error():
    errors, worst = judge([-150.0] + [150.0] * 9, 150.0)
    assert errors[0] == pytest.approx(-2.0) and worst == 1


def test_half_charge_is_a_large_error():
    errors, _ = judge([75.0] * 10, 150.0)
    assert errors[0] == pytest.approx(-0.5)


def test_static_charge_of_the_wrong_sign_or_size_fails():
    for static in (-150.0, 0.0, 300.0, 75.0):
        with pytest.raises(BenchError):
            judge([150.0] * 10, static)


def test_wrong_cycle_count_fails():
    with pytest.raises(BenchError):
        judge([150.0] * 9, 150.0)


def test_unknown_corner_fails():
    with pytest.raises(SystemExit):
        cp_enable.main(["cp_enable.py", "ff_hot"])


# fdiv against ref_late

def test_late_edge_within_tolerance_passes():
    assert check_late({"detector_late_ps": 510.0}) == 510.0


def test_early_or_unplaced_edge_fails():
    for late in (-500.0, 0.0, 250.0, 1000.0):
        with pytest.raises(BenchError):
            check_late({"detector_late_ps": late})


def test_missing_late_figure_fails():
    with pytest.raises(BenchError):
        check_late({"charge_fc_1": 150.0})


def test_fdiv_is_placed_after_each_corners_replica():
    text = set_params(DECK, tlate=f"{cp_enable.REPLICA_PS['ss_cold'] + cp_enable.LATE_PS}p")
    assert ".param tlate=1660p\n" in text
