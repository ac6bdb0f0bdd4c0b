"""I/Q trim step per code and the code where I leads Q by 90 deg, from the QVCO on transistors."""

import math

from model import fit
from wolquad import loopsim, measure

CODES = (15, 17)
STOP = 24e-9
SETTLE = 14e-9


def step_and_crossing(phases):
    """Lead change per code and the code where the lead passes 90 deg, from two codes' leads.

    The lead of I over Q falls as the code rises, as in the sensor model.
    """
    if len(phases) != 2:
        raise fit.FitError(f"{len(phases)} trim codes, need 2")
    (low, lead_low), (high, lead_high) = sorted(phases.items())
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in (lead_low, lead_high)):
        raise fit.FitError(f"trim leads must be finite numbers: {phases}")
    if not (60 < lead_low < 120 and 60 < lead_high < 120):
        raise fit.FitError(f"I does not lead Q by 60 to 120 deg: {phases}")
    if high == low:
        raise fit.FitError("the two trim codes are equal")
    step = (lead_low - lead_high) / (high - low)
    if not 0 < step < 10:
        raise fit.FitError(f"trim step {step:.3f} deg a code is not a falling lead of under 10 deg")
    return step, low + (lead_low - 90) / step


def lead_deg(data, start, end=math.inf):
    """Lead of I over Q between start and end, from the differential tank voltages."""
    keep = (data["time"] > start) & (data["time"] < end)
    time = data["time"][keep]
    i = data["xpll.ip"][keep] - data["xpll.in"][keep]
    q = data["xpll.qp"][keep] - data["xpll.qn"][keep]
    return measure.phase_lag_deg(time, i, q, 0.0)


def measure_leads(corner, band, vtune, codes=CODES):
    """Open loop at the lock point, one run a trim code; returns code to lead and its drift."""
    vdd = corner.vdd
    lines = loopsim.deck_head("* wolquad I/Q lead against the trim code", corner.header,
                              corner.netlist, vdd)
    lines += loopsim.code_sources(vdd, band)
    lines += [f"v_div_rst div_rst 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)", f"v_pfd_rst pfd_rst 0 {vdd}",
              f"v_tune vtune 0 {vtune:.5f}",
              ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale"]
    waves = "v(xpll.ip) v(xpll.in) v(xpll.qp) v(xpll.qn)"
    for index, code in enumerate(codes):
        lines += [f"alter v_t{k} dc = {vdd * bit:.4f}" for k, bit in enumerate(loopsim.bits(code, 5))]
        lines += [f"tran 5p {STOP:.4e} 0 {loopsim.MAX_STEP}",
                  f"wrdata {corner.workdir / f'trim_{index}.txt'} {waves}"]
    lines += [".endc", ".end"]
    fit.run(corner, "trim", lines)

    leads, drifts = {}, {}
    for index, code in enumerate(codes):
        data = loopsim.read_run(corner.workdir / f"trim_{index}.txt",
                                ["xpll.ip", "xpll.in", "xpll.qp", "xpll.qn"], STOP)
        middle = (SETTLE + STOP) / 2
        leads[code] = lead_deg(data, SETTLE)
        drifts[code] = lead_deg(data, middle) - lead_deg(data, SETTLE, middle)
    return leads, drifts
