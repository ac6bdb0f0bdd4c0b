"""Waveform measurements on ngspice wrdata output."""

import math
import re
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform or value list that can't be judged."""


# wrdata files

def _canonical(name):
    name = name.strip().lower()
    match = re.fullmatch(r"([vi])\((.+)\)", name)
    if match and match.group(1) == "v":
        return match.group(2)
    if match:
        return match.group(2) + "#branch"
    return name


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _raise_on_bad_row(path, rows):
    width = len(rows[0][1].split())
    for number, line in rows:
        tokens = line.split()
        if len(tokens) != width:
            raise MeasureError(f"{path}:{number}: {len(tokens)} columns, expected {width}")
        if not all(_is_number(token) for token in tokens):
            raise MeasureError(f"{path}:{number}: not a number")
    raise MeasureError(f"{path}: unreadable")


def read_wrdata(path, names):
    """Read a wrdata file into {"time": t, name: values} for the given vectors.

    The file may hold one time column per vector (the default) or a single one
    (wr_singlescale), with or without a header line of names (wr_vecnames).
    Lines starting with '#' are skipped.
    """
    path = Path(path)
    names = list(names)
    if not names:
        raise MeasureError("no vector names given")
    rows = [(number, line)
            for number, line in enumerate(path.read_text().splitlines(), 1)
            if line.strip() and not line.lstrip().startswith("#")]
    if not rows:
        raise MeasureError(f"{path}: no data")

    header = None
    if not all(_is_number(token) for token in rows[0][1].split()):
        header = rows[0][1].split()
        rows = rows[1:]
    if not rows:
        raise MeasureError(f"{path}: header but no data")

    # rows are scanned one by one only to name a bad line
    try:
        data = np.loadtxt([line for _, line in rows], ndmin=2)
    except ValueError:
        _raise_on_bad_row(path, rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")

    # layout from the column count
    count = len(names)
    columns = data.shape[1]
    if columns == 2 * count:
        time = data[:, 0]
        values = data[:, 1::2]
        for k in range(1, count):
            if not np.array_equal(data[:, 2 * k], time):
                raise MeasureError(f"{path}: vectors are on different time scales")
        header_names = header[1::2] if header else None
        if header and len(set(header[0::2])) != 1:
            raise MeasureError(f"{path}: scale columns differ in the header")
    elif columns == count + 1:
        time = data[:, 0]
        values = data[:, 1:]
        header_names = header[1:] if header else None
    else:
        raise MeasureError(
            f"{path}: {columns} columns do not fit {count} vectors")

    if header is not None:
        if len(header) != columns:
            raise MeasureError(f"{path}: header has {len(header)} names "
                               f"for {columns} columns")
        wanted = [_canonical(name) for name in names]
        found = [_canonical(name) for name in header_names]
        if wanted != found:
            raise MeasureError(f"{path}: vectors {header_names}, expected {names}")

    if len(time) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    if np.any(np.diff(time) <= 0):
        number = rows[int(np.argmax(np.diff(time) <= 0)) + 1][0]
        raise MeasureError(f"{path}:{number}: time does not increase")

    result = {"time": time}
    for k, name in enumerate(names):
        result[name] = values[:, k].copy()
    return result


# edges

def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise MeasureError("time and values must be one-dimensional")
    if len(t) != len(v):
        raise MeasureError(f"{len(t)} time points but {len(v)} values")
    if len(t) < 2:
        raise MeasureError("fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, v


def crossings(t, v, level, edge="rise", hysteresis=None):
    """Times at which v crosses level, linearly interpolated.

    An edge counts only once v has gone from below level - hysteresis to above
    level + hysteresis (the other way for "fall"), and its time is the last
    crossing of level on that way. Ringing inside the band is ignored. The
    default band is 5 % of the signal's peak-to-peak swing either side.
    """
    t, v = _waveform(t, v)
    missing = f"no {edge} crossing of {level:g}"
    if edge == "fall":
        v, level = -v, -level
    elif edge != "rise":
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if hysteresis is None:
        hysteresis = 0.05 * (v.max() - v.min())
    if hysteresis < 0:
        raise MeasureError("hysteresis must not be negative")

    # zone of each sample, held through the band
    zone = np.zeros(len(v), dtype=int)
    zone[v < level - hysteresis] = -1
    zone[v > level + hysteresis] = 1
    if hysteresis == 0:
        zone[v == level] = 1
    held = np.flatnonzero(zone)
    if len(held) < 2:
        raise MeasureError(missing)
    states = zone[held]
    confirmed = held[1:][(states[:-1] == -1) & (states[1:] == 1)]

    # last crossing of the level before each confirmation
    upward = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    if len(confirmed) == 0 or len(upward) == 0:
        raise MeasureError(missing)
    j = upward[np.searchsorted(upward, confirmed, side="left") - 1]
    fraction = (level - v[j]) / (v[j + 1] - v[j])
    return t[j] + fraction * (t[j + 1] - t[j])


def edge_errors(ref_edges, div_edges):
    """Each divider edge minus its nearest reference edge (positive: divider late).

    Consecutive divider edges must pair with consecutive reference edges, so a
    slipped or doubled cycle raises instead of reading as a small error.
    """
    ref = np.asarray(ref_edges, dtype=float)
    div = np.asarray(div_edges, dtype=float)
    if ref.size == 0 or div.size == 0:
        raise MeasureError("no edges to pair")
    if np.any(np.diff(ref) <= 0) or np.any(np.diff(div) <= 0):
        raise MeasureError("edges must be in increasing order")

    after = np.clip(np.searchsorted(ref, div), 1, max(len(ref) - 1, 1))
    before = after - 1
    if len(ref) == 1:
        nearest = np.zeros(len(div), dtype=int)
    else:
        nearest = np.where(div - ref[before] <= ref[after] - div, before, after)
    if np.any(np.diff(nearest) != 1):
        raise MeasureError("divider and reference edges do not pair cycle by cycle")
    return div - ref[nearest]


# spreads and worst cases

def _values(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError("no values")
    if not np.all(np.isfinite(values)):
        raise MeasureError("non-finite value")
    return values


def spread_pp(values):
    values = _values(values)
    return float(values.max() - values.min())


def settled_spread(errors, last=10):
    """Peak-to-peak spread of the last few edge errors."""
    errors = _values(errors)
    if last < 1 or len(errors) < last:
        raise MeasureError(f"{len(errors)} errors, need the last {last}")
    return spread_pp(errors[-last:])


def correction_pct(errors, cycles=10):
    """Share of the first error removed after a number of reference cycles.

    Negative when the error grew, as it does with a pump of the wrong sign.
    """
    errors = _values(errors)
    if cycles < 1 or len(errors) <= cycles:
        raise MeasureError(f"{len(errors)} errors, need {cycles + 1}")
    start = abs(errors[0])
    if start == 0:
        raise MeasureError("starting error is zero")
    return float(100 * (start - abs(errors[cycles])) / start)


def worst(values, sense="max"):
    values = _values(values)
    if sense == "max":
        return float(values.max())
    if sense == "min":
        return float(values.min())
    raise MeasureError(f"sense must be 'max' or 'min', not {sense!r}")


# clock figures

def cycle_ratio(out_edges, ref_edges, cycles=10):
    """Output cycles per reference cycle over the last whole reference cycles.

    The output's cycle count is interpolated between its edges at both ends of
    the window, so a partial output cycle counts by its fraction.
    """
    out = np.asarray(out_edges, dtype=float)
    ref = np.asarray(ref_edges, dtype=float)
    if len(out) < 2:
        raise MeasureError("fewer than two output edges")
    if np.any(np.diff(out) <= 0) or np.any(np.diff(ref) <= 0):
        raise MeasureError("edges must be in increasing order")
    covered = ref[(ref >= out[0]) & (ref <= out[-1])]
    if cycles < 1 or len(covered) < cycles + 1:
        raise MeasureError(
            f"{max(len(covered) - 1, 0)} reference cycles under the output, "
            f"need {cycles}")
    window = covered[-(cycles + 1)::cycles]
    count = np.interp(window, out, np.arange(len(out)))
    return float((count[1] - count[0]) / cycles)


def frequency(t, v, level, hysteresis=None):
    """Mean frequency over the whole periods between rising crossings."""
    rises = crossings(t, v, level, "rise", hysteresis)
    if len(rises) < 2:
        raise MeasureError("no whole period")
    return float((len(rises) - 1) / (rises[-1] - rises[0]))


def duty_pct(t, v, level, hysteresis=None):
    """High time over whole periods, in percent of the period."""
    rises = crossings(t, v, level, "rise", hysteresis)
    falls = crossings(t, v, level, "fall", hysteresis)
    if len(rises) < 2:
        raise MeasureError("no whole period")
    index = np.searchsorted(falls, rises[:-1])
    if index[-1] >= len(falls) or np.any(falls[index] >= rises[1:]):
        raise MeasureError("a period without a falling edge")
    high = falls[index] - rises[:-1]
    return float(100 * high.sum() / (rises[-1] - rises[0]))


def duty_dev_pct(t, v, level, hysteresis=None):
    return abs(duty_pct(t, v, level, hysteresis) - 50)


def worst_duty_dev_pct(t, outputs, level, hysteresis=None):
    """Largest duty deviation over several outputs on one time axis."""
    outputs = list(outputs.values()) if isinstance(outputs, dict) else list(outputs)
    if not outputs:
        raise MeasureError("no outputs")
    return worst([duty_dev_pct(t, v, level, hysteresis) for v in outputs], "max")


def phase_lag_deg(t, a, b, level, hysteresis=None):
    """Phase by which b lags a, in degrees in [0, 360).

    Every rising edge of b inside a whole cycle of a gives one reading, and the
    readings are averaged as angles so a lag near 0 does not read 180.
    """
    a_rises = crossings(t, a, level, "rise", hysteresis)
    b_rises = crossings(t, b, level, "rise", hysteresis)
    cycle = np.searchsorted(a_rises, b_rises, side="right") - 1
    inside = (cycle >= 0) & (cycle < len(a_rises) - 1)
    if not np.any(inside):
        raise MeasureError("no rising edge of the second signal in a whole cycle")
    start = a_rises[cycle[inside]]
    period = a_rises[cycle[inside] + 1] - start
    lag = 2 * np.pi * (b_rises[inside] - start) / period
    degrees = math.degrees(math.atan2(np.sin(lag).mean(), np.cos(lag).mean())) % 360
    return 0.0 if degrees >= 360 else degrees


# power

def mean_power(t, i_supply, vdd, t0, t1):
    """Mean power delivered by a supply over [t0, t1].

    i_supply is ngspice's current of the supply source, which flows into its +
    terminal. A supply that delivers power therefore reads negative, and its
    power comes out positive here. vdd may be a number or a waveform.
    """
    t, i_supply = _waveform(t, i_supply)
    vdd = np.broadcast_to(np.asarray(vdd, dtype=float), t.shape)
    if not np.all(np.isfinite(vdd)):
        raise MeasureError("non-finite supply voltage")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"window [{t0:g}, {t1:g}] not inside [{t[0]:g}, {t[-1]:g}]")

    delivered = -vdd * i_supply
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    power = np.concatenate(([np.interp(t0, t, delivered)], delivered[inside],
                            [np.interp(t1, t, delivered)]))
    return float(np.trapezoid(power, times) / (t1 - t0))


# fundamentals

def whole_periods(t, v, level=None):
    """Start and end of the longest run of whole periods of v, from its first to its last
    rising crossing (of its mean unless a level is given)."""
    t, v = _waveform(t, v)
    if level is None:
        level = float(np.mean(v))
    rises = crossings(t, v, level, "rise")
    if len(rises) < 3:
        raise MeasureError(f"{len(rises)} rising crossings, need at least 3 for whole periods")
    return float(rises[0]), float(rises[-1])


def window_mean(t, v, t0, t1):
    """Time average of v over [t0, t1], v linear between samples."""
    t, v = _waveform(t, v)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"window [{t0:g}, {t1:g}] not inside [{t[0]:g}, {t[-1]:g}]")
    grid = np.union1d(t[(t > t0) & (t < t1)], [t0, t1])
    return float(np.trapezoid(np.interp(grid, t, v), grid) / (t1 - t0))


def fundamental(t, v, t0, t1, cycles):
    """Complex amplitude of v at cycles / (t1 - t0) over exactly [t0, t1]."""
    t, v = _waveform(t, v)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"window [{t0:g}, {t1:g}] not inside [{t[0]:g}, {t[-1]:g}]")
    if np.ptp(v[(t >= t0) & (t <= t1)]) <= 0:
        raise MeasureError("flat signal")
    # a fine even grid, so the integral of the linear interpolation is exact to 1e-5
    grid = np.linspace(t0, t1, 256 * cycles + 1)
    omega = 2 * np.pi * cycles / (t1 - t0)
    values = np.interp(grid, t, v) * np.exp(-1j * omega * (grid - t0))
    return complex(np.trapezoid(values, grid) * 2 / (t1 - t0))


