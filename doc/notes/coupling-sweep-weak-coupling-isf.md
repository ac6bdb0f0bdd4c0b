# Coupling sweep: no ISF below a ratio of 0.5

## What failed

`make coupling-sweep` estimates the QVCO's phase noise at each coupling ratio with the charge-kick
ISF and held `.noise` of `model/noise.py`, on patched copies of the extracted array at tt (band 9,
vtune 0.741 V). At ratios of 0.30 and 0.40 the kick fits left rms residuals of 1.106 and
0.550 mrad against steps of 10.99 and 10.84 mrad rms, that is 10.1 % and 5.1 %, over the 5 %
that the ISF accepts, so those points have no phase-noise estimate. The phase runs of the same
points ran and are in the sweep's table.

## Cause

Each kick pair kicks the I tank and a quarter period later the Q tank, so the exchange of phase
between the cores cancels and one common step is left. The fit takes one step for both tanks.
With weak coupling the cores hold their phase difference more loosely, so the part of the kick
that moves one core against the other decays more slowly and is left in the crossings that the
fit reads. Spacing the kicks 12 periods apart and reading them from 8 periods after each (twice
bench `model`'s 6 and 4) did not help: at 0.30 the residual was 10.8 % (1.263 against
11.68 mrad). At the design ratio those longer kicks gave −115.01 dBc/Hz at 1 MHz against
−115.07 with bench `model`'s, so the estimate itself does not depend on the spacing there.

## Fix

None yet. The sweep keeps bench `model`'s kicks, reports the two points as not estimated and
exits with an error. A fit with a step of its own for each tank, or kicks into both tanks at once
at their own phases, could read the weaker couplings.
