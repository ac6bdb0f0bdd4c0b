import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import cold_lock  # noqa: E402


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="cold_lock"):
        cold_lock.main(["--params", str(tmp_path / "none.json"), "--folder", str(tmp_path)])


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text("{ not json")
    with pytest.raises(SystemExit, match="cold_lock"):
        cold_lock.main(["--params", str(path), "--folder", str(tmp_path)])


def test_parameters_without_a_band_table_fail(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps({"fref_hz": 78.125e6}))
    with pytest.raises(SystemExit, match="cold_lock"):
        cold_lock.main(["--params", str(path), "--folder", str(tmp_path)])
