#!/usr/bin/env python3
"""Closed loop on transistors: preset, phase step, settling, and the lock figures."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wolquad import measure  # noqa: E402
from wolquad.loopsim import (TREF, MAX_STEP, code_sources, deck_head, env,  # noqa: E402
                             lock_point, read_run, run_ngspice)


# run plan
RELEASE_CYCLE = 4              # reference cycles for bias and oscillator start
RELEASE_OFFSET = 0.15e-9       # div_rst falls this long after a reference edge
STOP_TIME = 1.6e-6
TRANSISTOR_CORNERS = ("tt",)

# saved and written by the settling run; read back as ref, fdiv, vtune, clk_ip, i(vdd)
WAVES = ("v(ref)", "v(fdiv)", "v(vtune)", "v(clk_ip)", "i(vdd)")


def settle(workdir, header, netlist, vdd, band, vtune):
    release = RELEASE_CYCLE * TREF + TREF / 2 + RELEASE_OFFSET
    pfd_release = release + TREF / 2
    edge = 50e-12
    lines = deck_head("* wolquad closed loop on transistors", header, netlist, vdd)
    lines += code_sources(vdd, band)
    lines += [
        f"v_div_rst div_rst 0 pwl(0 {vdd} {release:.5e} {vdd} {release + edge:.5e} 0)",
        f"v_pfd_rst pfd_rst 0 pwl(0 {vdd} {pfd_release:.5e} {vdd} {pfd_release + edge:.5e} 0)",

        # preset vtune at the lock point measured above
        f".ic v(xpll.vcp)={vtune:.4f} v(xpll.xlpf.nz)={vtune:.4f} v(vtune)={vtune:.4f}",
        f".save {' '.join(WAVES)}",
        ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
        f"tran 5p {STOP_TIME:.4e} 0 {MAX_STEP}",
        f"wrdata {workdir / 'loop_wave.txt'} {' '.join(WAVES)}",
        ".endc", ".end",
    ]
    deck = workdir / "loop.sp"
    deck.write_text("\n".join(lines) + "\n")
    run_ngspice(deck, workdir / "loop.log")
    (workdir / "vdd.txt").write_text(f"{vdd}\n")
    return read_run(workdir / "loop_wave.txt", ["ref", "fdiv", "vtune", "clk_ip", "i(vdd)"], STOP_TIME)


def figures(data, vdd):
    t = data["time"]
    ref_edges = measure.crossings(t, data["ref"], vdd / 2)
    div_edges = measure.crossings(t, data["fdiv"], vdd / 2)
    errors = measure.edge_errors(ref_edges, div_edges)
    out_edges = measure.crossings(t, data["clk_ip"], vdd / 2)

    last = div_edges[len(errors) - 1]
    window = (last - 10 * TREF, last)
    return {
        "step_ps": abs(errors[0]) * 1e12,
        "correction_pct": measure.correction_pct(errors, cycles=10),
        "lock_pp_ps": measure.settled_spread(errors, last=10) * 1e12,
        "final_error_ps": errors[-1] * 1e12,
        "ratio": measure.cycle_ratio(out_edges, ref_edges, cycles=10),
        "power_mw": measure.mean_power(t, data["i(vdd)"], vdd, *window) * 1e3,
        "cycles": len(errors),
    }


def main():
    corner = env("SIGNOFF_CORNER")
    if corner not in TRANSISTOR_CORNERS:
        raise SystemExit(f"loop: no settling run at {corner} yet; the whole transistor loop runs "
                         f"at {', '.join(TRANSISTOR_CORNERS)} only, because it takes about an hour")
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    workdir = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))

    band, vtune, kvco = lock_point(workdir, header, netlist, vdd)
    print(f"preset_band = {band}")
    print(f"preset_vtune_v = {vtune:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")

    data = settle(workdir, header, netlist, vdd, band, vtune)
    for name, value in figures(data, vdd).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
