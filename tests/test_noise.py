import math
from pathlib import Path

import numpy as np
import pytest

from model import fit, netlist, noise
from tests.modules import load

plot_phase_noise = load("scripts/plot_phase_noise.py", "plot_phase_noise")

ROOT = Path(__file__).resolve().parent.parent
PARAMS = fit.load_params(ROOT / "model" / "params_tt.json")
F0 = noise.F0
PERIOD = 1 / F0


# integration

def test_flat_phase_noise_integrates_to_its_level_times_the_band():
    f = np.geomspace(1e3, 1e8, 50)
    s_phi = np.full_like(f, 2e-10)  # -100 dBc/Hz
    expected = math.sqrt(2e-10 * (39e6 - 10e3)) / (2 * math.pi * 2.5e9)
    assert noise.rms_jitter_s(f, s_phi) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(5.62e-12, rel=1e-3)


def test_a_slope_of_20_db_a_decade_integrates_exactly():
    f = np.geomspace(1e3, 1e8, 11)
    s_phi = 1e2 / f ** 2
    variance = 1e2 * (1 / 10e3 - 1 / 39e6)
    assert noise.rms_jitter_s(f, s_phi) == pytest.approx(
        math.sqrt(variance) / (2 * math.pi * F0), rel=1e-4)


def test_dbc_is_half_the_single_sided_phase_noise():
    assert noise.dbc_per_hz(2e-10) == pytest.approx(-100)


@pytest.mark.parametrize("f, s_phi", [
    (np.geomspace(2e4, 1e8, 10), np.ones(10)),          # starts above the band
    (np.geomspace(1e3, 1e7, 10), np.ones(10)),          # stops below it
    (np.geomspace(1e3, 1e8, 10), -np.ones(10)),
    (np.geomspace(1e3, 1e8, 10), np.r_[np.ones(9), np.nan]),
    (np.geomspace(1e3, 1e8, 10)[::-1], np.ones(10)),
    (np.geomspace(1e3, 1e8, 10), np.ones(9)),
])
def test_integration_refuses_a_short_negative_or_garbled_spectrum(f, s_phi):
    with pytest.raises(noise.NoiseError):
        noise.rms_jitter_s(f, s_phi)


def test_edge_jitter_new_every_cycle_holds_its_variance_up_to_half_the_reference():
    sigma = 2e-12
    density = noise.edge_phase_noise(sigma, np.array([1e6]))[0]
    assert density * fit.FREF / 2 == pytest.approx((2 * math.pi * fit.FREF * sigma) ** 2)


# transfer functions

def test_reference_side_gain_is_n_in_band_and_falls_off_above():
    n = PARAMS["n_div"]
    assert abs(noise.reference_gain(10e3, PARAMS)) == pytest.approx(n, rel=1e-3)
    assert abs(noise.reference_gain(30e6, PARAMS)) < 0.05 * n
    assert abs(noise.pump_gain(10e3, PARAMS)) == pytest.approx(
        2 * math.pi * n / PARAMS["icp_a"], rel=1e-3)


def test_oscillator_gain_is_one_above_the_bandwidth_and_nothing_in_band():
    assert abs(noise.oscillator_gain(39e6, PARAMS)) == pytest.approx(1, abs=0.02)
    assert abs(noise.oscillator_gain(10e3, PARAMS)) < 1e-3


def test_vtune_noise_reaches_the_phase_through_kvco_above_the_bandwidth():
    f = 39e6
    assert abs(noise.vtune_gain(f, PARAMS)) == pytest.approx(PARAMS["kvco_hz_per_v"] / f, rel=0.02)
    assert abs(noise.vtune_gain(10e3, PARAMS)) < 0.01 * PARAMS["kvco_hz_per_v"] / 10e3


# charge kicks

def tanks(steps, kicks, drift=0.0, tail=0.0, stop=None, step=2e-12):
    """I and Q of a pair whose phase jumps at each kick, with a slow drift of its frequency and
    a part of each jump that comes in over 0.8 ns."""
    stop = stop or kicks[-1] + 6 * PERIOD
    t = np.arange(0, stop, step)
    phase = drift * (t / 1e-8) ** 2
    for kick, size in zip(kicks, steps):
        after = t > kick
        phase = phase + size * after * (1 - tail * np.exp(-(t - kick) / 0.8e-9))
    carrier = 2 * math.pi * F0 * t + phase
    return t, 0.7 * np.sin(carrier), 0.7 * np.sin(carrier - math.pi / 2)


