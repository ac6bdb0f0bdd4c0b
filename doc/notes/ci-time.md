# CI time on 8 cores

The CI time table (architecture, Budgets) gives the whole CI 75 minutes on 8 cores and each
run a share. The CI runs on clean clones of commits 26a7f0d, d26938c and 864176a took 103, 90 to
95 and about 89 minutes. Those runs, and the development runs that their times were compared
with, shared the machine with other simulations, so their times are longer than the runs
alone would be.

## CI run on a clean clone of commit 0d1c438

`.ci/run` with an empty HOME on an otherwise idle machine ended green in 2220 s (37.0 min):
pytest in 13 s, the benches in 1657 s and the two faults in 530 s. Run times from the start of
each run's command to its last log line:

| bench | runs | share (min) | each run (min) |
|---|---|---|---|
| loop | 4 | 30 | 21.1 to 22.8 |
| model | 4 | 12 | 8.8 (ss_cold), 9.7 (tt), 11.5 (ss_hot), 12.9 (ff_cold) |
| logic | 1 | 15 | 16.8 |
| vco | 8 | 8 | 5.4 to 8.7 (tt at −40 °C 8.7, tt at 125 °C 7.5, the rest 7.0 or less) |
| faults | 2 | 15 in all | 8.8 wall (the circuit fault reruns bench model at four corners, 6.8 to 8.8 min each) |

The whole CI fits its 75 minutes, but three runs were over their shares: bench model at
ff_cold, bench logic, and bench vco at tt and −40 °C. In the first 20 minutes each of the four
loop runs had up to three simulations going (the settling run and two balance runs side by
side), so 16 simulations shared the 8 cores, and every run that started then was slowed.

## Changes after it

- Bench loop runs its two balance runs one after the other, beside the settling run, which is
  the longer branch by two to five minutes anyway. Each loop run then has two simulations at
  most.
- Bench logic runs its 25 cases two at a time. Their times add up to 1008 s in that CI run.

Bench logic with two workers (`signoff sim signoff/wolquad.toml logic --corner tt` on commit
c590977, beside two loop runs) gave no failure in 25 cases in 7.3 minutes.

## CI run on a clean clone of commit 9f42ddf

Green in 2069 s (34.5 min): pytest in 11 s, the benches in 1587 s, the faults in 454 s.

| bench | runs | share (min) | each run (min) |
|---|---|---|---|
| loop | 4 | 30 | 21.3 to 23.7 |
| model | 4 | 12 | 6.4 (ss_cold), 9.0 (tt), 9.8 (ss_hot), 10.3 (ff_cold) |
| logic | 1 | 15 | 11.4 |
| vco | 8 | 8 | 5.1 to 6.4 for the five runs that started after 16:54, 8.8 (tt, 125 °C), 9.7 (ss_hot, −40 °C) and 10.0 (tt, −40 °C) for the three that started beside the loop runs |
| faults | 2 | 15 in all | 7.6 wall |

Bench model and bench logic now fit their shares, but the vco runs that started while the four
loop runs each had two simulations going took 8.8 to 10 minutes, with 12 to 14 simulations on
the 8 cores, where the later ones took 5 to 6.4. The loop's second simulation gained the loop
nothing there, because its two branches each ran about 1.6 times slower than alone.

## Loop runs in turn

From the commit after 9f42ddf, bench loop runs its parts in turn again, one simulation at a time,
so every run in CI has a core to itself except bench logic's second case.

## CI run on a clean clone of commit b515111

Green in 1890 s (31.5 min): pytest in 10 s, the benches in 1455 s, the faults in 412 s. Every
run fits its share, and every row gave the same figure as in the runs on 9f42ddf.

| bench | runs | share (min) | each run (min) |
|---|---|---|---|
| loop | 4 | 30 | 21.1 (tt), 21.6 (ss_hot), 20.5 (ss_cold), 24.2 (ff_cold) |
| model | 4 | 12 | 6.8 (tt), 7.2 (ss_hot), 5.8 (ss_cold), 8.0 (ff_cold) |
| logic | 1 | 15 | 6.9 |
| vco | 8 | 8 | 4.5 to 5.9 |
| faults | 2 | 15 in all | 6.9 wall (bench model reruns 5.2 to 6.8 each) |

The loop runs in turn took no longer than with two simulations at once (20.5 to 24.2 minutes
against 21.3 to 23.7), and the runs beside them took 0.6 to 0.8 of their times in the run on
9f42ddf. The loop at ff_cold is the longest run and sets the benches' 24.3 minutes.

## CI run on a clean clone of commit 8020790, the array extracted

Green in 2363 s (39.4 min): the build and pytest in about a minute, the drawn array's
configuration in 17 s, the benches in 1701 s and the faults in 618 s. The last development
runs of the noise budget shared the machine for the first 13 minutes. Every run fits its share.

| bench | runs | share (min) | each run (min) |
|---|---|---|---|
| loop | 4 | 30 | 26.5 (tt), 25.4 (ss_hot), 25.5 (ss_cold), 28.3 (ff_cold) |
| model | 4 | 12 | 11.1 (tt), 10.7 (ss_hot), 8.9 (ss_cold), 7.9 (ff_cold) |
| logic | 1 | 15 | 7.4 |
| vco | 8 | 8 | 5.4 to 7.2 |
| faults | 2 | 15 in all | 10.3 wall |

Against the run on b515111 the loop runs grew by 4 to 5 minutes and the vco runs by about 1.
The folded extraction simulates about 10 % slower than the schematic array in a QVCO transient
(`extracted-array-fingers.md`), and the noise budget adds 3 to 3.5 minutes to bench model at tt,
ss_hot and ss_cold, which also lengthens the circuit fault's reruns. The loop at ff_cold and
bench model at tt are within 2 minutes of their shares.

## CI run on a clean clone of commit 4b4d81a, the pump's lvt pass devices and nb's filter in

`.ci/run` with an empty HOME and CI=true on an otherwise idle machine ended green in 2201 s
(36.7 min): set-up, build and pytest (484 tests) in about a minute, `signoff/qvco_array.toml`
SIGNOFF PASS in 17 s, the wolquad benches in 1553 s and its two faults in 603 s (both caught).

| bench | runs | share (min) | each run (min) |
|---|---|---|---|
| loop | 4 | 30 | 23.7 (tt), 22.9 (ss_hot), 23.4 (ss_cold), 25.8 (ff_cold) |
| model | 4 | 12 | 10.4 (tt), 10.6 (ss_hot), 8.9 (ss_cold), 6.3 (ff_cold) |
| logic | 1 | 15 | 7.2 |
| vco | 8 | 8 | 5.1 to 6.6 |

Loop runs are from their own `time_total_s`, model runs from `total_time_s`, logic and vco
from their run folders' first and last file times.
