"""Linear phase model of the wolquad loop, G(s) = (Icp / 2 pi) Z(s) (2 pi Kvco / s) / N exp(-s Tref / 2).

Z(s) is the transimpedance from the pump current to vtune of the third-order
filter, with the varactors' load added to C3 on vtune.
"""

import argparse
import dataclasses
import math
from pathlib import Path

import numpy as np
from numpy.polynomial import Polynomial
from scipy import signal
from scipy.optimize import brentq


@dataclasses.dataclass(frozen=True)
class LoopParams:
    icp: float          # A
    r1: float           # ohm
    c1: float           # F
    c2: float           # F
    r3: float           # ohm
    c3: float           # F, filter MIM on vtune
    c_varactor: float   # F, varactor load on vtune
    kvco: float         # Hz/V
    n: float
    tref: float         # s
    delay: float | None = None   # s, the PFD's half period when None

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if value is None and field.name == "delay":
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise TypeError(f"{field.name} must be a number, not {value!r}")
            if not math.isfinite(value) or value < 0:
                raise ValueError(f"{field.name} = {value} must be finite and not negative")
        for name in ("icp", "c1", "kvco", "n", "tref"):
            if getattr(self, name) == 0:
                raise ValueError(f"{name} must be positive")

    @property
    def loop_delay(self):
        return self.tref / 2 if self.delay is None else self.delay

    @property
    def c_tune(self):
        return self.c3 + self.c_varactor

    def scaled(self, gain):
        """The same loop with Icp * R1 * Kvco multiplied by gain (through Icp)."""
        return dataclasses.replace(self, icp=self.icp * gain)


DESIGN = LoopParams(icp=400e-6, r1=14e3, c1=36e-12, c2=1.2e-12, r3=2e3,
                    c3=0.1e-12, c_varactor=0.7e-12, kvco=50e6, n=32,
                    tref=12.8e-9)


def _params(params):
    if isinstance(params, LoopParams):
        return params
    return LoopParams(**params)


# filter corners

def zero_hz(params):
    p = _params(params)
    return 1 / (2 * math.pi * p.r1 * p.c1)


def pole_hz(params):
    p = _params(params)
    series = p.c1 * p.c2 / (p.c1 + p.c2)
    return math.inf if series * p.r1 == 0 else 1 / (2 * math.pi * p.r1 * series)


def third_pole_hz(params):
    p = _params(params)
    tau = p.r3 * p.c_tune
    return math.inf if tau == 0 else 1 / (2 * math.pi * tau)


# open loop

def transimpedance(s, params):
    """vtune over the pump current, from the filter's admittances."""
    p = _params(params)
    s = np.asarray(s, dtype=complex)
    c_tune = p.c_tune
    y_zero = s * p.c1 / (1 + s * p.r1 * p.c1) + s * p.c2
    y_tune = s * c_tune / (1 + s * p.r3 * c_tune)
    return 1 / (y_zero + y_tune) / (1 + s * p.r3 * c_tune)


def open_loop(f, params):
    p = _params(params)
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return (p.icp / (2 * np.pi) * transimpedance(s, p) * (2 * np.pi * p.kvco / s)
            / p.n * np.exp(-s * p.loop_delay))


def open_loop_phase_deg(f, params):
    """Phase of G without wrapping: -90 for the VCO, the filter, and the delay."""
    p = _params(params)
    f = np.asarray(f, dtype=float)
    s = 2j * np.pi * f
    c_tune = p.c_tune
    admittance = (s * p.c1 / (1 + s * p.r1 * p.c1) + s * p.c2
                  + s * c_tune / (1 + s * p.r3 * c_tune))
    filter_deg = -np.degrees(np.angle(admittance)) - np.degrees(
        np.arctan(2 * np.pi * f * p.r3 * c_tune))
    return -90 + filter_deg - 360 * f * p.loop_delay


def _bracket(function, start):
    """Widen [low, high] around start by octaves until function changes sign."""
    low = high = start
    for _ in range(200):
        if function(low) > 0 > function(high):
            return low, high
        if function(low) <= 0:
            low /= 2
        if function(high) >= 0:
            high *= 2
    raise ValueError("no sign change found")