KICKS = 4e-9 + np.arange(6) * (6 + 1 / 6) * PERIOD
STEPS = np.array([0.012, -0.004, 0.007, -0.011, 0.0, 0.009])


def test_kick_steps_read_known_steps_of_either_sign():
    t, i, q = tanks(STEPS, KICKS, drift=0.03)
    steps, residual = noise.kick_steps(noise.tank_phases(t, i, q, PERIOD), KICKS, 4 * PERIOD,
                                       1.5e-9)
    assert steps == pytest.approx(STEPS, abs=2e-5)
    assert residual < 1e-4


def test_kick_steps_keep_most_of_a_step_that_settles_after_the_kick():
    t, i, q = tanks(STEPS, KICKS, drift=0.03, tail=0.1)
    steps, _ = noise.kick_steps(noise.tank_phases(t, i, q, PERIOD), KICKS, 4 * PERIOD, 1.5e-9)
    assert steps == pytest.approx(STEPS, abs=0.03 * 0.012)


def test_a_kick_pair_counts_once_for_each_tank():
    assert noise.tank_sensitivity([0.012, -0.006], 10e-15) == pytest.approx([6e11, -3e11])


def test_phase_of_the_i_tank_starts_at_its_rising_crossing():
    t, i, _ = tanks([0.0], [1e-9], stop=3e-9)
    rise = 2 * PERIOD
    moments = rise + np.array([0.1, 0.25, 0.5]) * PERIOD
    assert noise.phase_of(t, i, moments) == pytest.approx(
        [0.2 * math.pi, 0.5 * math.pi, math.pi], abs=2e-3)


def test_amplitude_recovery_reads_the_swing_s_time_constant():
    t = np.arange(0, 14e-9, 2e-12)
    swing = np.full_like(t, 0.7)
    kicks = np.array([4e-9, 8e-9])
    swing += 0.01 * np.exp(-(t - kicks[0]) / 0.6e-9) * (t > kicks[0])
    swing -= 0.004 * np.exp(-(t - kicks[1]) / 0.6e-9) * (t > kicks[1])
    i = swing * np.sin(2 * math.pi * F0 * t)
    assert noise.amplitude_recovery(t, i, kicks, PERIOD, 6 * PERIOD) == pytest.approx(
        0.6e-9, rel=0.1)


def test_kicks_closer_than_their_settling_are_refused():
    t, i, q = tanks(STEPS, KICKS)
    with pytest.raises(noise.NoiseError):
        noise.kick_steps(noise.tank_phases(t, i, q, PERIOD), KICKS, 7 * PERIOD, 1.5e-9)


# phase noise from the bias points

def bias_point_spectra(devices, points=16):
    f = np.array([1e4, 1e6, 1e8, 1e9, 1e10])
    spectra = []
    for k in range(points):
        entry = {"frequency": f}
        for device, (flicker_at_1hz, white) in devices.items():
            entry[device] = (flicker_at_1hz(k) / f, np.full_like(f, white(k)))
        spectra.append(entry)
    return spectra


def test_white_noise_folds_through_the_sensitivity_s_mean_square():
    theta = 2 * math.pi * np.arange(16) / 16
    s = 5e11 * np.cos(theta)
    spectra = bias_point_spectra({"xa.xvco.xcore_i.xm_p": (lambda k: 0.0, lambda k: 1e-22)})
    f = np.array([1e6])
    groups = noise.vco_phase_noise(s, spectra, np.sin(theta), -np.cos(theta), f)
    expected = 2 * np.mean(s ** 2) * 1e-22 / (2 * math.pi * 1e6) ** 2
    assert groups["pair"][0] == pytest.approx(expected, rel=1e-9)


def test_a_core_tail_s_flicker_cancels_and_a_coupling_tail_s_does_not():
    theta = 2 * math.pi * (np.arange(16) + 0.5) / 16
    s = 5e11 * np.cos(theta)
    flat = {"xa.xvco.xcore_i.xm_tail": (lambda k: 1e-15, lambda k: 0.0),
            "xa.xvco.xarray.xm_ict": (lambda k: 1e-15, lambda k: 0.0)}
    f = np.array([1e5])
    groups = noise.vco_phase_noise(s, bias_point_spectra(flat), np.sin(theta), -np.cos(theta), f)
    assert groups["tail"][0] == pytest.approx(0, abs=1e-30)
    # the coupling pair is driven by Q, so its tail's sign follows cos and meets the sensitivity
    mean = 5e11 * np.mean(np.abs(np.cos(theta))) * math.sqrt(1e-15 / 1e5)
    assert groups["coupling"][0] == pytest.approx(2 * mean ** 2 / (2 * math.pi * 1e5) ** 2,
                                                  rel=1e-9)


