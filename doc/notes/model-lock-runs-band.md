# The fit took its lock point in another band than the calibration

## What was seen

The first runs of bench `model` with the logic in `d_cosim` (`signoff sim
signoff/wolquad.toml model --corner C`) showed the logic's calibration ending one band above
the block fit's lock point at every corner where it ran:

| corner | fit's lock point | the logic's lock point | local Kvco from the band table, fit's / logic's (MHz/V) |
|---|---|---|---|
| tt | band 8, 0.998 V | band 9, 0.610 V | 64 / 67 |
| ss_hot | band 12, 1.116 V | band 13, 0.492 V | 30 / 69 |
| ff_cold | band 3, 0.961 V | band 4, 0.576 V | 72 / 47 |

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

The estimate from the band tables alone, before the rerun, put the bandwidth at the logic's
point at 2.08 MHz at tt, 2.05 MHz at ss_hot and 1.56 MHz at ff_cold, against 2.29, 0.88 and
2.68 MHz at the fit's point. The rerun figures are in the loop model's results.
