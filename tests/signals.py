"""Logic-level test waveforms shared by the tests of the logic's model."""

import numpy as np

VDD = 1.8
TREF = 12.8e-9


def square(time, edges, width=TREF / 2, ramp=50e-12):
    """Logic level high for `width` after each rising edge."""
    level = np.zeros_like(time)
    for edge in edges:
        rise = np.clip((time - edge) / ramp + 0.5, 0, 1)
        fall = np.clip((time - edge - width) / ramp + 0.5, 0, 1)
        level = np.maximum(level, rise - fall)
    return VDD * level


def step(time, at, rising=True):
    level = np.clip((time - at) / 50e-12 + 0.5, 0, 1)
    return VDD * (level if rising else 1 - level)
