import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
LIMITS = ROOT / "signoff" / "wolquad.limits.toml"

spec = importlib.util.spec_from_file_location("datasheet_table", ROOT / "scripts" / "datasheet_table.py")
datasheet_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet_table)


def cells_of(csv_name):
    """{row name: [cells in corner order]} of the table made from one case."""
    corners, rows = datasheet_table.read_limits(LIMITS)
    values, units = datasheet_table.read_values((CASES / csv_name).read_text())
    lines = datasheet_table.table(corners, rows, values, units, "a test run")
    cells = {}
    for line in lines[4:]:
        parts = [part.strip() for part in line.strip("|").split("|")]
        name = parts[0].split()[0].strip("`")
        cells[name] = dict(zip(corners, parts[3:3 + len(corners)]))
    return lines, cells


def test_known_answer():
    _, cells = cells_of("known.csv")
    assert cells["lock_typical"]["tt"] == "1.284, met"
    assert cells["lock_typical"]["ss_hot"] == "not held"
    assert cells["lock"]["ff_cold"] == "1.904, met"
    assert cells["lock_ratio"]["tt"] == "31.994, met"
    # 32 would hide how near 31.9952 is to its limit of 31.99
    assert cells["lock_ratio"]["ss_hot"] == "31.995, met"
    assert cells["logic_bench"]["tt"] == "0, met"


def test_max_row_both_sides():
    _, cells = cells_of("known.csv")
    assert cells["lock"]["ss_hot"] == "9.99, met"
    assert cells["lock"]["ss_cold"] == "10.01, not met"


def test_min_row_both_sides():
    _, cells = cells_of("known.csv")
    assert cells["lock_step"]["ss_hot"] == "501, met"
    assert cells["lock_step"]["ss_cold"] == "499, not met"


def test_two_sided_row():
    _, cells = cells_of("known.csv")
    assert cells["bandwidth"]["tt"] == "2.446, met"
    assert cells["bandwidth"]["ss_hot"] == "1.49, not met"
    assert cells["bandwidth"]["ss_cold"] == "3.01, not met"


def test_worst_in_either_order():
    _, cells = cells_of("known.csv")
    # 70 and 95 in both orders: 70 is nearer its limit of 60
    assert cells["iq_order"]["tt"] == "70, met"
    assert cells["iq_order"]["ss_hot"] == "70, met"
    assert cells["iq_order"]["ss_cold"] == "121, not met"


def test_stretch_row_marked():
    lines, cells = cells_of("known.csv")
    assert cells["jitter_stretch"]["ss_cold"] == "1.6, not met"
    assert any(line.startswith("| `jitter_stretch` (stretch) |") for line in lines)


def test_missing_corner_not_measured():
    _, cells = cells_of("known.csv")
    # lock_ratio has no ss_cold; iq_order at ff_cold lacks its 125 C run
    assert cells["lock_ratio"]["ss_cold"] == "not measured"
    assert cells["iq_order"]["ff_cold"] == "not measured"


def test_rows_not_built_not_measured():
    _, cells = cells_of("known.csv")
    for name in ("iq_phase", "duty"):
        assert cells[name]["ss_hot"] == "not measured"
        assert cells[name]["ss_cold"] == "not measured"
    for name in ("setup_slack", "hold_slack", "route_violations"):
        assert cells[name]["tt"] == "not measured"
    assert not any("met" in cell and "not" not in cell
                   for name in ("iq_phase", "duty", "setup_slack", "hold_slack", "route_violations")
                   for cell in cells[name].values())


@pytest.mark.parametrize("case", ["no_header.csv", "short_line.csv", "not_a_number.csv",
                                  "empty_value.csv", "wrong_unit.csv", "unknown_row.csv"])
def test_garbled_input_fails(case):
    corners, rows = datasheet_table.read_limits(LIMITS)
    with pytest.raises(datasheet_table.TableError):
        values, units = datasheet_table.read_values((CASES / case).read_text())
        datasheet_table.table(corners, rows, values, units, "a test run")


def test_writes_between_markers(tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text((CASES / "datasheet.md").read_text())
    status = datasheet_table.main([str(CASES / "known.csv"), "--run", "the test run",
                                   "--doc", str(document), "--limits", str(LIMITS)])
    assert status == 0
    text = document.read_text()
    assert "an old table" not in text
    assert "from the `spec/values.csv` of the test run" in text
    assert text.startswith("# Test datasheet\n\nText before the table.\n")
    assert text.endswith("<!-- end of specification table -->\n\nText after the table.\n")


def test_missing_marker_fails(tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text("# Test datasheet\n\n<!-- specification table: generated, do not edit -->\n")
    status = datasheet_table.main([str(CASES / "known.csv"), "--run", "the test run",
                                   "--doc", str(document), "--limits", str(LIMITS)])
    assert status == 1


def test_missing_file_fails(tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text((CASES / "datasheet.md").read_text())
    status = datasheet_table.main([str(tmp_path / "values.csv"), "--run", "the test run",
                                   "--doc", str(document), "--limits", str(LIMITS)])
    assert status == 1
    assert "an old table" in document.read_text()


def test_mismatch_row_takes_the_worse_end_at_each_corner():
    _, cells = cells_of("mismatch.csv")
    assert cells["duty"]["ss_hot"] == "2.9, met"
    assert cells["duty"]["ss_cold"] == "3.1, not met"
    assert cells["duty"]["tt"] == "not held"
    assert cells["iq_phase"]["ss_hot"] == "not measured"