def test_a_device_in_no_group_stops_the_budget():
    theta = np.zeros(16)
    spectra = bias_point_spectra({"xa.xvco.xnew.xm_x": (lambda k: 0.0, lambda k: 1e-22)})
    with pytest.raises(noise.NoiseError):
        noise.vco_phase_noise(np.ones(16), spectra, theta, theta, np.array([1e6]))


def test_the_qvco_s_nb_filter_counts_with_the_bias_and_not_as_the_qvco_s_own_noise():
    # its devices reach the tanks through nbf, which the budget takes as "bias on nb"
    for device in ("xa.xvco.xr_nbf", "xa.xvco.xm_nbf", "xa.xvco.xr_nbf.x1"):
        assert noise.group_of(device, noise.VCO_GROUPS, "xa.") == "bias"
    assert noise.group_of("xa.xvco.xcore_i.xm_tail", noise.VCO_GROUPS, "xa.") == "tail"
    theta = np.zeros(16)
    spectra = bias_point_spectra({"xa.xvco.xr_nbf": (lambda k: 0.0, lambda k: 1e-22),
                                  "xa.xvco.xcore_i.xm_p": (lambda k: 0.0, lambda k: 1e-22)})
    groups = noise.vco_phase_noise(np.ones(16), spectra, theta, theta, np.array([1e6]))
    assert set(groups) == {"pair"}
    assert noise.BIAS_NODES["nb"] == "xvco.nbf"


def test_frequency_noise_goes_through_its_gain_squared_over_f_squared():
    f = np.array([1e5, 1e6])
    density = noise.frequency_noise(2e8, f, np.array([1e4, 1e8]), np.array([1e-14, 1e-14]))
    assert density == pytest.approx((2e8) ** 2 * 1e-14 / f ** 2)


# edges

def ramp(t, moment, rise, low=0.0, high=1.8, falling=False):
    level = np.clip((t - moment) / rise + 0.5, 0, 1)
    return low + (high - low) * (1 - level if falling else level)


def test_path_edges_follow_the_chain_and_skip_an_earlier_toggle():
    t = np.arange(0, 3e-9, 1e-12)
    waves = {"a": ramp(t, 1.0e-9, 40e-12),
             # b toggles once before the edge that a causes
             "b": ramp(t, 0.5e-9, 40e-12) * ramp(t, 1.06e-9, 80e-12, falling=True) / 1.8,
             "c": ramp(t, 1.15e-9, 60e-12)}
    edges = noise.path_edges(t, waves, [("a", None), ("b", None), ("c", None)], 1.3e-9)
    assert [moment for moment, _, _ in edges] == pytest.approx([1.0e-9, 1.06e-9, 1.15e-9],
                                                               abs=1e-13)
    assert edges[1][1] == pytest.approx(-1.8 / 80e-12, rel=1e-3)
    assert edges[2][1] == pytest.approx(1.8 / 60e-12, rel=1e-3)


def test_a_path_node_without_an_edge_stops_the_budget():
    t = np.arange(0, 3e-9, 1e-12)
    waves = {"a": ramp(t, 1.0e-9, 40e-12), "b": np.full_like(t, 0.9)}
    with pytest.raises(noise.NoiseError):
        noise.path_edges(t, waves, [("a", None), ("b", None)], 1.3e-9)


def test_edge_sigma_is_the_noise_charge_over_the_edge_over_its_current():
    values = {"edge_i_0": -50e-6, "edge_s_0": 4e-23}
    sigma = noise.edge_sigmas(values, [(1e-9, -1.8 / 60e-12, 1.8)])[0]
    assert sigma == pytest.approx(math.sqrt(4e-23 * 60e-12 / 2) / 50e-6)


def test_an_edge_charged_by_no_current_stops_the_budget():
    with pytest.raises(noise.NoiseError):
        noise.edge_sigmas({"edge_i_0": 0.0, "edge_s_0": 1e-23}, [(1e-9, 1e10, 1.8)])


# simulator output

RAW = """Title: * test
Date: today
Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage^2
\t2\tonoise.m.xa.xvco.xcore_i.xm_p.msky130_fd_pr__nfet_01v8.id\tvoltage^2
\t3\tonoise.m.xa.xvco.xcore_i.xm_p.msky130_fd_pr__nfet_01v8.1overf\tvoltage^2
Values:
 0\t1.0e4
\t3.0e-20
\t1.0e-20
\t2.0e-20

 1\t1.0e5
\t1.2e-20
\t1.0e-20
\t2.0e-21
"""


