# Bench loop took its lock point one band below the calibration

Bench `loop` found its lock point with the band search of `wolquad/loopsim.py`, which keeps the
highest band at or below 2.5 GHz with vtune at vmid. The logic keeps the lowest band above
2.5 GHz at vmid and drops one band only when its fifth race, with vtune at vend, shows that
band still running above 2.5 GHz. Every transistor run of the loop therefore started one band
too low and high on the varactor's curve (band 8 at 0.998 V at tt, where the logic locks in
band 9 at 0.609 V). Bench `model` had the same fault and was mended first
(model-lock-runs-band.md).

## Fix

The bench keeps the search, because its readings at vmid already hold the band above. It then
reads vend from the bias ladder (the same run as bench `model`), measures the band above at
vend, and repeats the logic's vend race on that reading. When the band above reaches down to
2.5 GHz there, its vtune for 2.5 GHz comes from the chord between vend and vmid and one secant
step, as the search's own band takes it from the chord over 0.6 and 1.1 V. Otherwise the bench
keeps the searched band as before. That is two open-loop runs more than before when the band
above is kept, and two fewer than the old slope and secant runs, which are then skipped.

`lock_curve` and `lock_point` still give the searched band, for bench `model`.

## Figures

At every corner the band above reached down to 2.5 GHz at vend, so every run now starts in it.
