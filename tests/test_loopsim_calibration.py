import numpy as np
import pytest

from wolquad import loopsim

TARGET = loopsim.TARGET_HZ


def tuning_curve(offset, step, slope, curvature=-10e6):
    """Frequency of a band at vtune: bands `step` apart, a bent curve of `slope` at vmid."""
    def frequency(band, vtune):
        x = vtune - 0.85
        return offset + step * band + slope * x + curvature * x ** 2
    return frequency


@pytest.fixture
def runs(monkeypatch):
    """Fake open-loop runs on a tuning curve; records each deck's name and points."""
    made = []
    state = {}

    def tuning(workdir, header, netlist, vdd, points, name, start=loopsim.SLOW_START):
        made.append((name, list(points)))
        state.setdefault("starts", []).append(start)
        return {point: state["curve"](*point) for point in points}

    monkeypatch.setattr(loopsim, "tuning", tuning)

    def use(curve):
        state["curve"] = curve
        return made
    use.state = state
    return use


def solve(curve, band):
    grid = np.linspace(0.4, 1.3, 90001)
    return float(np.interp(TARGET, curve(band, grid), grid))


def test_search_ends_on_the_highest_band_at_or_below_the_target(runs):
    made = runs(tuning_curve(2.41e9, 25e6, 60e6))
    band, measured = loopsim.band_search(None, None, None, 1.8)
    assert band == 3
    assert sorted(measured) == [2, 3, 4, 8]
    assert [name for name, _ in made] == ["band8", "band4", "band2", "band3"]


def test_calibration_keeps_the_upper_band_that_reaches_down_at_vend(runs):
    curve = tuning_curve(2.41e9, 25e6, 60e6)
    made = runs(curve)
    band, measured = loopsim.band_search(None, None, None, 1.8)
    made.clear()
    lock, at_vend = loopsim.calibration_curve(None, None, None, 1.8, band, measured, 4, 0.45)
    assert lock.band == 4
    assert at_vend == pytest.approx(curve(4, 0.45))
    assert at_vend < TARGET
    assert lock.vtune == pytest.approx(solve(curve, 4), abs=1e-3)
    assert lock.vtune == pytest.approx(0.85 + 3 - np.sqrt(10), abs=1e-3)
    assert [name for name, _ in made] == ["vend", "refine"]
    assert made[0][1] == [(4, 0.45)]
    assert lock.kvco == pytest.approx((curve(4, 0.85) - curve(4, 0.45)) / 0.4)
    assert sorted(lock.points)[0] == 0.45 and 0.85 in lock.points and len(lock.points) == 3
    assert lock.search == measured


def test_calibration_drops_to_the_band_below_when_upper_runs_above_at_vend(runs):
    curve = tuning_curve(2.465e9, 15e6, 20e6, curvature=0.0)
    made = runs(curve)
    band, measured = loopsim.band_search(None, None, None, 1.8)
    assert band == 2
    assert curve(3, 0.45) > TARGET
    made.clear()
    lock, at_vend = loopsim.calibration_curve(None, None, None, 1.8, band, measured, 3, 0.45)
    assert lock.band == 2
    assert at_vend == pytest.approx(curve(3, 0.45))
    assert lock.vtune == pytest.approx(solve(curve, 2), abs=1e-3)
    assert [name for name, _ in made] == ["vend", "slope", "refine"]


def test_calibration_in_the_searched_band_needs_no_vend_run(runs):
    curve = tuning_curve(2.41e9, 25e6, 60e6)
    made = runs(curve)
    band, measured = loopsim.band_search(None, None, None, 1.8)
    made.clear()
    lock, at_vend = loopsim.calibration_curve(None, None, None, 1.8, band, measured, band, 0.45)
    assert at_vend is None
    assert lock.band == band
    assert [name for name, _ in made] == ["slope", "refine"]


def test_lock_curve_is_the_search_and_its_band(runs):
    curve = tuning_curve(2.41e9, 25e6, 60e6)
    runs(curve)
    lock = loopsim.lock_curve(None, None, None, 1.8)
    assert lock.band == 3
    assert lock.vtune == pytest.approx(solve(curve, 3), abs=1e-3)
    assert {0.6, 0.85, 1.1} < set(lock.points) and len(lock.points) == 4
    assert lock.kvco == pytest.approx((curve(3, 1.1) - curve(3, 0.6)) / 0.5)


def test_calibration_refuses_an_upper_band_not_searched(runs):
    runs(tuning_curve(2.41e9, 25e6, 60e6))
    with pytest.raises(SystemExit):
        loopsim.calibration_curve(None, None, None, 1.8, 3, {3: 2.485e9}, 4, 0.45)


def test_calibration_refuses_a_falling_curve(runs):
    curve = tuning_curve(2.41e9, 25e6, -60e6)
    runs(curve)
    measured = {3: curve(3, 0.85), 4: curve(4, 0.85)}
    with pytest.raises(SystemExit):
        loopsim.calibration_curve(None, None, None, 1.8, 3, measured, 4, 0.45)


def test_every_run_of_the_calibration_takes_the_given_start(runs):
    runs(tuning_curve(2.4e9, 20e6, 60e6))
    band, search = loopsim.band_search(None, None, None, 1.8, loopsim.FAST_START)
    loopsim.calibration_curve(None, None, None, 1.8, band, search, band + 1, 0.45,
                              loopsim.FAST_START)
    assert runs.state["starts"] and set(runs.state["starts"]) == {loopsim.FAST_START}


def test_tuning_deck_takes_the_kick_length_and_window(tmp_path, monkeypatch):
    written = {}

    def run(deck, log):
        written["deck"] = deck.read_text()

    def read(path, names, stop):
        t = np.arange(0, stop, 1e-12)
        written["stop"] = stop
        phase = 2 * np.pi * np.where(t < 6e-9, 2.0e9, 2.5e9) * t
        return {"time": t, "xpll.ip": np.sin(phase), "xpll.in": -np.sin(phase)}

    monkeypatch.setattr(loopsim, "run_ngspice", run)
    monkeypatch.setattr(loopsim, "read_run", read)
    result = loopsim.tuning(tmp_path, "h", "n", 1.8, [(9, 0.6)], "fast", loopsim.FAST_START)
    assert "tran 5p 1.4000e-08" in written["deck"]
    assert "pulse(0 0.004 20p" in written["deck"] and "pulse(0 0.004 120p" in written["deck"]
    assert written["stop"] == pytest.approx(14e-9)
    assert result[(9, 0.6)] == pytest.approx(2.5e9, rel=1e-4)
    loopsim.tuning(tmp_path, "h", "n", 1.8, [(9, 0.6)], "slow")
    assert "tran 5p 2.4000e-08" in written["deck"] and "pulse(0 0.0002 20p" in written["deck"]
