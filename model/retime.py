"""Release retiming delay of the transistor detector: rising reference edge to falling rst_div."""

import numpy as np

from model import fit
from wolquad import loopsim, measure

# the logic's div_rst: a kit flop's output with its route, launched after the falling edge
LAUNCH = 0.75e-9
LOGIC_OHM = 2e3
LOGIC_EDGE = 150e-12
LOGIC_ROUTE = 10e-15
REF_OHM = 50
REF_EDGE = 50e-12
FIRST_FALL = 2e-9
RELEASES = 2
LIMIT = 1e-9


def retime_delay(t, ref, rst_div, level, limit=LIMIT):
    """Mean delay from a rising reference edge to each falling edge of rst_div.

    Every release needs a rising reference edge no more than limit before it, and the
    releases must agree, so a missing, swapped or inverted signal raises.
    """
    try:
        ref_edges = measure.crossings(t, ref, level, "rise")
        releases = measure.crossings(t, rst_div, level, "fall")
    except measure.MeasureError as error:
        raise fit.FitError(f"reference or rst_div: {error}") from error
    delays = []
    for release in releases:
        before = ref_edges[ref_edges < release]
        if len(before) == 0 or release - before[-1] > limit:
            raise fit.FitError(f"rst_div falls at {release:.4g} s with no rising reference "
                               f"edge within {limit * 1e12:.0f} ps before it")
        delays.append(release - before[-1])
    if np.ptp(delays) > 0.05 * np.mean(delays) + 2e-12:
        raise fit.FitError(f"the retiming delay moves from {min(delays) * 1e12:.1f} to "
                           f"{max(delays) * 1e12:.1f} ps between releases")
    return float(np.mean(delays))


def logic_source(vdd, period=fit.TREF, launch=LAUNCH, first_fall=FIRST_FALL, releases=RELEASES):
    """PWL of the logic's div_rst: low from a falling edge, high from the next, and so on.

    The falling reference edges are at first_fall + k * period, and div_rst moves launch
    after one of them, alternately low and high, ending low.
    """
    points = [(0.0, vdd)]
    for index in range(2 * releases - 1):
        middle = first_fall + index * period + launch
        start, end = (vdd, 0.0) if index % 2 == 0 else (0.0, vdd)
        points += [(middle - LOGIC_EDGE / 2, start), (middle + LOGIC_EDGE / 2, end)]
    return "pwl(" + " ".join(f"{time:.6e} {value:.4f}" for time, value in points) + ")"


def deck(corner, name, launch=LAUNCH):
    """The detector with its real loads: both dividers on rst_div and the logic on ref_late.

    The dividers idle with their inputs at the tank's common mode, so rst_div sees their
    reset gates at the bias they have in the loop.
    """
    vdd = corner.vdd
    high = fit.TREF / 2 - REF_EDGE
    # the last release is on the rising edge half a period after the last falling one
    stop = FIRST_FALL + (2 * RELEASES - 1.5) * fit.TREF + 2e-9
    lines = fit.block_head("* wolquad detector's release retiming", corner)
    lines += [
        # reference high first, so its first falling edge is at FIRST_FALL
        f"v_ref_source ref_source 0 pulse({vdd} 0 {FIRST_FALL - REF_EDGE / 2:.5e} {REF_EDGE} "
        f"{REF_EDGE} {high:.5e} {fit.TREF:.5e})",
        f"r_ref_source ref_source ref {REF_OHM}",
        f"v_logic logic 0 {logic_source(vdd, launch=launch)}",
        f"r_logic logic rst_logic {LOGIC_OHM}",
        f"c_logic rst_logic 0 {LOGIC_ROUTE}",
        "v_fdiv fdiv 0 0",
        f"v_pfd_rst pfd_rst 0 {vdd}",
        "xpfd ref fdiv pfd_rst up upb dn dnb rst_logic rst_div ref_late vdd 0 pfd",
        # the flop starts as the reference edges before the run would have left it
        f".ic v(xpfd.ty)={vdd} v(xpfd.tq)=0",
        "c_logic_late ref_late 0 5f",
        "xbias en nb pb ipump vcas vb0 vb1 vb2 vmid vend vdd 0 bias",
        fit.bias_nodeset(vdd),
        f"v_en en 0 {vdd}",
        "xdiv2 vdd vdd vdd vdd en rst_div nb d2 vdd 0 div2_cml",
        "xdiv16 d2 rst_div out win out_logic vdd 0 div16_tspc",
        "c_logic_out out_logic 0 5f",
        "c_logic_win win 0 5f",
    ]
    saved = ["v(ref)", "v(rst_div)"]
    lines += [f".save {' '.join(saved)}",
              ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
              f"tran 5p {stop:.5e} 0 10p",
              f"wrdata {corner.workdir / (name + '.txt')} {' '.join(saved)}",
              ".endc", ".end"]
    return lines, stop


def measure_retime(corner, name="retime", launch=LAUNCH):
    """retime_delay_s at the corner, from RELEASES releases of the transistor detector."""
    lines, stop = deck(corner, name, launch)
    fit.run(corner, name, lines)
    data = loopsim.read_run(corner.workdir / f"{name}.txt", ["ref", "rst_div"], stop)
    try:
        releases = measure.crossings(data["time"], data["rst_div"], corner.vdd / 2, "fall")
    except measure.MeasureError as error:
        raise fit.FitError(f"rst_div: {error}") from error
    if len(releases) != RELEASES:
        raise fit.FitError(f"rst_div fell {len(releases)} times, expected {RELEASES}")
    return retime_delay(data["time"], data["ref"], data["rst_div"], corner.vdd / 2)