def crossover_hz(params):
    p = _params(params)
    log_gain = lambda f: np.log(abs(open_loop(f, p)))
    return brentq(log_gain, *_bracket(log_gain, 1e6), xtol=1e-6, rtol=1e-12)


def phase_margin_deg(params):
    p = _params(params)
    return float(180 + open_loop_phase_deg(crossover_hz(p), p))


# closed loop

def closed_loop(f, params):
    """Response of the output phase, divided by N, to the reference phase."""
    g = open_loop(f, params)
    return g / (1 + g)


def closed_loop_bw_hz(params):
    """Highest frequency at which |G / (1 + G)| falls through 1 / sqrt(2)."""
    p = _params(params)
    excess = lambda f: abs(closed_loop(f, p)) - math.sqrt(0.5)
    fc = crossover_hz(p)

    # octave steps up past any peaking until |G| is small, then back down
    # to the last octave that still holds a crossing of the -3 dB level
    high = fc
    while excess(high) >= 0 or abs(open_loop(high, p)) > 0.1:
        high *= 2
    low = high / 2
    while excess(low) < 0:
        high, low = low, low / 2
    return brentq(excess, low, high, xtol=1e-6, rtol=1e-12)


# step response

PADE_ORDER = 4

# time unit of the state-space model, to keep its matrices well scaled
TIME_UNIT = 1e-6


def _pade(order):
    coefficients = [math.factorial(2 * order - k) * math.factorial(order)
                    / (math.factorial(2 * order) * math.factorial(k) * math.factorial(order - k))
                    for k in range(order + 1)]
    numerator = Polynomial([c * (-1) ** k for k, c in enumerate(coefficients)])
    return numerator, Polynomial(coefficients)


def _state_space(numerator, denominator):
    return signal.tf2ss(numerator.trim().coef[::-1], denominator.trim().coef[::-1])


def filter_polynomials(params, time_unit=1.0):
    """Z(s) as numerator and denominator polynomials in s * time_unit."""
    p = _params(params)
    s = Polynomial([0, 1 / time_unit])
    c1, c2, c_tune = p.c1, p.c2, p.c_tune
    numerator = 1 + s * p.r1 * c1
    denominator = s * ((c1 + c2 + s * p.r1 * c1 * c2) * (1 + s * p.r3 * c_tune)
                       + c_tune * (1 + s * p.r1 * c1))
    return numerator, denominator


def step_response(t, params, pade_order=PADE_ORDER):
    """Output phase over N after a unit step of the reference phase at t = 0.

    The loop is solved as a continuous linear system with scipy.signal.lsim.
    The delay is a Pade approximant, built as its own state-space block and
    closed around the filter and VCO in feedback, because one transfer function
    of the whole loop has coefficients too far apart to solve accurately.
    """
    p = _params(params)
    t = np.asarray(t, dtype=float)

    # filter and VCO: icp kvco / n * Z(s) / s
    z_num, z_den = filter_polynomials(p, TIME_UNIT)
    s = Polynomial([0, 1 / TIME_UNIT])
    plant = _state_space(p.icp * p.kvco / p.n * z_num, s * z_den)

    # delay, solved in units of the delay and then rescaled
    if p.loop_delay > 0:
        d_num, d_den = _pade(pade_order)
        a, b, c, d = _state_space(d_num, d_den)
        rate = TIME_UNIT / p.loop_delay
        delay = (a * rate, b * rate, c, d)
    else:
        delay = (np.zeros((0, 0)), np.zeros((0, 1)), np.zeros((1, 0)), np.ones((1, 1)))

    # feedback: u = step - y, plant input = delay(u), y = plant output
    ap, bp, cp, _ = plant
    ad, bd, cd, dd = delay
    a = np.block([[ap - bp @ dd @ cp, bp @ cd],
                  [-bd @ cp, ad]])
    b = np.vstack([bp @ dd, bd])
    c = np.hstack([cp, np.zeros((1, ad.shape[0]))])
    system = signal.StateSpace(a, b, c, np.zeros((1, 1)))
    _, y, _ = signal.lsim(system, np.ones_like(t), t / TIME_UNIT)
    return y


