import json
import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import crossings  # noqa: E402
from crossings import Crossing, Run, judge  # noqa: E402

CASES = Path(__file__).parent / "cases" / "crossings"
TYPICAL = Crossing("tt", "tt", 1.8, 27, "typical", "typical", "")
HOT = Crossing("ff_hot_1v71", "ff", 1.71, 125, "low", "low", "")


def case(bench):
    name = "model_test.log" if bench == "model" else f"{bench}_tt.log"
    return (CASES / name).read_text()


def judged(bench, log, returncode=0, crossing=TYPICAL):
    return judge(Run(bench, "deck", crossing.name), log, returncode, crossing)


def value(run, name):
    return next(figure.value for figure in run.figures if figure.name == name)


def replace(log, old, new):
    assert old in log
    return log.replace(old, new, 1)


# known answers, from the decks' logs at tt

KNOWN = {
    "bias": {"unit_nb_ua": 18.7828, "unit_ipump_ua": 19.9981, "vend_v": 0.454254,
             "icp_r1_mv_per_v": 156.887, "startup_ipump99_ns": 3487.18,
             "restart_ipump99_ns": 2720.74, "off_idd_na": 29.0192},
    "buf": {"duty_out_a_0.5v_pct": 49.6096, "duty_out_b_0.3v_pct": 49.6325,
            "rise_out_a_0.5v_ps": 35.37, "fall_out_a_0.5v_ps": 31.78, "delay_0.3v_ps": 297.34,
            "power_0.5v_mw": 3.07049, "off_supply_na": 8.71146, "tank_load_ff": 14.3932},
    "cp": {"pulse_up_min_ua": 271.357, "pulse_dn_min_ua": 270.759, "mismatch_max_pct": 0.324614,
           "charge_gain_ua": 297.172, "static_up_min_ua": 280.638, "static_dn_min_ua": 279.195},
    "div": {"ratio_d2": 2.00005, "ratio_out": 32, "release_spread_vco_cycles": 0.875005,
            "release_delay_minus_tref_ns": 0.712411, "lowest_amp_v": 0.05,
            "highest_fin_ghz": 7, "p_div2_mw": 2.68199},
    "iqsense": {"diff_m3deg_mv": -31.474, "diff_3deg_mv": 31.442, "supply_ua": 146.248,
                "decision_follows_sign": 1, "slope_mv_per_deg": 10.486, "zero_deg": -0.002699,
                "off_supply_na": 83.6827},
    "lpf": {"z_1mhz_ohm": 13691.8, "zero_khz": 316.597, "pole2_mhz": 5.95962,
            "pole3_mhz": 99.2662, "preset_to_vmid_cycles": 4.32381,
            "preset_to_vend_cycles": 3.30464, "droop_0.4v_mv": 0.0105, "droop_1.3v_mv": -0.008},
    "pfd": {"replica_ps": 832.072, "retime_ps": 121.64, "up_minus_dn_0ps_ps": -116.023,
            "up_minus_dn_grows": 1, "reset_delay_ps": 189.194, "failed_runs": 0},
    "vco": {"f_low_ghz": 2.30904, "f_high_ghz": 2.79692, "q_lag_min_deg": 89.6611,
            "q_lag_max_deg": 89.7733, "swing_min_vpk": 0.759895, "idd_max_ma": 6.3891,
            "idd_off_ua": 13.212178537, "c3_1meg_pf": 0.4940058915},
    "model": {"bw_mhz": 2.91, "pm_deg": 55.9, "spur_dbc": -80.12, "cold_lock_us": 9.402,
              "relock_us": 1.711, "lock_band": 5, "kvco_mhz_per_v": 71.3, "rule_icode": 2},
}


@pytest.mark.parametrize("bench", sorted(KNOWN))
def test_known_answer(bench):
    run = judged(bench, case(bench))
    assert run.status == "works", run.reason
    for name, expected in KNOWN[bench].items():
        assert value(run, name) == pytest.approx(expected, rel=1e-9), name


# Every line that a reader uses must be there: dropping one leaves the run unread. The lines
# listed here are printed by the decks for people and are not read.
UNUSED = {
    "pfd": ("offset  up_ps", "pair skew", "rst released"),
    "div": ("win_rise_ns", "win_fall_ns", "release_phase", "release_spread_ps", "amp_v",
            "fin_ghz"),
    "cp": ("| vcp (V)",),
    "lpf": ("preset to 5 mV",),
    "model": ("search_lock_band", "random jitter", "total_time_s"),
}


