# The fit took its lock point in another band than the calibration

## What was seen

The first runs of bench `model` with the logic in `d_cosim` (`signoff sim
signoff/wolquad.toml model --corner C`) showed the logic's calibration ending one band above
the block fit's lock point at every corner where it ran (at ss_cold, where no lock run is
made, the same vend race on the band table gives the same result):

| corner | fit's lock point | the logic's lock point | local Kvco from the band table, fit's / logic's (MHz/V) |
|---|---|---|---|
| tt | band 8, 0.998 V | band 9, 0.610 V | 64 / 67 |
| ss_hot | band 12, 1.116 V | band 13, 0.492 V | 30 / 69 |
| ff_cold | band 3, 0.961 V | band 4, 0.576 V | 72 / 47 |
| ss_cold | band 12, 1.045 V | band 13, 0.61 V | 54 / 83 |

Kvco, the pump current, the varactor load, the spur and the droop were all measured at the
fit's point, and the rows `bandwidth` and `phase_margin` are defined in the band that the
calibration picks.

## Cause

The fit's band search (`lock_curve` in the loop scripts) keeps the highest band that runs at
or below 2.5 GHz with vtune at vmid. The logic keeps the lowest band that runs above 2.5 GHz at
vmid, and steps one band down only when its vend race shows that this band cannot reach down
to 2.5 GHz. At tt band 9 gives 2.516 GHz at vmid and 2.489 GHz at vend (0.45 V), so the logic
keeps it. The two agree only when the upper band still runs above 2.5 GHz at vend.

## Fix

Bench `model` still runs the fit's search, because its readings at vmid are the band table's
middle column. It then measures the band above at 0.4, 0.85 and 1.3 V as well, reads vend
from the bias ladder, and repeats the logic's vend race on the table. The band that wins and
the vtune where its tuning curve crosses 2.5 GHz are the lock point for every later
measurement. The bench prints a line if the logic in `d_cosim` ends elsewhere.

## Figures before and after

Both columns are from `signoff sim signoff/wolquad.toml model --corner C`, the first with
the fit's lock point and the second with the calibration's.

| corner | Kvco at lock (MHz/V) | bandwidth (MHz) | phase margin (deg) | spur (dBc) |
|---|---|---|---|---|
| tt | 72.8, then 67.8 | 2.285, then 2.083 | 61.65, then 60.38 | −99.7, then −87.5 |
| ss_hot | 29.4, then 61.3 | 0.880, then 1.763 | 60.19, then 61.79 | −110.8, then −82.4 |
| ss_cold | 60.1, then 85.4 | 1.739, then 2.532 | 63.71, then 59.99 | −82.9, then −81.8 |
| ff_cold | 80.3, then 43.7 | 2.678, then 1.427 | 59.34, then 55.60 | −98.8, then −94.1 |

So the bandwidth row is now met at ss_hot and missed at ff_cold, where the calibration's band
sits low on the varactor's curve. Phase margin holds at every corner run.
