# The logic's calibration picks another band than the block fit

## What was seen

Bench `model` now runs the logic in `d_cosim` around the phase-domain model fitted at the
corner. At tt (`signoff sim signoff/wolquad.toml model --corner tt`) the logic's calibration
ends in band 9 with vtune at 0.610 V, while the block fit takes its lock point in band 8 at
0.998 V. Kvco, the pump current and the varactor load are measured at that point, and the
linear loop's bandwidth and phase margin are computed there.

## Cause

The fit's band search (`lock_curve` in the loop scripts) keeps the highest band that runs at
or below 2.5 GHz with vtune at vmid. The logic keeps the lowest band that runs above 2.5 GHz at
vmid, and steps one band down only when its vend race shows that the band cannot reach down to
2.5 GHz. At tt band 9 gives 2.516 GHz at vmid and 2.486 GHz at 0.4 V, so the logic keeps it.
The two searches agree only when the upper band cannot reach 2.5 GHz at vend.

## Consequence

The rows `bandwidth` and `phase_margin` are defined in the band that the calibration picks.
From the band table the local Kvco of band 9 at 0.61 V is about 67 MHz/V, against 72.8 MHz/V
measured at the fit's point, so the figures at tt would move a little. The lock runs
themselves are not affected, because the model's oscillator follows the band table in
whichever band the logic sets. Bench `model` measures the upper band at all three table
voltages for this reason, and prints a line whenever the logic's band differs from the fit's.

## Not done

The fit's lock point was not moved to the logic's band. That needs the band table and the
preset voltages before the Kvco and pump runs, which reorders the fit.