@pytest.mark.parametrize("bench", sorted(KNOWN))
def test_each_missing_line_leaves_the_run_unread(bench):
    lines = case(bench).splitlines()
    for k, text in enumerate(lines):
        if text.startswith(("Doing analysis", "Note:")) or text.startswith(UNUSED.get(bench, ())):
            continue
        run = judged(bench, "\n".join(lines[:k] + lines[k + 1:]) + "\n")
        assert run.status == "unread", text
        assert run.reason


@pytest.mark.parametrize("bench, old, new", [
    ("bias", "vend 0.454254", "vend 0.45.4254"),
    ("buf", "duty 49.6096 %", "duty nan %"),
    ("cp", "charge_gain_ua = 297.172", "charge_gain_ua = inf"),
    ("div", "ratio_out = 32", "ratio_out = "),
    ("iqsense", "zero at d = -0.002699 deg", "zero at d = $&dzero deg"),
    ("lpf", "from 0 V to vmid 4.32381", "from 0 V to vmid "),
    ("pfd", "failed runs or meas: 0", "failed runs or meas: none"),
    ("vco", "f_ghz 2.30904", "f_ghz -nan"),
    ("model", "pm_deg = 55.90", "pm_deg = nan"),
])
def test_garbled_figure_is_unread(bench, old, new):
    run = judged(bench, replace(case(bench), old, new))
    assert run.status == "unread"


def test_unread_figure_shows_in_the_table_and_the_rest_are_kept(tmp_path):
    log = replace(case("lpf"), "vmid to vend 3.30464", "vmid to vend ")
    run = judged("lpf", log)
    assert run.status == "unread"
    assert math.isnan(value(run, "preset_to_vend_cycles"))
    assert value(run, "zero_khz") == pytest.approx(316.597)
    table = tmp_path / "table.md"
    crossings.write_table([run], "abc1234", 60, 2, table)
    text = table.read_text()
    assert re.search(r"\| preset_to_vend_cycles \|.*\| unread \|", text)
    assert "| `deck` | tt | abc1234 | unread |" in text


# runs that stopped

@pytest.mark.parametrize("bench", ["bias", "cp", "vco"])
def test_non_zero_exit_is_stopped(bench):
    run = judged(bench, case(bench), returncode=1)
    assert run.status == "stopped"
    assert "exit 1" in run.reason


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-22: trouble with node \"vcp\"",
    "tran simulation(s) aborted",
    "Error on line 12 :",
    "Error: no convergence",
])
def test_simulator_stop_is_stopped_even_with_figures(line):
    run = judged("buf", case("buf") + line + "\n")
    assert run.status == "stopped"
    assert run.reason == line.strip()


def test_wrong_temperature_is_stopped():
    run = judged("buf", case("buf"), crossing=HOT)
    assert run.status == "stopped"
    assert "expected 125" in run.reason


def test_no_analysis_line_is_stopped():
    log = "\n".join(text for text in case("bias").splitlines() if not text.startswith("Doing"))
    assert judged("bias", log).status == "stopped"


def test_resistor_overflow_and_warnings_pass_through():
    log = case("lpf") + ("Error: 6.83044e+238, 2 out of range for ^\n"
                         "Error: 1.2e+03 out of range for cosh\n"
                         "Warning: singular matrix:  check node xlpf.xr3.t2\n")
    assert judged("lpf", log).status == "works"


def test_deck_error_line_fails_the_run():
    log = case("cp") + "Error: a pump current is not positive, the run started from a false state\n"
    run = judged("cp", log)
    assert run.status == "fails"
    assert "false state" in run.reason


def test_failed_measure_fails_the_run():
    log = case("bias") + "Error: measure  su_nb90  when(WHEN) : out of interval\n"
    assert judged("bias", log).status == "fails"


# limits, both sides and in both orders

@pytest.mark.parametrize("duty, status", [("46.9", "fails"), ("47.1", "works"),
                                          ("52.9", "works"), ("53.1", "fails")])
def test_buffer_duty_limit(duty, status):
    log = replace(case("buf"), "amp 0.3 V out_b: duty 49.6325", f"amp 0.3 V out_b: duty {duty}")
    run = judged("buf", log)
    assert run.status == status
    if status == "fails":
        assert run.reason == "duty_out_b_0.3v_pct"


