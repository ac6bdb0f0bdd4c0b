# QVCO benches: transient aborted at its last point

## What failed

Runs of 28 and 30 ns with an 8 ps step limit stopped with "Timestep too small" at exactly the
stop time (timestep 1e-23, at a DC source's branch). The waveform was complete, but ngspice
reports the run as aborted and prints an error, which voids a sign-off run. At 30 ns it hit one
of 16 runs at tt and all 16 at ss, 125 C. No 8 or 20 ns run showed it.

## Cause

The last step is cut to land on the stop time. When the accumulated time falls a rounding error
short of it, the remaining step is far below the minimum and the run is abandoned. Whether this
happens depends on the exact step sequence, so it came and went with the stop time (28 and 30 ns
failed, 29.5 and 30.1 ns passed) and with the step limit (7 and 10 ps passed at 30 ns).

## Fix

The Q-ahead runs stop at 29.5 ns. This is a workaround, not a cure: if the message comes back at
another corner, move the stop time by a fraction of a nanosecond.
