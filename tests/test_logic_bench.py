import numpy as np
import pytest

from model.logic_loop import TYPICAL
from tests.modules import load
from tests.signals import square, step

logic_bench = load("benches/logic.py", "logic_bench")

VDD = 1.8
TREF = logic_bench.TREF
STEP = 10e-12
RETIME = TYPICAL["retime_delay_s"]


# closes on synthetic records

def close_record(launch_cycle=80, lead=logic_bench.CP_LEAD, launch_after_fall=0.15e-9,
                 release_delay=RETIME, detector_delay=TREF / 2, dn_pulse=None, cycles=100):
    """Reference rising at whole periods; one close launched after the falling edge of `launch_cycle`."""
    time = np.arange(0, cycles * TREF, STEP)
    launch = (launch_cycle + 0.5) * TREF + launch_after_fall
    release = (launch_cycle + 1) * TREF + release_delay
    start = release + detector_delay
    waves = {
        "time": time,
        "ref": square(time, np.arange(cycles) * TREF),
        "div_rst": step(time, launch, rising=False),
        "rst_div": step(time, release, rising=False),
        "pfd_rst": step(time, start, rising=False),
        "cp_en": step(time, start - lead * TREF),
        "up": np.zeros_like(time),
        "dn": np.zeros_like(time),
    }
    if dn_pulse is not None:
        waves["dn"] = step(time, dn_pulse) - step(time, dn_pulse + 1e-9)
    return waves


def failures_of(waves, count=1):
    failures = []
    logic_bench.check_closes(waves, failures, TYPICAL, count)
    return failures


def test_a_close_in_order_passes():
    assert failures_of(close_record()) == []


@pytest.mark.parametrize("lead", [63, 65, 16])
def test_a_wrong_pump_lead_fails(lead):
    failures = failures_of(close_record(lead=lead))
    assert len(failures) == 1 and "cp_en" in failures[0]


def test_a_detector_a_whole_period_after_the_release_fails():
    failures = failures_of(close_record(detector_delay=TREF))
    assert any("pfd_rst fell" in failure for failure in failures)


def test_a_release_on_the_falling_edge_fails():
    # the release follows the launch at once, as it would without the retiming flop
    failures = failures_of(close_record(release_delay=-TREF / 2 + 0.3e-9))
    assert any("rising reference edge" in failure for failure in failures)


def test_a_launch_on_the_rising_edge_fails():
    failures = failures_of(close_record(launch_after_fall=TREF / 2 - 0.5e-9))
    assert any("launched" in failure for failure in failures)


def test_a_down_pulse_during_the_lead_fails():
    failures = failures_of(close_record(dn_pulse=35 * TREF))
    assert any("dn high" in failure for failure in failures)


def test_a_missing_close_fails():
    waves = close_record()
    waves["pfd_rst"] = np.full_like(waves["time"], VDD)
    assert any("0 closes" in failure for failure in failures_of(waves))


def test_a_garbled_detector_reset_fails():
    waves = close_record()
    waves["pfd_rst"][:] = np.nan
    assert failures_of(waves)


def test_an_extra_close_fails():
    assert any("1 closes, expected 2" in failure for failure in failures_of(close_record(), count=2))


# slide

def uniform_table(low=2.40e9, step=30e6, span=45e6):
    """Bands `step` apart at vmid, `span` from 0.4 to 1.3 V, straight."""
    rows = []
    for band in range(16):
        mid = low + step * band
        rows.append([mid - span / 2, mid, mid + span / 2])
    return rows


def test_expected_band_drops_a_band_that_runs_fast_at_vend():
    params = dict(TYPICAL, band_table_hz=uniform_table(low=2.402e9), vmid_v=0.85, vend_v=0.45)
    # band 4 runs at 2.522 GHz at vmid, 2.502 GHz at vend and 2.4995 GHz at 0.4 V
    assert logic_bench.search_band(params) == 4
    assert logic_bench.expected_band(params) == 3
    lower_vend = dict(params, vend_v=0.40)
    assert logic_bench.expected_band(lower_vend) == 4


def test_expected_band_keeps_a_band_that_reaches_down_at_vend():
    params = dict(TYPICAL, band_table_hz=uniform_table(low=2.395e9), vmid_v=0.85, vend_v=0.45)
    # band 4 runs at 2.515 GHz at vmid and 2.495 GHz at vend
    assert logic_bench.expected_band(params) == 4
    assert logic_bench.expected_band(dict(params, vend_v=0.75)) == 3


def test_slide_covers_one_band_step():
    params = dict(TYPICAL, band_table_hz=uniform_table(), vmid_v=0.85, vend_v=0.45)
    assert logic_bench.slide_shifts(params) == list(range(0, 31))