def test_vco_range_picks_the_extremes_in_any_order():
    lines = case("vco").splitlines()
    shuffled = lines[:3] + list(reversed(lines[3:]))
    run = judged("vco", "\n".join(shuffled) + "\n")
    assert value(run, "f_low_ghz") == pytest.approx(2.30904)
    assert value(run, "f_high_ghz") == pytest.approx(2.79692)


@pytest.mark.parametrize("band, frequency, missed", [("0", "2.45", "f_low_ghz"),
                                                     ("(?:8|15)", "2.55", "f_high_ghz")])
def test_vco_range_limits(band, frequency, missed):
    log = re.sub(rf"(band {band} vtune \S+ start \S+ f_ghz) \S+", rf"\1 {frequency}", case("vco"))
    run = judged("vco", log)
    assert run.status == "fails"
    assert run.reason == missed


@pytest.mark.parametrize("old, new, missed", [
    ("q_lag_deg 89.7675", "q_lag_deg -89.7675", "q_lag_min_deg"),
    ("q_lag_deg 89.7733", "q_lag_deg 270.3", "q_lag_max_deg"),
])
def test_vco_order_limits(old, new, missed):
    run = judged("vco", replace(case("vco"), old, new))
    assert run.status == "fails"
    assert run.reason == missed


def test_vco_missing_band_run_is_unread():
    lines = [text for text in case("vco").splitlines() if "band 8 vtune 1.3" not in text]
    run = judged("vco", "\n".join(lines) + "\n")
    assert run.status == "unread"
    assert "15 lines, expected 16" in run.reason


def test_sensor_decision_against_the_sign():
    log = replace(case("iqsense"), "d -1 deg: cmp 3.78099E-07 V", "d -1 deg: cmp 1.8 V")
    run = judged("iqsense", log)
    assert run.status == "fails"
    assert value(run, "decision_follows_sign") == 0


@pytest.mark.parametrize("zero, status", [("-1.6", "fails"), ("1.4", "works"), ("1.6", "fails")])
def test_sensor_offset(zero, status):
    log = replace(case("iqsense"), "zero at d = -0.002699", f"zero at d = {zero}")
    assert judged("iqsense", log).status == status


def test_detector_pulse_difference_must_grow_with_offset():
    # the up - dn figures of -20 and +20 ps swapped, as a detector with swapped inputs shows
    log = replace(case("pfd"), "-20e-12  368.344  504.487  -136.143", "-20e-12  368.344  464.972  -95.8454")
    log = replace(log, "20e-12  369.126  464.972  -95.8454\n", "20e-12  368.344  504.487  -136.143\n")
    run = judged("pfd", log)
    assert run.status == "fails"
    assert "up_minus_dn_grows" in run.reason


@pytest.mark.parametrize("old, new, missed", [
    ("failed runs or meas: 0", "failed runs or meas: 1", "failed_runs"),
    ("to clear: 189.194 ps", "to clear: 110.5 ps", "reset_delay_ps"),
    ("rst_div: 121.64 ps", "rst_div: 1210.4 ps", "retime_ps"),
])
def test_detector_limits(old, new, missed):
    run = judged("pfd", replace(case("pfd"), old, new))
    assert run.status == "fails"
    assert run.reason == missed


@pytest.mark.parametrize("old, new, missed", [
    ("lowest_amp_v = 0.05 ", "lowest_amp_v = none ", "lowest_amp_v"),
    ("highest_fin_ghz = 7 ", "highest_fin_ghz = none ", "highest_fin_ghz"),
    ("highest_fin_ghz = 7 ", "highest_fin_ghz = 2.2 ", "highest_fin_ghz"),
    ("ratio_out = 32", "ratio_out = 16", "ratio_out"),
    ("release_spread_vco_cycles = 0.875005", "release_spread_vco_cycles = 1.2", "release_spread_vco_cycles"),
])
def test_divider_limits(old, new, missed):
    run = judged("div", replace(case("div"), old, new))
    assert run.status == "fails"
    assert run.reason == missed


