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
keeps the searched band as before. When the band above is kept, its vend run and secant run
take the place of the searched band's runs at 0.6 and 1.1 V and its secant run, so the lock
point costs one open-loop run less, plus the ladder's short run.

`lock_curve` and `lock_point` still give the searched band, for bench `model`.

## Figures

`signoff sim signoff/wolquad.toml loop --corner C` after the merge of the lengthened replica
(schematic, four runs side by side). At every corner the band above reached down to 2.5 GHz at
vend, so every run now starts in it:

| corner | searched band | band above at vend | calibration's lock point | bench `model`'s, last CI run | lock point time (s) |
|---|---|---|---|---|---|
| tt | 8 | 2.4883 GHz at 0.4500 V | band 9, 0.6431 V | band 9, 0.6091 V | 373 |
| ss_hot | 12 | 2.4949 GHz at 0.4275 V | band 13, 0.5119 V | band 13, 0.4920 V | 384 |
| ss_cold | 12 | 2.4834 GHz at 0.4276 V | band 13, 0.6341 V | band 13, 0.6084 V | 382 |
| ff_cold | 3 | 2.4946 GHz at 0.4725 V | band 4, 0.6042 V | band 4, 0.5757 V | 536 |

The two benches agree on the band and differ by 20 to 34 mV in vtune. Bench `model` reads vtune
from its band table, a curve through 0.4, 0.85 and 1.3 V, while bench `loop` measures a point
near 2.5 GHz and takes one secant step from it, so its vtune holds the curve's bend between
the table's points.

The two-run form at the calibration's point, from the same runs, against its figures at the
band below in brackets (from the note "Two-run form: the start state of the transistor
cycles", section "With the detector's replica"):

| figure | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|
| settling run spread (ps) | 0.39 (was 0.47) | 1.74 (0.21) | 0.07 (0.36) | at most 10 |
| step (ps) | 799 (799) | 799 (797) | 798 (798) | at least 500 |
| whole loop's static error (ps) | −2.8 (−7.5) | +1.1 (−5.8) | −17.7 (−19.5) | |
| ratio | 31.9959 (31.9976) | 32.0053 (31.9951) | 31.9956 (31.9928) | 31.99 to 32.01 |
| error removed in ten cycles (%) | 54.7 (27.7) | 65.7 (54.1) | 37.0 (56.7) | at least 10 |
| model against transistors (%) | 9.3 (5.6) | 11.6 (9.2) | 3.1 (14.3) | at most 20 |
| run time (min) | 35 (33) | 35 (32) | 46 (42) | |

At tt the whole loop still runs with its codes and release from sources, from the same lock
point (loop-logic-tt.md); the README gives its figures from the CI run.
