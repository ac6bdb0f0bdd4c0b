import pytest

from tests.modules import load

plot_tuning = load("scripts/plot_tuning.py", "plot_tuning")


def frequency(band, vtune):
    return 2.2 + 0.03 * band + 0.05 * (vtune - 0.4)


def line(band, vtune, start, f):
    return f"band {band} vtune {vtune} start {start} f_ghz {f:.6g} lag_deg 88.9 amp_v 0.74"


def log_lines(old_form=False, iahead_first=True):
    lines = []
    for band in range(16):
        lines.append(line(band, 0.85, "qahead", frequency(band, 0.85) + (0.004 if old_form else 0)))
        lines.append("q_lag_deg = 88.9")
        lines.append(line(band, 0.4, "iahead", frequency(band, 0.4)))
        lines.append(line(band, 1.3, "iahead", frequency(band, 1.3)))
        if old_form:
            extra = line(band, 0.85, "iahead", frequency(band, 0.85))
            lines.insert(len(lines) - 4 if iahead_first else len(lines), extra)
    return lines


def write(tmp_path, lines):
    path = tmp_path / "run.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_reads_the_three_points_of_every_band(tmp_path):
    curves = plot_tuning.read_bands(write(tmp_path, log_lines()))
    assert sorted(curves) == list(range(16))
    for band, points in curves.items():
        assert sorted(points) == [0.4, 0.85, 1.3]
        for vtune, f in points.items():
            assert f == pytest.approx(frequency(band, vtune), abs=1e-6)


@pytest.mark.parametrize("iahead_first", [True, False])
def test_old_logs_give_the_i_ahead_start_at_mid_control(tmp_path, iahead_first):
    curves = plot_tuning.read_bands(write(tmp_path, log_lines(True, iahead_first)))
    assert curves[5][0.85] == pytest.approx(frequency(5, 0.85), abs=1e-6)


def test_a_failed_point_fails(tmp_path):
    lines = log_lines()
    lines[lines.index(line(7, 1.3, "iahead", frequency(7, 1.3)))] = \
        "band 7 vtune 1.3 start iahead measurement failed"
    with pytest.raises(SystemExit):
        plot_tuning.read_bands(write(tmp_path, lines))


def test_a_garbled_frequency_fails(tmp_path):
    lines = log_lines()
    lines[lines.index(line(3, 0.4, "iahead", frequency(3, 0.4)))] = \
        "band 3 vtune 0.4 start iahead f_ghz none"
    with pytest.raises(SystemExit):
        plot_tuning.read_bands(write(tmp_path, lines))


def test_a_repeated_point_fails(tmp_path):
    lines = log_lines() + [line(2, 0.4, "iahead", 2.0)]
    with pytest.raises(SystemExit):
        plot_tuning.read_bands(write(tmp_path, lines))


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        plot_tuning.read_bands(tmp_path / "absent.log")