def test_bias_vend_floor_and_dead_start():
    run = judged("bias", replace(case("bias"), "vend 0.454254", "vend 0.3902"))
    assert run.reason == "vend_v"
    run = judged("bias", replace(case("bias"), "unit_nb_ua 18.7828", "unit_nb_ua 0.0012"))
    assert run.reason == "unit_nb_ua"


def test_pump_negative_current_fails():
    run = judged("cp", replace(case("cp"), "| 1.1 | -234.628 | 288.734 |", "| 1.1 | -234.628 | -1.5 |"))
    assert run.status == "fails"
    assert value(run, "pulse_up_min_ua") == pytest.approx(-1.5)


@pytest.mark.parametrize("old, new, missed", [
    ("pm_deg = 55.90", "pm_deg = 54.80", "pm_deg"),
    ("bw_mhz = 2.910", "bw_mhz = 1.450", "bw_mhz"),
    ("bw_mhz = 2.910", "bw_mhz = 3.050", "bw_mhz"),
    ("spur_dbc = -80.12", "spur_dbc = -39.50", "spur_dbc"),
    ("relock_us = 1.711", "relock_us = 2.010", "relock_us"),
])
def test_model_limits(old, new, missed):
    run = judged("model", replace(case("model"), old, new), crossing=HOT)
    assert run.status == "fails"
    assert run.reason == missed


def test_model_exit_is_stopped():
    run = judged("model", case("model"), returncode=1, crossing=HOT)
    assert run.status == "stopped"


def test_table_keeps_every_run(tmp_path):
    works = judged("div", case("div"))
    fails = judged("div", replace(case("div"), "ratio_out = 32", "ratio_out = 16"))
    fails.crossing = "ss_cold_1v89"
    stopped = Run("div", "deck", "ff_hot_1v71", "stopped", "no end within 1800 s", 1800.0)
    table = tmp_path / "table.md"
    crossings.write_table([works, fails, stopped], "abc1234", 95, 2, table)
    text = table.read_text()
    assert "Generated by `make crossings`" in text
    assert "| `deck` | ff_hot_1v71 | abc1234 | stopped | 1800 | no end within 1800 s |" in text
    assert "| `deck` | ss_cold_1v89 | abc1234 | fails |" in text
    assert re.search(r"\| ratio_out \|.*\| 32 \| 16 \*\*misses\*\* \|  \|", text)
    assert "| result | | | works | fails | stopped |" in text


def test_rejudge_reads_the_logs_and_keeps_runs_without_one(tmp_path):
    log = replace(case("div"), "ratio_out = 32", "ratio_out = 16")
    (tmp_path / "div.log").write_text(replace(log, "TEMP = 27.000000", "TEMP = 125.000000"))
    records = [
        Run("div", "benches/div_tt.sp", "ff_hot_1v71", "works", "", 55.0,
            log=str(tmp_path / "div.log"), returncode=0).record(),
        Run("model", "benches/model.py", "ff_hot_1v71", "stopped", "no end within 2700 s",
            2700.0).record(),
        {"wall_s": 3000.0, "workers": 2, "commit": "abc1234"},
    ]
    (tmp_path / "runs.jsonl").write_text("".join(json.dumps(record) + "\n" for record in records))
    runs, header = crossings.rejudge(tmp_path)
    assert header["commit"] == "abc1234"
    assert [(run.bench, run.status) for run in runs] == [("div", "fails"), ("model", "stopped")]
    assert runs[1].reason == "no end within 2700 s"
    assert runs[1].seconds == 2700.0


def test_divider_sweep_end_is_not_an_error():
    log = replace(case("div"), "highest_fin_ghz = 7 ", "highest_fin_ghz = 6 ")
    log += ("Error: measure  ta  when(WHEN) : out of interval\n"
            "Error: measure  tb  when(WHEN) : out of interval\n")
    assert judged("div", log).status == "works"
    log += "Error: measure  tout3  when(WHEN) : out of interval\n"
    assert judged("div", log).status == "fails"


def test_only_the_divider_may_fail_a_sweep_measure():
    log = case("buf") + "Error: measure  ta  when(WHEN) : out of interval\n"
    assert judged("buf", log).status == "fails"


def test_run_without_the_start_up_file_is_stopped():
    log = replace(case("iqsense"), "Note: Compatibility modes selected: hs a\n", "")
    run = judged("iqsense", log)
    assert run.status == "stopped"
    assert "hsa" in run.reason


