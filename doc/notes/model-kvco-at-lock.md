# Loop bandwidth: Kvco at lock spreads too far for one pump code

## What failed

Bench `model` (`signoff sim signoff/wolquad.toml model --corner NAME`, schematic blocks at the
corner, linear model fed by them) misses the `bandwidth` row at ss_hot, ss_cold and ff_cold with
the default pump code (icode 2). Phase margin holds everywhere, with the least at ff_cold.

| corner | lock band | lock vtune (V) | Kvco at lock (MHz/V) | Icp at icode 2 (uA) | R1 (kOhm) | bandwidth (MHz) | margin (deg) |
|---|---|---|---|---|---|---|---|
| tt | 8 | 0.990 | 86.1 | 295.3 | 14.00 | 2.764 | 59.1 |
| ss_hot | 12 | 1.019 | 35.8 | 248.2 | 16.07 | 1.061 | 61.5 |
| ss_cold | 12 | 1.021 | 47.8 | 243.6 | 16.09 | 1.377 | 63.0 |
| ff_cold | 3 | 1.038 | 97.4 | 361.6 | 11.90 | 3.318 | 56.2 |

## Cause

Icp times R1 follows the supply, as planned (4.13 V at tt, 3.99 V at ss_hot). The spread is in
Kvco at lock, 2.7 to 1 between ff_cold and ss_hot against the row's 2 to 1. The lock vtune sits near
1.0 V at every corner, which is on the step of the top varactor group at tt (its step is near
0.96 V) and above it at 125 C, where the C-V curve has moved along vtune. So the local slope at
lock is high at tt and low at ss_hot, while the average over the band changes much less.

## Attempts

| attempt | run | figure |
|---|---|---|
| icode 2, the logic's default | bench `model` at each corner, table above | 1.061 MHz at ss_hot, 1.377 MHz at ss_cold, 3.318 MHz at ff_cold |
| pump code per corner, Icp scaled from the measured icode 2 current in the linear model | the same runs (the bench prints all eight codes) | tt icode 1 or 2 (1.80, 2.76 MHz), ss_hot icode 4 to 7 (1.77 to 2.96 MHz), ss_cold icode 3 to 5 (1.86 to 2.90 MHz), ff_cold icode 1 (2.18 MHz), every one with at least 55 deg |

A pump code chosen per corner would hold the row, but only from Kvco near the lock point. The
slope that the calibration can read from its races at vend and vmid does not follow Kvco at lock
(57 against 86 MHz/V at tt, 51 against 36 MHz/V at ss_hot, 73 against 48 MHz/V at ss_cold,
52 against 97 MHz/V at ff_cold), so a code picked from it makes ss_hot worse. A rule that works on these runs is
icode = min(7, max(0, round(20000 / (100 Kvco)) - 1)) with Kvco in MHz/V measured within
about 50 mV of the lock vtune, which picks 1 at tt, 5 at ss_hot, 3 at ss_cold and 1 at ff_cold (1.80, 2.16, 1.86 and
2.18 MHz, with 60.5, 62.1, 62.9 and 57.5 deg). The bench prints the code that this rule
picks and the loop figures with it (`rule_icode`, `rule_bw_mhz`, `rule_pm_deg`), but the rows
are judged at icode 2, which is what the logic sets. The logic would need a third preset voltage
near 1.0 V, or a slope read after lock, to apply the rule.

The other fix is in the QVCO: centring the varactor groups' steps in the 0.4 to 1.3 V window so
Kvco at lock stays within +-20 %, which also removes the dependence on where vtune lands.

## On the 4 nH QVCO

The CI run on a clean clone of commit 1c9b377 (bench `model` at each corner, schematic blocks,
icode 2) gave these figures. The linear model also prints every pump code, with Icp scaled from
the measured icode 2 current.

| corner | lock band | lock vtune (V) | Kvco at lock (MHz/V) | slope from vend to vmid (MHz/V) | bandwidth at icode 2 (MHz) | margin (deg) | codes inside 1.5 to 3.0 MHz |
|---|---|---|---|---|---|---|---|
| tt | 8 | 0.998 | 72.8 | 64.5 | 2.285 | 61.7 | 1, 2 |
| ss_hot | 12 | 1.116 | 29.5 | 59.6 | 0.880 | 60.2 | 5, 6, 7 |
| ss_cold | 12 | 1.045 | 60.1 | 78.8 | 1.739 | 63.7 | 2, 3 |
| ff_cold | 3 | 0.961 | 80.3 | 48.5 | 2.678 | 59.3 | 1, 2 |

No single code serves all four corners, and ss_hot is the only corner that icode 2 misses. The
slope that the races could read between vend and vmid is again no guide to Kvco at lock (59.6
against 29.5 MHz/V at ss_hot).

At ss_hot the search keeps band 12 because band 13 still runs above 2.5 GHz at vend. Band 13
gives 2.521 GHz at vmid, and with the lower half's slope of about 60 MHz/V it would lock near
0.5 V, where Kvco is about twice that at 1.12 V. The lock vtune therefore lands on the flat top
of band 12 only because the choice between two bands is made at vend. A lower vend would move
it, but vend went up to 0.45 V to keep every slide point of the race locking inside the window
(logic-race-latency-bias.md), and a lock near 0.5 V leaves little room for the droop and the
temperature drift after lock. This is analysis from the band table of that run, not a run of
the loop in band 13.

## At the calibration's lock point

Bench `model` now takes its figures where the logic's calibration ends, one band above the
earlier lock point, so vtune sits between vend and vmid. Runs of
`signoff sim signoff/wolquad.toml model --corner C` on the merged tree (schematic):

| corner | lock band, vtune | Kvco at lock (MHz/V) | slope from vend to vmid (MHz/V) | bandwidth at icode 2 (MHz) | margin (deg) | codes inside 1.5 to 3.0 MHz |
|---|---|---|---|---|---|---|
| tt | 9, 0.609 V | 67.8 | 66.6 | 2.083 | 60.4 | 2, 3 |
| ss_hot | 13, 0.492 V | 61.3 | 61.1 | 1.763 | 61.8 | 2, 3 |
| ss_cold | 13, 0.608 V | 85.4 | 81.7 | 2.532 | 60.0 | 1, 2 |
| ff_cold | 4, 0.576 V | 43.7 | 49.9 | 1.427 | 55.6 | 4, 5 |

The row now misses only at ff_cold. At this lock point the slope between vend and vmid follows
Kvco at lock within 14 %, so a calibration that measured it could set the pump code. The races
give only the sign of a frequency difference, so such a measurement needs a frequency count,
which the logic does not have yet. This is a reading of the runs above, not a fourth attempt.

A count of `fdiv` edges resolves only 2.5 GHz/M, so reading the 21 MHz chord at ff_cold to 10 %
would take about 1190 reference cycles a point. A gated counter of about 8 bits on the
divide-by-2's output resolves 156 MHz/M and needs about 74 cycles a point, so two presets and
their settling cost about 2.3 µs of cold lock. The logic can then set the pump code from the
chord (codes 4 to 5 at ff_cold, 2 to 3 at tt and ss_hot, 1 to 2 at ss_cold hold the row in the
table above). That counter and the rule are not built yet, so the row stays open and is not
called out of reach.
