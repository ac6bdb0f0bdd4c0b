import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cp_corner  # noqa: E402
from cp_corner import BenchError, corner_deck, corner_library, figures  # noqa: E402

DECK = """* title
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../spice/cp.spice
vdd vdd 0 {vdd}
.end
"""


def log_at(temp, body):
    return f"Doing analysis at TEMP = {temp:.6f} and TNOM = 27.000000\n{body}"


# deck rewrite

def test_slow_cold_deck_swaps_library_supply_and_temperature():
    text = corner_deck(DECK, "ss_cold", Path("/run/corner.lib"), Path("/proj/benches"))
    assert "sky130.lib.spice" not in text
    assert ".include /run/corner.lib\n.temp -40" in text
    assert ".param vdd=1.71" in text
    assert ".include /proj/spice/cp.spice" in text


def test_fast_cold_deck_has_high_supply():
    text = corner_deck(DECK, "ff_cold", Path("/run/corner.lib"), Path("/proj/benches"))
    assert ".param vdd=1.89" in text and ".temp -40" in text


def test_deck_without_tt_library_fails():
    with pytest.raises(BenchError):
        corner_deck(DECK.replace(" tt\n", " ss\n"), "tt", Path("c.lib"), Path("."))


def test_deck_with_own_temperature_fails():
    with pytest.raises(BenchError):
        corner_deck(DECK + ".temp 27\n", "tt", Path("c.lib"), Path("."))


def test_unknown_corner_fails():
    with pytest.raises(BenchError):
        corner_library("nokit")


def test_library_takes_corner_resistor_and_capacitor_files():
    hot = corner_library("ss_hot")
    assert "parameters_fet_ss.spice" in hot and "parameters_res_high.spice" in hot
    assert "parameters_cap_high.spice" in hot and "res_high__cap_high.spice" in hot
    cold = corner_library("ff_cold")
    assert "parameters_fet_ff.spice" in cold and "parameters_res_low.spice" in cold
    typical = corner_library("tt")
    assert "parameters_res_nom.spice" in typical and "res_typical__cap_typical.spice" in typical


def test_library_without_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BenchError):
        corner_library("tt")


def test_process_library_names_the_given_kit():
    text = cp_corner.process_library("ff", "high", "low", Path("/kit"))
    assert ".include /kit/continuous/parameters_fet_ff.spice" in text
    assert "parameters_res_high.spice" in text and "res_high__cap_low.spice" in text


# figures from the log

def test_figures_are_read_by_name():
    found = figures(log_at(125, "mismatch_max_pct = 3.05\ndroop = -2e-3\n"), 125)
    assert found == {"mismatch_max_pct": 3.05, "droop": -2e-3}


def test_meas_lines_with_extra_fields_are_not_figures():
    found = figures(log_at(27, "q = 1e-15 from= 1e-8 to= 2e-8\nkept = 2\n"), 27)
    assert found == {"kept": 2.0}


def test_failed_measure_fails():
    with pytest.raises(BenchError):
        figures(log_at(27, " meas tran q integ i(vcp) failed!\nkept = 2\n"), 27)


def test_aborted_run_fails():
    with pytest.raises(BenchError):
        figures(log_at(27, "doAnalyses: TRAN:  Timestep too small\nkept = 2\n"), 27)


def test_garbled_figure_fails():
    with pytest.raises(BenchError):
        figures(log_at(27, "mismatch_max_pct = nan%\n"), 27)


def test_empty_figure_fails():
    with pytest.raises(BenchError):
        figures(log_at(27, "mismatch_max_pct = \n"), 27)


def test_no_figures_fails():
    with pytest.raises(BenchError):
        figures(log_at(27, "nothing here\n"), 27)


def test_wrong_temperature_fails():
    with pytest.raises(BenchError):
        figures(log_at(27, "kept = 2\n"), -40)


def test_warnings_do_not_fail():
    found = figures(log_at(27, "Warning: Dynamic gmin stepping failed\nkept = 2\n"), 27)
    assert found == {"kept": 2.0}


def test_command_line_needs_deck_and_corner():
    with pytest.raises(SystemExit):
        cp_corner.main(["cp_corner.py"])


def test_not_a_number_fails():
    with pytest.raises(BenchError):
        figures(log_at(27, "kept = 2\nmismatch_max_pct = nan\n"), 27)


def test_empty_figure_among_others_fails():
    with pytest.raises(BenchError):
        figures(log_at(27, "kept = 2\nmismatch_max_pct = \n"), 27)


def test_empty_table_cell_fails():
    with pytest.raises(BenchError):
        figures(log_at(27, "| 0.4 | vmid | 46.3 |  |\nkept = 2\n"), 27)


def test_resistor_model_cosh_overflow_is_let_through():
    found = figures(log_at(-40, "kept = 2\nError: 1080.48 out of range for cosh\n"), -40)
    assert found == {"kept": 2.0}


def test_other_range_errors_fail():
    with pytest.raises(BenchError):
        figures(log_at(-40, "kept = 2\nError: 2.6e+265, 2 out of range for ^\n"), -40)


# start-up file

STARTUP = """set num_threads=1
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath .. )
"""


def test_start_up_file_points_its_source_path_at_the_root():
    text = cp_corner.startup_file(STARTUP, Path("/proj"))
    assert "setcs sourcepath = ( $sourcepath '/proj' )" in text
    assert "set ngbehavior=hsa" in text and ".." not in text


def test_start_up_file_without_hsa_fails():
    with pytest.raises(BenchError):
        cp_corner.startup_file(STARTUP.replace("hsa", "hs"), Path("/proj"))


def test_start_up_file_without_source_path_fails():
    with pytest.raises(BenchError):
        cp_corner.startup_file("set ngbehavior=hsa\n", Path("/proj"))


def test_benches_start_up_file_matches_signoff():
    lines = (ROOT / "benches" / ".spiceinit").read_text().splitlines()
    for setting in ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                    "set ngbehavior=hsa"):
        assert setting in lines


def test_run_without_hsa_note_fails():
    cp_corner.check_startup("Note: Compatibility modes selected: hs a\n")
    with pytest.raises(BenchError):
        cp_corner.check_startup("Circuit: * title\n")
    with pytest.raises(BenchError):
        cp_corner.check_startup("Note: Compatibility modes selected: hs\n")


def test_supply_and_temperature_override_the_corner():
    text = corner_deck(DECK, "ss_hot", Path("/run/corner.lib"), Path("/proj/benches"), vdd=1.89, temp=-40)
    assert ".param vdd=1.89" in text and ".temp -40" in text
