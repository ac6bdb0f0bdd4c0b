from pathlib import Path

import numpy as np
import pytest

from model import logic_loop, loop_deck
from wolquad.measure import MeasureError
from tests.modules import load

loop_bench = load("benches/loop.py", "loop_bench")

VDD = 1.8
TREF = loop_bench.TREF
T = np.arange(0, 3e-6, 0.1e-9)
START = loop_bench.RESET_RELEASE
EXPECTED = {"band": 9, "trim": 16, "icode": 2}


def level(changes, start=0):
    """Logic level from (time, level) changes, with 100 ps ramps."""
    times, values = [0.0], [start * VDD]
    for at, new in changes:
        times += [at, at + 100e-12]
        values += [values[-1], new * VDD]
    return np.interp(T, times, values)


def logic_run(release=835e-9, close=None, lock=((1.7e-6, 1),), cal_err=(), band=9, trim=16,
              icode=2, band_before=15):
    close = release + TREF if close is None else close
    return {
        "time": T,
        "div_rst": level([(6.5e-9, 1), (release, 0)]),
        "pfd_rst": level([(6.5e-9, 1), (close, 0)]),
        "lock": level(list(lock)),
        "cal_err": level(list(cal_err)),
        "band": np.where(T < 40e-9, band_before, band).astype(float),
        "trim": np.full_like(T, trim),
        "icode": np.full_like(T, icode),
    }


def test_logic_events_of_a_clean_close():
    events = loop_bench.logic_events(logic_run(), VDD, EXPECTED)
    assert events["release"] == pytest.approx(835e-9 + 50e-12, abs=1e-12)
    assert events["close"] == pytest.approx(835e-9 + TREF + 50e-12, abs=1e-12)
    assert events["lock"] == pytest.approx(1.7e-6 + 50e-12, abs=1e-12)
    assert events["codes"] == EXPECTED


def test_lock_flag_time_is_the_last_rise():
    data = logic_run(lock=[(1.0e-6, 1), (1.2e-6, 0), (2.5e-6, 1)])
    assert loop_bench.lock_flag_time(T, data["lock"], VDD) == pytest.approx(2.5e-6 + 50e-12, abs=1e-12)


@pytest.mark.parametrize("lock", [(), ((1.7e-6, 1), (2.6e-6, 0))])
def test_lock_flag_that_never_rises_or_falls_again_fails(lock):
    with pytest.raises(MeasureError, match="lock flag"):
        loop_bench.logic_events(logic_run(lock=lock), VDD, EXPECTED)


def test_lock_flag_garbled_fails():
    data = logic_run()
    data["lock"][100] = np.nan
    with pytest.raises(MeasureError):
        loop_bench.lock_flag_time(T, data["lock"], VDD)


@pytest.mark.parametrize("close", [800e-9, 835e-9 + 0.4 * TREF, 835e-9 + 1.6 * TREF])
def test_detector_released_before_the_retimed_release_or_late_fails(close):
    with pytest.raises(MeasureError, match="pfd_rst"):
        loop_bench.logic_events(logic_run(close=close), VDD, EXPECTED)


def test_two_releases_or_none_fail():
    data = logic_run()
    data["div_rst"] = level([(6.5e-9, 1), (400e-9, 0), (500e-9, 1), (835e-9, 0)])
    with pytest.raises(MeasureError, match="falls 2 times"):
        loop_bench.logic_events(data, VDD, EXPECTED)
    data["div_rst"] = level([(6.5e-9, 1)])
    with pytest.raises(MeasureError, match="div_rst"):
        loop_bench.logic_events(data, VDD, EXPECTED)


@pytest.mark.parametrize("codes", [{"band": 8}, {"trim": 17}, {"icode": 3}, {"band_before": 9, "band": 15}])
def test_codes_other_than_the_forced_ones_fail(codes):
    with pytest.raises(MeasureError, match="codes"):
        loop_bench.logic_events(logic_run(**codes), VDD, EXPECTED)


def test_calibration_error_fails():
    with pytest.raises(MeasureError, match="cal_err"):
        loop_bench.logic_events(logic_run(cal_err=[(2.0e-6, 1)]), VDD, EXPECTED)


def test_registers_are_written_after_reset_in_order_with_the_enable_last():
    writes = loop_bench.register_writes(9)
    assert [register for _, register, _ in writes] == ["force_band", "force_trim", "force_icode", "force"]
    assert [value for _, _, value in writes] == [9, loop_bench.TRIM_CODE, loop_bench.ICODE, 7]
    times = [at for at, _, _ in writes]
    assert np.all(np.diff(times) > 1.9 * TREF)
    assert times[0] > loop_bench.RESET_RELEASE
    # every write is taken before the shortest start sequence ends (16 cycles)
    assert times[-1] < 10 * TREF


