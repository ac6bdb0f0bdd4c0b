"""Open-loop QVCO runs on the whole loop netlist: tuning points and the calibration's lock point."""

import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from wolquad import measure

ROOT = Path(__file__).resolve().parent.parent
TREF = 12.8e-9
TARGET_HZ = 32 / TREF

MAX_STEP = 10e-12
TRIM_CODE = 16
ICODE = 2
TUNE_POINTS = (0.6, 1.1)


@dataclasses.dataclass(frozen=True)
class Start:
    """Start-up kick on the tanks and, for open-loop runs, the run length and read window."""
    kick: float = 200e-6       # A for 60 ps, I a quarter cycle ahead of Q
    stop: float = 24e-9
    read_from: float = 14e-9


# A kick of 4 mA puts the tanks within a few percent of their settled swing at once, so the
# frequency can be read from 6 ns. It still reads about 90 ppm above the later window at tt,
# because the swing keeps falling slowly for tens of ns; the loop bench's release run takes
# that offset out.
SLOW_START = Start()
FAST_START = Start(kick=4e-3, stop=14e-9, read_from=6e-9)


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"loop: {name} is not set; run this bench through signoff")
    return value


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def code_sources(vdd, band, trim=TRIM_CODE, icode=ICODE):
    """Codes and enables held as the logic leaves them after calibration."""
    levels = {"en": 1, "vco_en": 1, "cp_en": 1, "sense_en": 0, "vpre": 0, "vpsel": 0}
    levels.update({f"b{k}": b for k, b in enumerate(bits(band, 4))})
    levels.update({f"t{k}": b for k, b in enumerate(bits(trim, 5))})
    levels.update({f"icode{k}": b for k, b in enumerate(bits(icode, 3))})
    return [f"v_{name} {name} 0 {vdd * level:.4f}" for name, level in levels.items()]


def deck_head(title, header, netlist, vdd, kick=SLOW_START.kick):
    return [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'coil.spice'}",
        f".include {ROOT / 'spice' / 'qvco.spice'}",
        f".include {ROOT / 'spice' / 'pll.spice'}",
        ".option method=trap",
        f"vdd vdd 0 {vdd}",

        # reference through 50 Ohm with 50 ps edges
        f"v_ref_source ref_source 0 pulse(0 {vdd} {TREF / 2:.5e} 50p 50p {TREF / 2 - 50e-12:.5e} {TREF:.5e})",
        "r_ref_source ref_source ref 50",

        # receive-lane clock loads
        "c_load_ip clk_ip 0 100f",
        "c_load_in clk_in 0 100f",
        "c_load_qp clk_qp 0 100f",
        "c_load_qn clk_qn 0 100f",

        # Start-up kick. ngspice's devices are silent, so the balanced tanks get a short push,
        # I a quarter cycle ahead of Q.
        f"i_kick_i xpll.ip xpll.in pulse(0 {kick:.4g} 20p 20p 20p 60p 1)",
        f"i_kick_q xpll.qp xpll.qn pulse(0 {kick:.4g} 120p 20p 20p 60p 1)",

        "xpll ref en vco_en cp_en sense_en div_rst pfd_rst vpre vpsel b0 b1 b2 b3 "
        "t0 t1 t2 t3 t4 icode0 icode1 icode2 clk_ip clk_in clk_qp clk_qn fdiv win "
        "iq_cmp fdiv_logic ref_late vtune vdd 0 pll",
    ]


def run_ngspice(deck_path, log_path):
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=log,
                                stderr=subprocess.STDOUT, cwd=deck_path.parent)
    text = Path(log_path).read_text(errors="replace")
    # ngspice reports passing troubles during the operating point search as errors too (at
    # ff_cold a varactor's cosh overflows and source stepping warns of a singular matrix, then
    # completes), so only the fatal ones count here; every wrdata file is also checked for its
    # full length
    failure = re.search(r"Timestep too small.*|simulation\(s\) aborted.*|no convergence.*"
                        r"|(?<!Warning: )singular matrix.*|Error: no such vector.*|could not find.*",
                        text, re.IGNORECASE)
    if result.returncode != 0 or failure:
        sys.stdout.write(text[-4000:])
        raise SystemExit(f"loop: ngspice failed on {deck_path.name}: "
                         f"{failure.group(0).strip() if failure else result.returncode}")
    return text