def _lag(reference, other):
    """Phase by which other lags reference, in (-180, 180]."""
    if abs(reference) == 0 or abs(other) == 0:
        raise MeasureError("no fundamental")
    lag = math.degrees(np.angle(reference) - np.angle(other))
    lag = (lag + 180) % 360 - 180
    return 180.0 if lag == -180 else lag


def fundamental_lag_deg(t, a, b):
    """Phase by which b's fundamental lags a's, in (-180, 180], over a's whole periods."""
    t0, t1 = whole_periods(t, a)
    cycles = len(crossings(t, a, float(np.mean(a)), "rise")) - 1
    return _lag(fundamental(t, a, t0, t1, cycles), fundamental(t, b, t0, t1, cycles))


def quadrature_error_deg(t, ip, in_, qp, qn):
    """Deviation from 90 deg of the lag of Q+ behind I+ and of Q- behind I-, and the larger.

    The four fundamentals are taken over the same whole periods of I+. A deviation is positive
    when Q lags by more than 90 deg, and Q ahead of I gives about -180.
    """
    t0, t1 = whole_periods(t, ip)
    cycles = len(crossings(t, ip, float(np.mean(ip)), "rise")) - 1
    reference = None
    for name, v in zip(("I+", "I-", "Q+", "Q-"), (ip, in_, qp, qn)):
        _, v = _waveform(t, v)
        if np.ptp(v) < 0.5 * np.ptp(ip) or np.ptp(v) > 2 * np.ptp(ip):
            raise MeasureError("the four outputs do not have comparable swings")
        periods = np.diff(crossings(t, v, float(np.mean(v)), "rise"))
        if len(periods) < 2:
            raise MeasureError(f"{name} has fewer than three rising edges")
        typical = float(np.median(periods))
        reference = typical if reference is None else reference
        if periods.min() < 0.8 * typical or periods.max() > 1.2 * typical \
                or abs(typical - reference) > 0.02 * reference:
            raise MeasureError(f"{name} does not toggle once a cycle (periods {periods.min() * 1e12:.0f} "
                               f"to {periods.max() * 1e12:.0f} ps, I+ {reference * 1e12:.0f} ps)")
    phases = [fundamental(t, v, t0, t1, cycles) for v in (ip, in_, qp, qn)]
    pairs = (_lag(phases[0], phases[2]) - 90, _lag(phases[1], phases[3]) - 90)
    worst = pairs[0] if abs(pairs[0]) >= abs(pairs[1]) else pairs[1]
    return {"pairs": pairs, "worst": worst, "window": (t0, t1), "cycles": cycles}