def test_band_table_holds_the_fitted_curve_in_the_locked_band():
    fit = (0.64, 2.5e9, 68e6, -20e6)
    card = loop_bench.band_table(fit, 9)
    assert card["fmid9"] == pytest.approx(2.5e9 + 68e6 * 0.21 - 20e6 * 0.21 ** 2)
    assert card["flo9"] == pytest.approx(2.5e9 - 68e6 * 0.24 - 20e6 * 0.24 ** 2)
    assert card["fhi8"] == pytest.approx(card["fhi9"] - loop_bench.BAND_SPACING)
    assert card["flo15"] > card["flo0"]
    assert len(card) == 48


def test_band_table_refuses_a_falling_curve():
    with pytest.raises(MeasureError):
        loop_bench.band_table((0.64, 2.5e9, -68e6, 0.0), 9)


def logic_deck(**overrides):
    arguments = dict(supply=VDD, band=9, icode=2,
                     oscillator={"fmid9": 2.5e9, "latency": 1.5e-9, "n_div": 32},
                     vtune=0.64, ref_delay=TREF / 2, pfd_release=None, stop=3e-6,
                     output=Path("/tmp/wave.txt"),
                     logic={"library": loop_bench.LIBRARY, "reset_release": TREF,
                            "writes": loop_bench.register_writes(9)})
    arguments.update(overrides)
    return loop_deck.phase_loop(["bias", "pfd", "cp", "lpf"], netlist="cells.spice",
                                header="header.spice", **arguments)


@pytest.fixture
def library(tmp_path):
    path = tmp_path / "ctrl.so"
    path.write_bytes(b"")
    return path


def test_logic_deck_lets_the_logic_drive_codes_enables_and_resets(library):
    text = logic_deck(logic={"library": library, "reset_release": TREF,
                             "writes": loop_bench.register_writes(9)})
    lines = text.splitlines()
    for node in loop_deck.LOGIC_DRIVEN + ("pfd_rst", "div_rst"):
        assert not any(line.startswith(f"v_{node} ") for line in lines), node
    assert "v_en en 0 1.8" in lines and "v_vpre vpre 0 0.0" in lines and "v_vpsel vpsel 0 0.0" in lines

    bridge_in = next(line for line in lines if line.startswith("a_in "))
    bridge_out = next(line for line in lines if line.startswith("a_out "))
    inputs = bridge_in.split("[")[1].split("]")[0].split()
    outputs = bridge_out.split("[")[2].split("]")[0].split()
    assert len(inputs) == len(logic_loop.INPUTS) and len(outputs) == len(logic_loop.OUTPUTS)
    assert inputs[:7] == ["ref", "rst_n", "standby", "fdiv_logic", "ref_late", "win_logic", "iq_cmp"]
    assert "vpre_logic" in outputs and "vpsel_logic" in outputs and "vpre" not in outputs
    assert {"div_rst", "pfd_rst", "cp_en", "vco_en", "lock", "b0", "icode2"} <= set(outputs)

    oscillator = next(line for line in lines if line.startswith("nosc "))
    assert oscillator.split()[1:12] == ["fdiv", "fdiv_logic", "win_logic", "vtune", "b0", "b1",
                                        "b2", "b3", "vco_en", "divider_reset", "skew"]
    reset = next(line for line in lines if line.startswith("ndivider_reset "))
    assert reset.split()[1:5] == ["rst_div", "divider_hold", "vdd", "divider_reset"]
    detector = next(line for line in lines if line.startswith("xpfd "))
    assert detector.split()[8:11] == ["div_rst", "rst_div", "ref_late"]
    hold = next(line for line in lines if line.startswith("v_divider_hold "))
    assert f"{TREF:.6e} 1.8 " in hold and hold.endswith(" 0)")
    assert "wq_phase_vco" in text and "latency=1.5e-09" in text
    assert "ncompare" not in text
    assert ".option xtrtol=7" in lines and "xtrtol" not in loop_deck.phase_loop(
        [], supply=VDD, band=9, icode=2, oscillator={"f9": 2.5e9}, vtune=0.64, ref_delay=TREF / 2,
        pfd_release=70e-9, stop=1e-6, output=Path("/tmp/wave.txt"))
    assert f'simulation="{library}"' in text
    assert "wrdata /tmp/wave.txt ref_late fdiv vtune lock cal_err div_rst pfd_rst" in text
    assert "let band = (v(b0) * 1 + v(b1) * 2 + v(b2) * 4 + v(b3) * 8) / 1.8" in text


def test_logic_deck_bus_times_only_increase(library):
    text = logic_deck(logic={"library": library, "reset_release": TREF,
                             "writes": loop_bench.register_writes(9)})
    for line in text.splitlines():
        if line.startswith(("v_addr", "v_wdata", "v_we", "v_rst_n")):
            values = [float(x) for x in line.split("pwl(")[1].rstrip(")").split()]
            assert np.all(np.diff(values[0::2]) > 0), line


def test_logic_deck_refuses_a_missing_library(tmp_path):
    with pytest.raises(FileNotFoundError):
        logic_deck(logic={"library": tmp_path / "none.so", "reset_release": TREF, "writes": []})


def test_reset_spans_the_first_logic_clock_edge():
    first_edge = TREF / 2
    assert first_edge < loop_bench.RESET_RELEASE < first_edge + TREF