def test_time_out_kills_the_whole_process_group(tmp_path):
    marker = tmp_path / "grandchild.pid"
    command = ["bash", "-c", f"sleep 30 & echo $! > {marker}; wait"]
    with pytest.raises(crossings.subprocess.TimeoutExpired):
        crossings.run_group(command, tmp_path, timeout=1)
    pid = int(marker.read_text())
    for _ in range(50):
        if not Path(f"/proc/{pid}").exists() or "Z" in Path(f"/proc/{pid}/stat").read_text().split()[2]:
            break
        crossings.time.sleep(0.1)
    else:
        pytest.fail("the grandchild outlived the time-out")


def write_folder(folder, runs, header):
    folder.mkdir(parents=True, exist_ok=True)
    records = [run.record() for run in runs] + [header]
    (folder / "runs.jsonl").write_text("".join(json.dumps(record) + "\n" for record in records))


def test_only_replaces_one_bench_and_names_each_run(tmp_path):
    (tmp_path / "div.log").write_text(case("div"))
    (tmp_path / "cp_old.log").write_text(replace(case("cp"), "| 270.759 |", "| -6000 |"))
    (tmp_path / "cp_new.log").write_text(case("cp"))
    tt = Crossing("ss_cold_1v89", "tt", 1.8, 27, "typical", "typical", "")
    crossings.BY_NAME["ss_cold_1v89"], saved = tt, crossings.BY_NAME["ss_cold_1v89"]
    try:
        write_folder(tmp_path / "base", [
            Run("div", "benches/div_tt.sp", "ss_cold_1v89", log=str(tmp_path / "div.log"),
                returncode=0),
            Run("cp", "benches/cp_tt.sp", "ss_cold_1v89", log=str(tmp_path / "cp_old.log"),
                returncode=0),
            Run("vco", "benches/vco_tt.sp", "ss_cold_1v89", "stopped", "no end within 1800 s",
                1800.0),
        ], {"wall_s": 3000.0, "workers": 2, "commit": "abc1234"})
        write_folder(tmp_path / "only", [
            Run("cp", "benches/cp_tt.sp", "ss_cold_1v89", seconds=300.0,
                log=str(tmp_path / "cp_new.log"), returncode=0, commit="def5678"),
        ], {"wall_s": 600.0, "workers": 2, "commit": "def5678", "only": "cp",
            "base": str(tmp_path / "base")})
        runs, header = crossings.rejudge(tmp_path / "only")
        assert header["base_header"]["commit"] == "abc1234"
        assert {(run.bench, run.status, run.commit) for run in runs} == {
            ("div", "works", "abc1234"), ("cp", "works", "def5678"),
            ("vco", "stopped", "abc1234")}
        assert crossings.rejudge(tmp_path / "base")[0][1].status == "fails"

        table = tmp_path / "table.md"
        assert crossings.main(["crossings.py", "--rejudge", "--out", str(tmp_path / "only"),
                               "--table", str(table)]) == 1
    finally:
        crossings.BY_NAME["ss_cold_1v89"] = saved
    text = table.read_text()
    assert "from commit abc1234, 2 runs at a time, 50.0 minutes" in text
    assert "The cp rows were run again by `--only cp` from commit def5678" in text
    assert "| `benches/cp_tt.sp` | ss_cold_1v89 | def5678 | works | 300 |" in text
    assert "| `benches/div_tt.sp` | ss_cold_1v89 | abc1234 | works |" in text
    assert "| `benches/vco_tt.sp` | ss_cold_1v89 | abc1234 | stopped | 1800 |" in text
    assert "Bench `benches/cp_tt.sp`, commit def5678." in text
    assert "Bench `benches/div_tt.sp`, commit abc1234." in text


def test_only_needs_a_finished_base(tmp_path):
    with pytest.raises(SystemExit):
        crossings.main(["crossings.py", "--only", "cp", "--out", str(tmp_path / "only")])
    (tmp_path / "base").mkdir()
    (tmp_path / "base" / "runs.jsonl").write_text(
        json.dumps(Run("cp", "benches/cp_tt.sp", "ss_cold_1v89").record()) + "\n")
    with pytest.raises(SystemExit, match="did not end"):
        crossings.main(["crossings.py", "--only", "cp", "--base", str(tmp_path / "base"),
                        "--out", str(tmp_path / "only"), "--table", str(tmp_path / "t.md")])
