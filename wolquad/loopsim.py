"""Open-loop QVCO runs on the whole loop netlist: tuning points and the calibration's lock point."""

import os
import re
import subprocess
from pathlib import Path

from wolquad import measure

ROOT = Path(__file__).resolve().parent.parent
TREF = 12.8e-9
TARGET_HZ = 32 / TREF

MAX_STEP = 10e-12
TRIM_CODE = 16
ICODE = 3
TUNE_POINTS = (0.6, 1.1)


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"loop: {name} is not set; run this bench through signoff")
    return value


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def code_sources(vdd, band):
    """Codes and enables held as the logic leaves them after calibration."""
    levels = {"en": 1, "vco_en": 1, "cp_en": 1, "sense_en": 0, "vpre": 0, "vpsel": 0}
    levels.update({f"b{k}": b for k, b in enumerate(bits(band, 4))})
    levels.update({f"t{k}": b for k, b in enumerate(bits(TRIM_CODE, 5))})
    levels.update({f"icode{k}": b for k, b in enumerate(bits(ICODE, 3))})
    return [f"v_{name} {name} 0 {vdd * level:.4f}" for name, level in levels.items()]


def deck_head(title, header, netlist, vdd):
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
        "i_kick_i xpll.ip xpll.in pulse(0 200u 20p 20p 20p 60p 1)",
        "i_kick_q xpll.qp xpll.qn pulse(0 200u 120p 20p 20p 60p 1)",

        "xpll ref en vco_en cp_en sense_en div_rst pfd_rst vpre vpsel b0 b1 b2 b3 "
        "t0 t1 t2 t3 t4 icode0 icode1 icode2 clk_ip clk_in clk_qp clk_qn fdiv win "
        "iq_cmp vtune vdd 0 pll",
    ]


def run_ngspice(deck_path, log_path):
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=log,
                                stderr=subprocess.STDOUT, cwd=deck_path.parent)
    text = Path(log_path).read_text(errors="replace")
    # ngspice reports passing troubles during the operating point search as errors too, so
    # only the fatal ones count here; every wrdata file is also checked for its full length
    failure = re.search(r"Timestep too small.*|simulation\(s\) aborted.*|no convergence.*"
                        r"|singular matrix.*|Error: no such vector.*|could not find.*",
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


def tuning(workdir, header, netlist, vdd, points, name):
    """Open loop: frequency at (band, vtune) points, every load in place, vtune forced."""
    lines = deck_head(f"* wolquad open-loop tuning ({name})", header, netlist, vdd)
    lines += code_sources(vdd, points[0][0])
    lines += [f"v_div_rst div_rst 0 {vdd}", f"v_pfd_rst pfd_rst 0 {vdd}",
              "v_tune vtune 0 0.85",
              ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale"]
    for index, (band, vtune) in enumerate(points):
        lines += [f"alter v_b{k} dc = {vdd * bit:.4f}" for k, bit in enumerate(bits(band, 4))]
        lines += [f"alter v_tune dc = {vtune}",
                  f"tran 5p 24n 0 {MAX_STEP}",
                  f"wrdata {workdir / f'{name}_{index}.txt'} v(xpll.ip) v(xpll.in)"]
    lines += [".endc", ".end"]
    deck = workdir / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    run_ngspice(deck, workdir / f"{name}.log")

    result = {}
    for index, point in enumerate(points):
        data = read_run(workdir / f"{name}_{index}.txt", ["xpll.ip", "xpll.in"], 24e-9)
        keep = data["time"] > 14e-9
        diff = data["xpll.ip"][keep] - data["xpll.in"][keep]
        result[point] = measure.frequency(data["time"][keep], diff, 0.0)
    return result


def lock_point(workdir, header, netlist, vdd):
    """Band search at vmid as the calibration does it, then vtune for 2.5 GHz."""
    band = 0
    measured = {}
    for bit in (3, 2, 1, 0):
        trial = band | (1 << bit)
        measured[trial] = tuning(workdir, header, netlist, vdd, [(trial, 0.85)],
                                 f"band{trial}")[(trial, 0.85)]
        if measured[trial] <= TARGET_HZ:
            band = trial
    if band not in measured:
        measured[band] = tuning(workdir, header, netlist, vdd, [(band, 0.85)],
                                f"band{band}")[(band, 0.85)]
    for b, f in sorted(measured.items()):
        print(f"band_{b}_ghz = {f / 1e9:.4f}")

    ends = tuning(workdir, header, netlist, vdd, [(band, v) for v in TUNE_POINTS], "slope")
    low, high = (ends[(band, v)] for v in TUNE_POINTS)
    kvco = (high - low) / (TUNE_POINTS[1] - TUNE_POINTS[0])
    if kvco <= 0:
        raise SystemExit(f"loop: oscillator gain {kvco:.3e} Hz/V is not positive")
    vtune = TUNE_POINTS[0] + (TARGET_HZ - low) / kvco

    # one secant step, because the tuning curve bends between the two points
    guess = round(vtune, 4)
    first = tuning(workdir, header, netlist, vdd, [(band, guess)], "refine")
    vtune = guess + (TARGET_HZ - first[(band, guess)]) / kvco
    if not 0.4 <= vtune <= 1.3:
        raise SystemExit(f"loop: 2.5 GHz needs vtune {vtune:.3f} V in band {band}, outside 0.4 to 1.3 V")
    return band, vtune, kvco