def settling_time_s(params, step=500e-12, tolerance=10e-12, duration=None):
    """Time after a reference step until the phase error stays within tolerance."""
    p = _params(params)
    if duration is None:
        duration = 40 / crossover_hz(p)
    t = np.linspace(0, duration, 20001)
    error = step * (1 - step_response(t, p))
    outside = np.flatnonzero(np.abs(error) > tolerance)
    if len(outside) == 0:
        return 0.0
    if outside[-1] >= 0.9 * len(t):
        raise ValueError("the step has not settled within the simulated time")
    return float(t[outside[-1] + 1])


# sweeps and summary

def gain_sweep(params, spread=0.2, points=9):
    """Range of bandwidth and margin with Icp * R1 * Kvco moved by +-spread."""
    p = _params(params)
    loops = [p.scaled(gain) for gain in np.linspace(1 - spread, 1 + spread, points)]
    bandwidths = [closed_loop_bw_hz(loop) for loop in loops]
    margins = [phase_margin_deg(loop) for loop in loops]
    return {"bandwidth_hz": (min(bandwidths), max(bandwidths)),
            "margin_deg": (min(margins), max(margins))}


def summary(params):
    p = _params(params)
    return {
        "zero_hz": zero_hz(p),
        "pole_hz": pole_hz(p),
        "third_pole_hz": third_pole_hz(p),
        "crossover_hz": crossover_hz(p),
        "margin_deg": phase_margin_deg(p),
        "bandwidth_hz": closed_loop_bw_hz(p),
        "settling_s": settling_time_s(p),
        "sweep": gain_sweep(p),
    }


def plot(params, path, f_start=1e4, f_stop=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    p = _params(params)
    if f_stop is None:
        f_stop = 1 / (2 * p.tref)
    f = np.geomspace(f_start, f_stop, 400)
    fc = crossover_hz(p)
    margin = phase_margin_deg(p)

    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=(6, 5))
    gain_axis.semilogx(f, 20 * np.log10(np.abs(open_loop(f, p))))
    gain_axis.axhline(0, color="grey", linewidth=0.5)
    gain_axis.axvline(fc, color="grey", linewidth=0.5)
    gain_axis.set_ylabel("|G| (dB)")
    phase_axis.semilogx(f, open_loop_phase_deg(f, p))
    phase_axis.axhline(-180, color="grey", linewidth=0.5)
    phase_axis.axvline(fc, color="grey", linewidth=0.5)
    phase_axis.set_ylabel("phase of G (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.set_title(f"crossover {fc / 1e6:.3f} MHz, margin {margin:.1f} deg")
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Linear figures of the wolquad loop.")
    parser.add_argument("--plot", metavar="PNG", help="save the open-loop Bode plot")
    args = parser.parse_args(argv)

    figures = summary(DESIGN)
    sweep = figures["sweep"]
    print(f"zero            {figures['zero_hz'] / 1e3:8.1f} kHz")
    print(f"pole            {figures['pole_hz'] / 1e6:8.2f} MHz")
    print(f"third pole      {figures['third_pole_hz'] / 1e6:8.1f} MHz")
    print(f"crossover       {figures['crossover_hz'] / 1e6:8.3f} MHz")
    print(f"phase margin    {figures['margin_deg']:8.1f} deg")
    print(f"bandwidth       {figures['bandwidth_hz'] / 1e6:8.3f} MHz")
    print(f"500 ps step to 10 ps  {figures['settling_s'] * 1e6:.2f} us")
    low, high = sweep["bandwidth_hz"]
    print(f"Icp R1 Kvco +-20 %:  bandwidth {low / 1e6:.2f} to {high / 1e6:.2f} MHz, "
          f"margin {sweep['margin_deg'][0]:.1f} to {sweep['margin_deg'][1]:.1f} deg")
    if args.plot:
        plot(DESIGN, args.plot)
        print(f"plot            {args.plot}")


if __name__ == "__main__":
    main()
