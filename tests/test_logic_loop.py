import numpy as np
import pytest

from model import logic_loop
from model.logic_loop import TYPICAL, Run, deck, lock_time
from tests.signals import square, step
from wolquad.measure import MeasureError

VDD = 1.8
TREF = 12.8e-9
STEP = 10e-12


def waves(errors, release=20e-9, flag=None, cycles=200):
    """Reference edges every TREF, divider edges after the release offset by `errors`."""
    time = np.arange(0, (cycles + 2) * TREF, STEP)
    ref_edges = (np.arange(cycles) + 1) * TREF
    first = int(np.ceil(release / TREF)) + 1
    div_edges = ref_edges[first:first + len(errors)] + np.asarray(errors)
    result = {
        "time": time,
        "ref": square(time, ref_edges),
        "fdiv": square(time, div_edges),
        "div_rst": step(time, release, rising=False),
        "lock": np.zeros_like(time) if flag is None else step(time, flag),
    }
    return result, div_edges


def decaying(count, start=600e-12, ratio=0.9, final=5e-12):
    return final + (start - final) * ratio ** np.arange(count)


def test_lock_time_is_the_later_of_flag_and_settling():
    errors = decaying(150)
    data, div_edges = waves(errors, flag=0.5e-6)

    # the error falls inside 10 ps of its final value after 38 cycles, well after the flag
    settled_index = np.flatnonzero(np.abs(errors - errors[-1]) > 10e-12)[-1] + 1
    expected = div_edges[settled_index] - errors[settled_index]
    parts = lock_time(data, 0.0, VDD)
    assert parts["settled_s"] == pytest.approx(expected, abs=2e-12)
    assert parts["lock_s"] == pytest.approx(expected, abs=2e-12)
    assert parts["final_error_s"] == pytest.approx(errors[-1], abs=1e-12)


def test_lock_time_follows_a_late_flag_and_the_start():
    errors = decaying(150)
    data, _ = waves(errors, flag=1.5e-6)
    parts = lock_time(data, 0.2e-6, VDD)
    assert parts["flag_s"] == pytest.approx(1.3e-6, abs=5e-12)
    assert parts["lock_s"] == pytest.approx(1.3e-6, abs=5e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_lock_time_reads_the_sign_of_a_static_error(sign):
    errors = np.full(150, sign * 40e-12)
    data, _ = waves(errors, flag=0.3e-6)
    assert lock_time(data, 0.0, VDD)["final_error_s"] == pytest.approx(sign * 40e-12, abs=1e-12)


def test_lock_time_refuses_a_flag_that_falls_again():
    data, _ = waves(decaying(150), flag=0.5e-6)
    data["lock"] = data["lock"] - step(data["time"], 1.8e-6)
    with pytest.raises(MeasureError):
        lock_time(data, 0.0, VDD)


def test_lock_time_refuses_a_run_without_a_flag():
    data, _ = waves(decaying(150))
    with pytest.raises(MeasureError):
        lock_time(data, 0.0, VDD)


def test_lock_time_refuses_an_error_that_never_settles():
    errors = decaying(150)
    errors[-1] += 100e-12
    data, _ = waves(errors, flag=0.5e-6)
    with pytest.raises(MeasureError):
        lock_time(data, 0.0, VDD)


def test_lock_time_refuses_garbled_waveforms():
    data, _ = waves(decaying(150), flag=0.5e-6)
    data["fdiv"][100:110] = np.nan
    with pytest.raises(MeasureError):
        lock_time(data, 0.0, VDD)


def test_deck_refuses_missing_parameters(tmp_path):
    params = dict(TYPICAL)
    del params["icp_a"]
    with pytest.raises(ValueError):
        deck(params, Run(1e-6), tmp_path / "lib.so", tmp_path, tmp_path / "waves.txt")


def test_deck_refuses_a_short_band_table(tmp_path):
    params = dict(TYPICAL, band_table_hz=TYPICAL["band_table_hz"][:15])
    with pytest.raises(ValueError):
        deck(params, Run(1e-6), tmp_path / "lib.so", tmp_path, tmp_path / "waves.txt")


def test_deck_carries_the_parameters(tmp_path):
    params = dict(TYPICAL, icp_a=600e-6, vend_v=0.45)
    text = deck(params, Run(1e-6), tmp_path / "lib.so", tmp_path, tmp_path / "waves.txt")
    assert "iunit=2.000000e-04" in text
    assert "v_end vend 0 0.45" in text
    assert "fhi15=2.742000e+09" in text


def test_bus_events_time_a_write_on_a_reference_edge():
    signals = logic_loop.bus_events(Run(1e-6, writes=[(40e-9, "force_trim", 0b10101)]), 1 / TREF)
    start = 4 * TREF - TREF / 2 + TREF / 2
    assert signals["we"] == [(pytest.approx(start), 1), (pytest.approx(start + TREF), 0)]
    assert [level for _, level in signals["wdata0"]] == [1]
    assert [level for _, level in signals["wdata1"]] == [0]
    assert [level for _, level in signals["addr1"]] == [1]
    assert [level for _, level in signals["addr2"]] == [1]


def test_deck_feeds_ref_late_to_the_logic_after_fdiv(tmp_path):
    text = deck(dict(TYPICAL), Run(1e-6), tmp_path / "lib.so", tmp_path, tmp_path / "waves.txt")
    line = next(line for line in text.splitlines() if line.startswith("a_in "))
    inputs = line.split("[")[1].split("]")[0].split()
    assert inputs[3:6] == ["fdiv_logic", "ref_pfd", "win_logic"]
    assert len(inputs) == 20


@pytest.mark.parametrize("retime", [0.1e-9, 0.3e-9])
def test_deck_retimes_the_release_on_the_reference(tmp_path, retime):
    text = deck(dict(TYPICAL, retime_delay_s=retime), Run(1e-6), tmp_path / "lib.so", tmp_path,
                tmp_path / "waves.txt")
    source = next(line for line in text.splitlines() if line.startswith("v_ref_retime "))
    assert float(source.split()[5]) == pytest.approx(TREF / 2 + retime, rel=1e-6)
    assert "n_retime_master div_rst ref_retime" in text
    assert "n_retime_slave retime_m ref_retime 0 0 rst_div" in text
    vco = next(line for line in text.splitlines() if line.startswith("n_vco "))
    assert " rst_div " in vco and " div_rst " not in vco
    assert "estimate" not in text.splitlines()[0]


def test_deck_without_a_retiming_delay_fails(tmp_path):
    params = dict(TYPICAL)
    del params["retime_delay_s"]
    with pytest.raises(ValueError, match="retime_delay_s"):
        deck(params, Run(1e-6), tmp_path / "lib.so", tmp_path, tmp_path / "waves.txt")


@pytest.mark.parametrize("retime", [-1e-12, float("nan"), 4e-9])
def test_deck_refuses_a_retiming_delay_that_is_not_one(tmp_path, retime):
    with pytest.raises(ValueError, match="retime_delay_s"):
        deck(dict(TYPICAL, retime_delay_s=retime), Run(1e-6), tmp_path / "lib.so", tmp_path,
             tmp_path / "waves.txt")