def test_raw_file_gives_each_device_s_flicker_and_the_rest(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    parts = noise.contributions(noise.read_raw(path))
    flicker, other = parts["xa.xvco.xcore_i.xm_p"]
    assert flicker == pytest.approx([2e-20, 2e-21])
    assert other == pytest.approx([1e-20, 1e-20])


@pytest.mark.parametrize("change", [
    ("1.2e-20", "1.2e-2x"),
    ("No. Points: 2", "No. Points: 3"),
    ("Noise Spectral Density Curves", "Integrated Noise"),
    (".1overf", ".1overq"),
    ("Values:", "Numbers:"),
])
def test_garbled_raw_file_fails(tmp_path, change):
    path = tmp_path / "noise.raw"
    path.write_text(RAW.replace(*change))
    with pytest.raises(noise.NoiseError):
        noise.contributions(noise.read_raw(path))


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "none.raw")


def test_a_value_that_was_not_written_fails(tmp_path):
    path = tmp_path / "values.txt"
    path.write_text("edge_i_0 = -5e-05\nedge_s_0 = \n")
    with pytest.raises(fit.FitError):
        noise.read_values(path, ["edge_i_0", "edge_s_0"])
    with pytest.raises(noise.NoiseError):
        noise.read_values(tmp_path / "none.txt", ["edge_i_0"])


# netlist

NETLIST = """* cells
.subckt inner a b
xm1 a g s 0 sky130_fd_pr__nfet_01v8 L=0.15
+ W=1
r1 s b 1k $ load
.ends
.subckt outer x y
xi x mid inner
c1 mid y 1f
.ends
"""


def test_internal_nodes_are_named_as_ngspice_flattens_them():
    definitions = netlist.subckt_definitions(NETLIST)
    assert netlist.internal_nodes(definitions, "outer", "xa.xo") == [
        "xa.xo.mid", "xa.xo.xi.g", "xa.xo.xi.s"]


def test_an_unknown_element_or_subckt_fails():
    definitions = netlist.subckt_definitions(NETLIST.replace("c1 mid y 1f", "w1 mid y 1f"))
    with pytest.raises(fit.FitError):
        netlist.internal_nodes(definitions, "outer", "xo")
    with pytest.raises(fit.FitError):
        netlist.internal_nodes(definitions, "nokit_cell", "xo")


# spectra file and plot

def result(levels):
    f = np.geomspace(1e4, 39e6, 5)
    spectra = {"frequency": f, "free_running_vco": np.full_like(f, 1e-12)}
    spectra.update({source: np.full_like(f, level) for source, level in levels.items()})
    return {"spectra": spectra}


def test_spectra_file_reads_back_in_dbc(tmp_path):
    levels = dict(zip(noise.SOURCES, [2e-12, 2e-13, 2e-14, 2e-14, 2e-15, 2e-11]))
    path = noise.write_spectra(result(levels), tmp_path / "noise_spectra.csv")
    spectra = noise.read_spectra(path)
    assert spectra["vco_dbc"] == pytest.approx(np.full(5, -120), abs=1e-4)
    assert spectra["total_dbc"][0] == pytest.approx(10 * math.log10(sum(levels.values()) / 2),
                                                    abs=1e-4)


def test_plot_needs_the_run_s_spectra(tmp_path):
    levels = dict(zip(noise.SOURCES, [2e-12] * 6))
    noise.write_spectra(result(levels), tmp_path / "noise_spectra.csv")
    plot_phase_noise.main(tmp_path, tmp_path / "pn.png", "test")
    assert (tmp_path / "pn.png").stat().st_size > 1000
    with pytest.raises(noise.NoiseError):
        plot_phase_noise.main(tmp_path / "none", tmp_path / "pn2.png", "test")
    (tmp_path / "noise_spectra.csv").write_text("frequency_hz,total_dbc\n1e4,-100\n1e5,x\n")
    with pytest.raises(noise.NoiseError):
        plot_phase_noise.main(tmp_path, tmp_path / "pn3.png", "test")


def test_the_bench_says_where_it_leaves_the_budget_out(capsys):
    bench = load("benches/model.py", "model_bench")

    class Corner:
        name = "ff_cold"

    bench.noise_figures(Corner(), None, None, None, None)
    assert "random jitter not estimated at ff_cold" in capsys.readouterr().out