def test_slide_runs_the_ends_and_two_shifts_each_side_of_a_change():
    # band 4 runs at 2.4795 GHz at vend, so the vend race drops it from +21 MHz on
    params = dict(TYPICAL, band_table_hz=uniform_table(low=2.3795e9), vmid_v=0.85, vend_v=0.45)
    shifts = logic_bench.slide_shifts(params)
    bands = [logic_bench.expected_band(logic_bench.shifted(params, s * 1e6)) for s in shifts]
    change = next(k for k in range(len(shifts) - 1) if bands[k] != bands[k + 1])
    assert shifts[change] == 20
    assert logic_bench.slide_points(params, shifts) == [0, 19, 20, 21, 22, 30]


def test_slide_without_a_change_runs_its_ends_only():
    params = dict(TYPICAL, band_table_hz=uniform_table(low=2.41e9), vmid_v=0.85, vend_v=0.45)
    assert logic_bench.slide_points(params, list(range(0, 8))) == [0, 7]


def test_slide_change_at_the_first_shift_stays_inside_the_slide(monkeypatch):
    params = dict(TYPICAL, band_table_hz=uniform_table(), vmid_v=0.85, vend_v=0.45)
    monkeypatch.setattr(logic_bench, "expected_band",
                        lambda moved: 3 if moved["band_table_hz"][0][1] < 2.4005e9 else 2)
    assert logic_bench.slide_points(params, list(range(0, 31))) == [0, 1, 2, 30]


# corner case file

def test_committed_corners_load_with_their_own_retiming():
    corners = logic_bench.load_corners()
    assert sorted(corners) == sorted(logic_bench.SLIDE_CORNERS)
    document = logic_bench.tomllib.loads(logic_bench.CORNERS.read_text())
    for corner, params in corners.items():
        values = document[corner]
        assert params["ref_replica_s"] == values["ref_replica_s"]
        assert params["retime_delay_s"] == values["retime_delay_s"]
        assert 50e-12 < params["retime_delay_s"] < 300e-12
        assert params["div_latency_s"] == values["div_latency_s"]
        assert params["vend_v"] == values["vend_v"]
        assert params["band_table_hz"][9][1] == pytest.approx(values["band_table_ghz"][9][1] * 1e9)
        assert 0.3 < params["vend_v"] < 0.6 and 0.2e-9 < params["div_latency_s"] < 2e-9


def test_a_missing_case_file_fails(tmp_path):
    with pytest.raises(logic_bench.CaseFileError):
        logic_bench.load_corners(tmp_path / "missing.toml")


def test_a_missing_corner_fails(tmp_path):
    text = logic_bench.CORNERS.read_text()
    path = tmp_path / "corners.toml"
    path.write_text(text.replace("[ss_cold]", "[ss_cool]"))
    with pytest.raises(logic_bench.CaseFileError, match="ss_cold"):
        logic_bench.load_corners(path)


@pytest.mark.parametrize("change", [
    ("div_latency_s", "div_delay_s"),
    ("band_table_ghz = [\n    [", "band_table_ghz = [\n    ["),
])
def test_a_garbled_corner_fails(tmp_path, change):
    text = logic_bench.CORNERS.read_text()
    path = tmp_path / "corners.toml"
    old, new = change
    if old == new:
        # a table one row short
        start = text.index("band_table_ghz = [\n") + len("band_table_ghz = [\n")
        text = text[:start] + text[text.index("\n", start) + 1:]
    else:
        text = text.replace(old, new, 1)
    path.write_text(text)
    with pytest.raises(logic_bench.CaseFileError):
        logic_bench.load_corners(path)


# refresh relocks in standby

def test_refresh_spans_each_wake_to_its_sleep():
    spans, running = logic_bench.refresh_spans(np.array([1.0, 5.0]), np.array([2.7, 6.5]), 10.0)
    assert spans == pytest.approx([1.7, 1.5]) and not running


def test_a_relock_running_at_the_standby_end_has_no_span():
    spans, running = logic_bench.refresh_spans(np.array([1.0, 5.0, 9.0]), np.array([2.7, 6.5]), 10.0)
    assert spans == pytest.approx([1.7, 1.5]) and running


def test_a_refresh_that_never_sleeps_before_the_next_wake_is_endless():
    spans, running = logic_bench.refresh_spans(np.array([1.0, 5.0]), np.array([6.5]), 10.0)
    assert spans[0] == pytest.approx(5.5) and not running
    spans, running = logic_bench.refresh_spans(np.array([1.0, 5.0]), np.array([]), 10.0)
    assert spans == [np.inf] and running
