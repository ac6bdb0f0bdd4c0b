import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "coupling"

spec = importlib.util.spec_from_file_location("coupling_sweep", ROOT / "scripts" / "coupling_sweep.py")
coupling_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(coupling_sweep)

F = 2.5e9


def tanks(lag_deg, i_peak=0.8, q_peak=0.6, stop=8e-9, step=2e-12, harmonic=0.1):
    t = np.arange(0, stop, step)
    phase = 2 * np.pi * F * t
    i_diff = i_peak * (np.sin(phase) + harmonic * np.sin(3 * phase))
    q_diff = q_peak * (np.sin(phase - math.radians(lag_deg)) + harmonic * np.sin(3 * phase))
    return t, i_diff, q_diff


@pytest.mark.parametrize("lag", [90.0, 83.5, -90.0])
def test_q_lag_known(lag):
    t, i_diff, q_diff = tanks(lag)
    reading = coupling_sweep.q_lag_deg(t, i_diff, q_diff)
    assert reading["lag"] == pytest.approx(lag, abs=0.05)
    assert reading["frequency"] == pytest.approx(F, rel=1e-4)
    assert reading["swing_i"] == pytest.approx(0.8, rel=1e-3)
    assert reading["swing_q"] == pytest.approx(0.6, rel=1e-3)


def test_q_lag_swapped_tanks():
    t, i_diff, q_diff = tanks(80.0)
    assert coupling_sweep.q_lag_deg(t, q_diff, i_diff)["lag"] == pytest.approx(-80.0, abs=0.05)


def test_settled_lag_and_drift():
    t, i_diff, q_diff = tanks(85.0, stop=16e-9)
    reading = coupling_sweep.settled_lag(t, i_diff, q_diff, 2e-9, 16e-9)
    assert reading["lag"] == pytest.approx(85.0, abs=0.05)
    assert abs(reading["drift"]) < 0.01

    # Q's phase still moving by a degree over the window
    phase = 2 * np.pi * F * t
    moving = 0.6 * np.sin(phase - np.radians(85.0 + 1.0 * t / 16e-9))
    with pytest.raises(coupling_sweep.SweepError):
        coupling_sweep.settled_lag(t, i_diff, moving, 2e-9, 16e-9)


def test_no_oscillation_fails():
    t = np.arange(0, 8e-9, 2e-12)
    with pytest.raises(coupling_sweep.SweepError):
        coupling_sweep.q_lag_deg(t, np.full_like(t, 0.1), np.full_like(t, 0.1))


def test_no_q_fundamental_fails():
    t, i_diff, _ = tanks(90.0)
    with pytest.raises(coupling_sweep.SweepError):
        coupling_sweep.q_lag_deg(t, i_diff, 1e-4 * i_diff)


@pytest.mark.parametrize("garble", ["nan", "reversed", "length"])
def test_garbled_waveform_fails(garble):
    t, i_diff, q_diff = tanks(90.0)
    if garble == "nan":
        q_diff[100] = np.nan
    elif garble == "reversed":
        t = t[::-1].copy()
    else:
        q_diff = q_diff[:-1]
    with pytest.raises(coupling_sweep.SweepError):
        coupling_sweep.q_lag_deg(t, i_diff, q_diff)


def test_mismatch_mim():
    # 4 nH at 2.5 GHz is 1.013 pF differential: 1 % is 20.3 fF a side, 3.03 um at 2 fF/um^2
    assert coupling_sweep.mismatch_mim_um(0.01) == pytest.approx(3.033, abs=0.002)
    assert coupling_sweep.mismatch_mim_um(0.04) == pytest.approx(6.216, abs=0.002)


def test_patch_at_design_ratio_changes_nothing():
    text = (CASES / "array_coupling.spice").read_text()
    assert coupling_sweep.patch_array(text, 66 / 96) == text


def test_patch_scales_coupling_only():
    text = (CASES / "array_coupling.spice").read_text()
    patched = {line.split()[0]: line for line in
               coupling_sweep.patch_array(text, 0.3).splitlines() if line.startswith("xm_")}
    assert " m=29 " in patched["xm_ict"] and " m=29 " in patched["xm_qct"]
    factor = 29 / 66
    assert f"w={5 * factor:.6g} " in patched["xm_icp"]
    assert f"ad={1.06667 * factor:.6g} " in patched["xm_icn"]
    assert f"w={4 * factor:.6g} " in patched["xm_qcen"]
    assert " m=6 " in patched["xm_ikn"]
    assert patched["xm_ib0"].endswith("w=5 m=3 ad=1.06667 as=1.06667 pd=7.09333 ps=7.09333")


def test_patch_missing_device_fails():
    text = (CASES / "array_coupling.spice").read_text()
    without = "\n".join(line for line in text.splitlines() if not line.startswith("xm_qkn"))
    with pytest.raises(coupling_sweep.SweepError):
        coupling_sweep.patch_array(without, 0.5)
    with pytest.raises(coupling_sweep.SweepError):
        coupling_sweep.patch_array(text.replace("m=66", "m=64", 1), 0.5)
    with pytest.raises(coupling_sweep.SweepError):
        coupling_sweep.coupling_units(0.001)


def test_table_marks_failed_points():
    reading = {"lag": 84.0, "frequency": 2.5e9, "swing_i": 0.7, "swing_q": 0.7, "drift": 0.0}
    detuned = {**reading, "lag": 96.5}
    good = {"ratio": 66 / 96, "units": 66, "phase": {"xa": reading, "xb": detuned, "power": 0.0106},
            "noise": {"pn": [-115.07, -126.4], "pn_coupling": -116.65, "fom": -172.76}}
    bad = {"ratio": 0.3, "units": 29, "phase": {"xa": reading, "xb": detuned, "power": 0.0083},
           "noise_error": "the phase fits leave 1.1 mrad against steps of 11 mrad rms"}
    rows = coupling_sweep.table_rows([good, bad])
    assert rows[0].startswith("| 0.30 (29 units) |") and rows[0].endswith(
        "| not estimated | not estimated | not estimated | not estimated |")
    assert rows[1] == ("| 0.69 (66 units), design | 2.5000 | 0.700 | -6.00 | +6.50 | +12.50 | 10.60 "
                       "| -115.1 | -126.4 | -116.7 | 172.8 |")
    assert coupling_sweep.failure_notes([good, bad]) == [
        "At 0.30 the phase-noise estimate failed: the phase fits leave 1.1 mrad against steps of "
        "11 mrad rms."]