def read_run(path, names, stop):
    data = measure.read_wrdata(path, names)
    if data["time"][-1] < stop * (1 - 1e-6):
        raise SystemExit(f"loop: {path.name} ends at {data['time'][-1]:.4e} s, short of {stop:.4e} s")
    return data


def tuning(workdir, header, netlist, vdd, points, name, start=SLOW_START, runner=None):
    """Open loop: frequency at (band, vtune) points, every load in place, vtune forced, each
    point run and read as start says. runner replaces run_ngspice."""
    lines = deck_head(f"* wolquad open-loop tuning ({name})", header, netlist, vdd, start.kick)
    lines += code_sources(vdd, points[0][0])
    # The dividers run, as in the closed loop. Held in reset they load the tank differently, and
    # the oscillator ran about 110 ppm faster at ss_hot (8 mV of vtune).
    lines += [f"v_div_rst div_rst 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)", f"v_pfd_rst pfd_rst 0 {vdd}",
              "v_tune vtune 0 0.85"]
    lines += [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale"]
    for index, (band, vtune) in enumerate(points):
        lines += [f"alter v_b{k} dc = {vdd * bit:.4f}" for k, bit in enumerate(bits(band, 4))]
        lines += [f"alter v_tune dc = {vtune}",
                  f"tran 5p {start.stop:.4e} 0 {MAX_STEP}",
                  f"wrdata {workdir / f'{name}_{index}.txt'} v(xpll.ip) v(xpll.in)"]
    lines += [".endc", ".end"]
    deck = workdir / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    (runner or run_ngspice)(deck, workdir / f"{name}.log")

    result = {}
    for index, point in enumerate(points):
        data = read_run(workdir / f"{name}_{index}.txt", ["xpll.ip", "xpll.in"], start.stop)
        keep = data["time"] > start.read_from
        diff = data["xpll.ip"][keep] - data["xpll.in"][keep]
        result[point] = measure.frequency(data["time"][keep], diff, 0.0)
    return result


@dataclasses.dataclass(frozen=True)
class LockCurve:
    band: int
    vtune: float            # V, preset for 2.5 GHz
    kvco: float             # Hz/V, chord over the two points that set the first guess
    points: dict            # vtune -> Hz, every open-loop point taken in the chosen band
    search: dict = dataclasses.field(default_factory=dict)  # band -> Hz at vmid, as searched


def binary_band_search(frequency_at_vmid, target=TARGET_HZ):
    """The highest band at or below target at vmid, by one trial a bit from the MSB, and the
    frequency of every band read. frequency_at_vmid(band) runs one band."""
    band = 0
    measured = {}
    for bit in (3, 2, 1, 0):
        trial = band | (1 << bit)
        measured[trial] = frequency_at_vmid(trial)
        if measured[trial] <= target:
            band = trial
    if band not in measured:
        measured[band] = frequency_at_vmid(band)
    return band, measured


def band_search(workdir, header, netlist, vdd, start=SLOW_START):
    """Binary search at vmid for the highest band at or below 2.5 GHz, and every band it read."""
    band, measured = binary_band_search(
        lambda trial: tuning(workdir, header, netlist, vdd, [(trial, 0.85)],
                             f"band{trial}", start)[(trial, 0.85)])
    for b, f in sorted(measured.items()):
        print(f"band_{b}_ghz = {f / 1e9:.4f}")
    return band, measured


def secant_vtune(workdir, header, netlist, vdd, band, low, high, name, start=SLOW_START):
    """vtune for 2.5 GHz in a band from the chord through two (vtune, Hz) points and one secant
    step, because the tuning curve bends between them. Returns vtune, the chord's slope and the
    step's own point."""
    kvco = (high[1] - low[1]) / (high[0] - low[0])
    if kvco <= 0:
        raise SystemExit(f"loop: oscillator gain {kvco:.3e} Hz/V is not positive")
    guess = round(low[0] + (TARGET_HZ - low[1]) / kvco, 4)
    first = tuning(workdir, header, netlist, vdd, [(band, guess)], name, start)[(band, guess)]
    vtune = guess + (TARGET_HZ - first) / kvco
    if not 0.4 <= vtune <= 1.3:
        raise SystemExit(f"loop: 2.5 GHz needs vtune {vtune:.3f} V in band {band}, outside 0.4 to 1.3 V")
    return vtune, kvco, (guess, first)


def band_curve(workdir, header, netlist, vdd, band, measured, start=SLOW_START):
    """vtune for 2.5 GHz in a band from its two tuning points and one secant step."""
    ends = tuning(workdir, header, netlist, vdd, [(band, v) for v in TUNE_POINTS], "slope", start)
    low, high = ((v, ends[(band, v)]) for v in TUNE_POINTS)
    vtune, kvco, step = secant_vtune(workdir, header, netlist, vdd, band, low, high, "refine",
                                     start)
    points = {0.85: measured[band], step[0]: step[1], low[0]: low[1], high[0]: high[1]}
    return LockCurve(band, vtune, kvco, points, dict(measured))


def lock_curve(workdir, header, netlist, vdd):
    """Band search at vmid as the calibration does it, then vtune for 2.5 GHz."""
    band, measured = band_search(workdir, header, netlist, vdd)
    return band_curve(workdir, header, netlist, vdd, band, measured)


def calibration_curve(workdir, header, netlist, vdd, band, measured, upper, vend,
                      start=SLOW_START):
    """The calibration's lock point after the search ended on `upper`.

    The logic races `upper` once more with vtune at vend and drops to `band`, the band below,
    only when `upper` still runs above 2.5 GHz there. In `upper` the vtune for 2.5 GHz comes
    from the chord between vend and vmid and one secant step. Returns the curve and the
    frequency of `upper` at vend (None when `upper` is `band`).
    """
    if upper == band:
        return band_curve(workdir, header, netlist, vdd, band, measured, start), None
    if upper not in measured:
        raise SystemExit(f"loop: band {upper} was not read at vmid by the search")
    at_vend = tuning(workdir, header, netlist, vdd, [(upper, vend)], "vend", start)[(upper, vend)]
    if at_vend > TARGET_HZ:
        return band_curve(workdir, header, netlist, vdd, band, measured, start), at_vend
    low, high = (vend, at_vend), (0.85, measured[upper])
    vtune, kvco, step = secant_vtune(workdir, header, netlist, vdd, upper, low, high, "refine",
                                     start)
    points = {low[0]: low[1], high[0]: high[1], step[0]: step[1]}
    return LockCurve(upper, vtune, kvco, points, dict(measured)), at_vend


def lock_point(workdir, header, netlist, vdd):
    """Band, preset vtune and chord Kvco of the calibration's lock point."""
    curve = lock_curve(workdir, header, netlist, vdd)
    return curve.band, curve.vtune, curve.kvco


def fit_tuning(points, target=TARGET_HZ):
    """Quadratic through the three points nearest the target, solved for it inside 0.4 to 1.3 V.

    Returns (vtune, frequency, slope, curvature) at the lock point, in V, Hz, Hz/V and Hz/V^2.
    """
    if len(points) < 3:
        raise ValueError(f"{len(points)} tuning points, need 3")
    volts = np.array(sorted(points), dtype=float)
    hertz = np.array([points[v] for v in sorted(points)], dtype=float)
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(hertz))):
        raise ValueError("non-finite tuning point")
    if np.any(np.diff(hertz) <= 0):
        raise ValueError("frequency does not rise with vtune")

    nearest = np.argsort(np.abs(hertz - target))[:3]
    curvature, slope_at_zero, offset = np.polyfit(volts[nearest], hertz[nearest], 2)
    roots = np.roots([curvature, slope_at_zero, offset - target])
    roots = roots[np.isreal(roots)].real
    roots = roots[(roots >= 0.4) & (roots <= 1.3)]
    if len(roots) == 0:
        raise ValueError(f"{target / 1e9:.4f} GHz is not reached over vtune 0.4 to 1.3 V")
    roots = roots[np.argsort(np.abs(roots - volts[nearest[0]]))]
    vtune = float(roots[0])
    slope = 2 * curvature * vtune + slope_at_zero
    if slope <= 0:
        raise ValueError(f"tuning slope {slope:.3e} Hz/V at the lock point is not positive")
    return vtune, float(target), float(slope), float(curvature)
