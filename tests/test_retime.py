import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from model import fit, retime
from test_model_fit import pulse_train

TREF = 12.8e-9
RISES = 8.4e-9 + TREF * np.arange(3)


def release_pair(delays, edge=40e-12):
    """ref rising at RISES; rst_div high at first and falling delays[k] after rise k + 1."""
    t = np.arange(0, 4 * TREF, 1.3e-12)
    ref = pulse_train(t, RISES, TREF / 2)
    rst_div = np.full_like(t, 1.8)
    falls = [RISES[1] + delays[0]] + ([RISES[2] + delays[1]] if len(delays) > 1 else [])
    rises = [RISES[2] - TREF / 2] if len(falls) > 1 else []
    for fall in falls:
        rst_div -= 1.8 * np.clip((t - fall) / edge + 0.5, 0, 1)
    for rise in rises:
        rst_div += 1.8 * np.clip((t - rise) / edge + 0.5, 0, 1)
    return t, ref, rst_div


# delay between the edges at half supply: pulse_train starts its 20 ps edge at the start time
HALF = 10e-12


def test_known_delay():
    t, ref, rst_div = release_pair([126e-12, 126e-12])
    assert retime.retime_delay(t, ref, rst_div, 0.9) == pytest.approx(126e-12 - HALF, abs=1e-12)


def test_one_release():
    t, ref, rst_div = release_pair([250e-12])
    assert retime.retime_delay(t, ref, rst_div, 0.9) == pytest.approx(250e-12 - HALF, abs=1e-12)


def test_two_delays_apart():
    short = retime.retime_delay(*release_pair([70e-12, 70e-12]), 0.9)
    long = retime.retime_delay(*release_pair([140e-12, 140e-12]), 0.9)
    assert long - short == pytest.approx(70e-12, abs=1e-12)


def test_unequal_releases_refused_in_either_order():
    for delays in ([100e-12, 180e-12], [180e-12, 100e-12]):
        with pytest.raises(fit.FitError, match="moves"):
            retime.retime_delay(*release_pair(delays), 0.9)


def test_inverted_rst_div_refused():
    t, ref, rst_div = release_pair([126e-12])
    with pytest.raises(fit.FitError):
        retime.retime_delay(t, ref, 1.8 - rst_div, 0.9)


def test_swapped_signals_refused():
    t, ref, rst_div = release_pair([126e-12, 126e-12])
    with pytest.raises(fit.FitError):
        retime.retime_delay(t, rst_div, ref, 0.9)


def test_release_on_the_falling_reference_edge_refused():
    # rst_div falls 126 ps after a falling ref edge: over 6 ns after the last rising one
    t, ref, rst_div = release_pair([TREF / 2 + 126e-12])
    with pytest.raises(fit.FitError, match="no rising reference edge"):
        retime.retime_delay(t, ref, rst_div, 0.9)


def test_missing_or_garbled_input_refused():
    t, ref, rst_div = release_pair([126e-12])
    with pytest.raises(fit.FitError):
        retime.retime_delay(t, ref, np.full_like(t, 1.8), 0.9)
    garbled = rst_div.copy()
    garbled[100] = np.nan
    with pytest.raises(fit.FitError):
        retime.retime_delay(t, ref, garbled, 0.9)
    with pytest.raises(fit.FitError):
        retime.retime_delay(t, ref, rst_div[:-5], 0.9)


def pwl_points(text):
    values = [float(x) for x in re.match(r"pwl\((.*)\)$", text).group(1).split()]
    return list(zip(values[::2], values[1::2]))


def test_logic_source_launches_after_each_falling_edge():
    points = pwl_points(retime.logic_source(1.8, period=TREF, launch=0.75e-9,
                                            first_fall=2e-9, releases=2))
    assert points[0] == (0.0, 1.8)
    middles = [(a[0] + b[0]) / 2 for a, b in zip(points[1::2], points[2::2])]
    assert middles == pytest.approx([2.75e-9, 2.75e-9 + TREF, 2.75e-9 + 2 * TREF], abs=1e-15)
    levels = [b[1] for b in points[2::2]]
    assert levels == [0.0, 1.8, 0.0]


def fake_corner(tmp_path):
    return SimpleNamespace(name="tt", header="/h.spice", netlist="/n.spice", vdd=1.8,
                           workdir=Path(tmp_path))


def test_deck_wires_the_interface(tmp_path):
    lines, stop = retime.deck(fake_corner(tmp_path), "retime")
    text = "\n".join(lines)
    assert "xpfd ref fdiv pfd_rst up upb dn dnb rst_logic rst_div ref_late vdd 0 pfd" in text
    assert "xdiv16 d2 rst_div out win out_logic vdd 0 div16_tspc" in text
    assert "set num_threads=1" in text
    # the last release, half a period after the last falling edge, is inside the run
    assert stop > retime.FIRST_FALL + (2 * retime.RELEASES - 2) * TREF + TREF / 2 + 1e-9


def write_run(path, t, ref, rst_div):
    rows = "\n".join(f"{a:.9e} {b:.6e} {c:.6e}" for a, b, c in zip(t, ref, rst_div))
    path.write_text("time ref rst_div\n" + rows + "\n")


def test_measure_retime_reads_its_run(tmp_path, monkeypatch):
    corner = fake_corner(tmp_path)
    _, stop = retime.deck(corner, "retime")

    def fake_run(corner, name, lines, delays=(126e-12, 126e-12)):
        t, ref, rst_div = release_pair(list(delays))
        keep = t <= stop
        t = np.append(t[keep], stop)
        write_run(corner.workdir / f"{name}.txt", t, np.append(ref[keep], ref[keep][-1]),
                  np.append(rst_div[keep], rst_div[keep][-1]))
        return ""

    monkeypatch.setattr(fit, "run", fake_run)
    assert retime.measure_retime(corner) == pytest.approx(126e-12 - HALF, abs=1e-12)

    monkeypatch.setattr(fit, "run", lambda c, n, l: fake_run(c, n, l, delays=(126e-12,)))
    with pytest.raises(fit.FitError, match="fell 1 times"):
        retime.measure_retime(corner)
