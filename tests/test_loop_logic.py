import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model import logic_loop
from wolquad.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_bench)

VDD = 1.8
TREF = loop_bench.TREF
T = np.arange(0, 1.6e-6, 0.1e-9)


def level(changes, start=0):
    """Logic level from (time, level) changes, with 100 ps ramps."""
    times, values = [0.0], [start * VDD]
    for at, new in changes:
        times += [at, at + 100e-12]
        values += [values[-1], new * VDD]
    return np.interp(T, times, values)


def logic_run(release=210e-9, close=None, lock=((1.06e-6, 1),), cal_err=(), band=9, trim=16,
              icode=2, band_before=15):
    close = release + TREF / 2 if close is None else close
    return {
        "time": T,
        "div_rst": level([(release, 0)], start=1),
        "pfd_rst": level([(close, 0)], start=1),
        "vpre": level([(release, 0)], start=1),
        "lock": level(list(lock)),
        "cal_err": level(list(cal_err)),
        "band": np.where(T < 20e-9, band_before, band).astype(float),
        "trim": np.full_like(T, trim),
        "icode": np.full_like(T, icode),
    }


def test_lock_flag_time_of_a_clean_rise():
    data = logic_run()
    assert loop_bench.lock_flag_time(T, data["lock"], VDD) == pytest.approx(1.06e-6 + 50e-12, abs=1e-12)


def test_lock_flag_time_is_the_last_rise():
    data = logic_run(lock=[(0.5e-6, 1), (0.6e-6, 0), (1.2e-6, 1)])
    assert loop_bench.lock_flag_time(T, data["lock"], VDD) == pytest.approx(1.2e-6 + 50e-12, abs=1e-12)


@pytest.mark.parametrize("lock", [(), ((0.9e-6, 1), (1.3e-6, 0))])
def test_lock_flag_that_never_rises_or_falls_again_fails(lock):
    data = logic_run(lock=lock)
    with pytest.raises(MeasureError):
        loop_bench.lock_flag_time(T, data["lock"], VDD)


def test_lock_flag_garbled_fails():
    data = logic_run()
    data["lock"][100] = np.nan
    with pytest.raises(MeasureError):
        loop_bench.lock_flag_time(T, data["lock"], VDD)


def test_logic_figures_of_a_clean_close():
    values = loop_bench.logic_figures(logic_run(), VDD, 9)
    start = loop_bench.RESET_RELEASE
    assert values["release_us"] == pytest.approx((210e-9 + 50e-12 - start) * 1e6, abs=1e-6)
    assert values["close_us"] == pytest.approx((210e-9 + TREF / 2 + 50e-12 - start) * 1e6, abs=1e-6)
    assert values["lock_flag_us"] == pytest.approx((1.06e-6 + 50e-12 - start) * 1e6, abs=1e-6)
    assert values["close_us"] > values["release_us"]


def test_detector_released_before_the_dividers_fails():
    with pytest.raises(MeasureError, match="pfd_rst"):
        loop_bench.logic_figures(logic_run(close=200e-9), VDD, 9)


def test_two_releases_fail():
    data = logic_run()
    data["div_rst"] = level([(100e-9, 0), (150e-9, 1), (210e-9, 0)], start=1)
    with pytest.raises(MeasureError, match="falls 2 times"):
        loop_bench.logic_figures(data, VDD, 9)


def test_no_release_fails():
    data = logic_run()
    data["div_rst"] = np.full_like(T, VDD)
    with pytest.raises(MeasureError, match="div_rst"):
        loop_bench.logic_figures(data, VDD, 9)


@pytest.mark.parametrize("codes", [{"band": 8}, {"trim": 17}, {"icode": 3}, {"band_before": 9, "band": 15}])
def test_codes_other_than_the_forced_ones_fail(codes):
    with pytest.raises(MeasureError, match="codes"):
        loop_bench.logic_figures(logic_run(**codes), VDD, 9)


def test_calibration_error_fails():
    with pytest.raises(MeasureError, match="cal_err"):
        loop_bench.logic_figures(logic_run(cal_err=[(0.8e-6, 1)]), VDD, 9)


def test_registers_are_written_after_reset_in_order_with_the_enable_last():
    writes = loop_bench.register_writes(9)
    assert [register for _, register, _ in writes] == ["force_band", "force_trim", "force_icode", "force"]
    assert [value for _, _, value in writes] == [9, loop_bench.TRIM_CODE, loop_bench.ICODE, 7]
    times = [at for at, _, _ in writes]
    assert np.all(np.diff(times) > 1.9 * TREF)
    assert times[0] > loop_bench.RESET_RELEASE
    # every write is taken before the start sequence ends (16 cycles)
    assert times[-1] < 10 * TREF


def test_register_bus_times_only_increase():
    lines = loop_bench.logic_lines(VDD, 9, 1e-6)
    for line in lines:
        if line.startswith(("v_addr", "v_wdata", "v_we")):
            values = [float(x) for x in line.split("pwl(")[1].rstrip(")").split()]
            assert np.all(np.diff(values[0::2]) > 0), line


def test_logic_lines_map_the_vectors_to_the_pll():
    lines = loop_bench.logic_lines(VDD, 9, 1e-6)
    bridge_in = next(line for line in lines if line.startswith("a_in "))
    bridge_out = next(line for line in lines if line.startswith("a_out "))
    inputs = bridge_in.split("[")[1].split("]")[0].split()
    outputs = bridge_out.split("[")[2].split("]")[0].split()
    assert len(inputs) == len(logic_loop.INPUTS) and len(outputs) == len(logic_loop.OUTPUTS)
    assert inputs[:5] == ["ref_logic", "rst_n", "standby", "fdiv", "win"]
    assert outputs[outputs.index("div_rst") + 2:outputs.index("div_rst") + 4] == ["vpre_logic", "vpsel_logic"]
    assert "vpre" not in outputs and "vpsel" not in outputs
    assert "v_vpre vpre 0 0" in lines and "v_vpsel vpsel 0 0" in lines
    clock = next(line for line in lines if line.startswith("v_ref_logic_source"))
    delay = float(clock.split("pulse(")[1].split()[2])
    assert delay == pytest.approx(TREF / 2 + loop_bench.LOGIC_CLOCK_DELAY, abs=1e-15)


def test_reset_spans_the_first_logic_clock_edge_and_the_kick_follows_it():
    first_edge = TREF / 2 + loop_bench.LOGIC_CLOCK_DELAY
    assert first_edge < loop_bench.RESET_RELEASE < first_edge + TREF
    lines = loop_bench.logic_lines(VDD, 9, 1e-6)
    kick = next(line for line in lines if line.startswith("i_kick_i_enable"))
    assert float(kick.split("pulse(")[1].split()[2]) > first_edge + 0.5e-9
