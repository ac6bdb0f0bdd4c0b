# Transistor loop run takes longer than 30 minutes

The whole loop on transistors at tt (bench `loop`) needs about 160,000 time points for
1.6 us at a 10 ps step, and each point costs about 14 ms (3.8 Newton iterations over about 450
MOSFETs, 100 poly resistors and the varactors). The settling run alone took 49 minutes in
development on a loaded machine, against the 30 minutes that CI aims at.

A profile of a 24 ns open-loop run showed the QVCO and bias at about a quarter of the cost and
the pump (97 MOSFETs), the dividers, the four buffers and the idle sensor at the rest. A 20 ps
step made the run 1.5 times faster but moved the oscillator by 0.36 %, so the step stays at
10 ps.

Not fixed yet. The loop bench runs the whole transistor loop at tt only, with a 90 minute
limit, and the other corners wait for the two-run form (a behavioural settling run and ten
reference cycles on transistors). Fewer devices in the pump and the sensor, and a smaller
starting step with a shorter run, are the next things to try.

The first CI run simulated 2.2 us and was stopped by the bench's 90 minute limit, with the band
search taking 8.5 minutes before it. The run now stops at 1.6 us (the development run had settled
to 3.2 ps of spread there), starts from a smaller step and a preset vtune refined by one secant
step, and the limit is 115 minutes.

The other corners now use the two-run form, and none of its parts simulates the carrier for
long. At ss_hot (run of the loop bench with `signoff sim`) the open-loop lock point took 319 s,
the 3 µs settling run with the phase-domain oscillator and divider and transistor bias, detector,
pump and filter took 407 s (162 k time points at a 20 ps step), the two release runs on
transistors took 141 s and 177 s, the ten transistor cycles 455 s and the behavioural model 6 s,
about 25 minutes in all.

## Two-run form at every corner

The CI run on 26a7f0d took 60 minutes for the whole tt run and 32 to 43 minutes for the two-run
form at the other corners, against a share of 30 minutes a corner. The bench now runs the two-run
form at tt too. The whole transistor run at tt is kept, and runs only when the environment sets
`WOLQUAD_LOOP_WHOLE=1` (signoff passes the environment through to the bench):

```
WOLQUAD_LOOP_WHOLE=1 signoff sim signoff/wolquad.toml loop --corner tt
```

At tt the power row is read from the ten transistor cycles of the two-run form. Every block runs
there (the detector and pump active, the four phases loaded with 100 fF), as in the last ten
cycles of the whole run.

The bench prints `time_*_s` for each part. Partial runs of the first version of this change
(`signoff sim`, schematic, both corners side by side on a machine at a load of about 9 on 8
cores) gave the lock point in 479 s at tt and 710 s at ff_cold, and the release run in 245 s at
tt. Each 14 ns open-loop run took 70 to 85 s at tt and 105 to 125 s at ff_cold, of which the
operating point was about 16 s at tt and 36 s at ff_cold.

| cut | before | now | why it holds |
|---|---|---|---|
| start-up kick of the transistor runs of the two-run form | 200 µA for 60 ps | 4 mA for 60 ps | the tanks are at 0.76 V differential within 2 ns at tt instead of 4 to 25 ns |
| open-loop tuning runs | 24 ns, read from 14 ns | 14 ns, read from 6 ns | reads about 90 ppm above the later window at tt (table below), far inside the band steps of 1 %, and the release run moves the fitted curve onto the loop's own frequency |
| dividers' release in the transistor runs | 19.35 ns | 6.55 ns | the release's kick is over 12 ns later |
| free-running frequency read from | 38.4 ns | 25.6 ns | |
| first active edge after | 64 ns | 38.4 ns | each of the release, balance and cycles runs is 25.6 ns shorter |

The whole tt run keeps the old kick, because its reference was placed against the oscillator's
phase after that start (`REF_ADVANCE`).

Two open-loop runs at tt in band 9 at 0.64 V (24 ns, scratch decks of the tuning run) gave in
2 ns windows:

| window (ns) | 200 µA kick (GHz) | 4 mA kick (GHz) |
|---|---|---|
| 2 to 4 | 2.49718 (swing 0.71 V) | 2.49943 (swing 0.76 V) |
| 6 to 8 | 2.50008 | 2.50013 |
| 14 to 16 | 2.49986 | 2.49982 |
| 22 to 24 | 2.49972 | 2.49972 |
| read 6 to 14 | 2.499993 | 2.499984 |
| read 14 to 24 | 2.499793 | 2.499774 |

The swing keeps falling slowly for tens of nanoseconds with either kick, so the frequency drifts
down by about 9 ppm/ns, and a shorter read cannot wait for it. Q followed I by 99 ps (a quarter
period) with the strong kick, so the start keeps I ahead.

### Attempt: a 50 ps step limit in the settling run

The phase-domain settling run took 407 s at ss_hot with a 20 ps step limit, with every step at
the limit. A 50 ps limit was tried, on the idea that between edge pairs only vtune moves. At tt it
had not finished after 16 minutes of wall time (13 minutes of CPU), and a second deck with the
same limit had not finished after 13, so the larger limit made the run slower, not faster. The
limit is back at 20 ps.

### Attempt: a nodeset from the first operating point

Every transistor run finds its operating point from scratch, through gmin stepping at tt and
source stepping at ff_cold (about 16 and 36 s on the loaded machine). The first open-loop run was
made to print its operating point, and every later run took the internal nodes as a nodeset. At
tt a scratch op in band 9 took 12.6 s from scratch and 6.2 s from a band-8 nodeset (whole
ngspice runs), and in the bench the tt lock point gave the same band frequencies and preset vtune
as without it. At ff_cold the second open-loop run (band 4 from the band-8 nodeset) stopped with
`Timestep too small` at the initial time point, after the varactor's `cosh` overflowed in
`xpll.xvco.xcore_q.xv_v0n`, so the operating point reached from the nodeset was not a usable one.
The nodeset was taken out. The tt run of the table below still had it, and its lock point matched
the run without it.

## Transistor runs that do not wait for the settling run

In the CI run on a clean clone of commit 864176a the two-run form took 69 to 83 minutes a corner,
against a share of 30, and its settling run with the logic was 30 to 34 minutes of it. The
transistor runs waited for the settling run only for three things: the codes that the logic
holds, the settled vtune to start from, and the static error to place the balance runs around.
The codes are the ones that the bench writes into the forced-code registers, and the settling
run still fails when the logic holds others. The transistor runs now start from the fitted lock
point (moved onto the release run, less the vtune that the oscillator's start-up leaves behind),
and the bench checks afterwards, as before, that the ten cycles started within 5 mV of the vtune
where the settling run settled. The balance runs are placed at −10 and −40 ps, which lie around
or near the transistor loop's own static error at every corner (−17 to +1 ps so far), and the
balance point is interpolated or extrapolated from them as before. So the settling run runs in
a thread beside the two balance runs and then the ten cycles, and the bench's time is the lock
point, the release run and the longer of the two branches.

The runs on commit 8761c5f (`signoff sim signoff/wolquad.toml loop --corner C`, schematic, the
four corners side by side with one run of bench `vco` on an otherwise idle 8-core machine) met
every row of the bench at every corner and started the ten cycles 0.2 to 0.8 mV from the
settled vtune. Their times in seconds:

| corner | lock point | release | balance runs | ten cycles | settling run | model | whole |
|---|---|---|---|---|---|---|---|
| tt | 197 | 93 | 145, 145 | 236 | 595 | 57 | 942 |
| ss_hot | 240 | 103 | 134, 141 | 193 | 537 | 193 | 1075 |
| ss_cold | 104 | 91 | 73, 77 | 281 | 589 | 88 | 873 |
| ff_cold | 166 | 129 | 187, 188 | 268 | 621 | 95 | 1013 |

The settling run is now the longer branch by two to five minutes. So from commit c590977 on the
two balance runs run one after the other, and each loop run has two simulations at most. Its
runs at tt and ff_cold (`signoff sim`, side by side, schematic) gave the same figures as above in
912 and 999 s, the balance runs taking 73 to 117 s each.

In CI, though, the benches already take one core a run, so a second simulation in each loop run
only slows the runs beside it (`doc/notes/ci-time.md`). In the CI run on 9f42ddf the settling
run took 850 to 965 s and the transistor branch 760 to 950 s, against 510 to 620 s and 350 to
450 s in the development runs. The bench therefore runs everything in turn again, keeping the
fixed balance errors and the start from the fitted lock point, so its decks are the ones above
and its figures the same. In the CI run on a clean clone of commit b515111 the bench ran in
turn in 1264 s at tt, 1296 s at ss_hot, 1227 s at ss_cold and 1454 s at ff_cold, against a share
of 30 minutes, with every figure as in the runs above.

### Attempt: the settling run at a 200 ps step

The settling run's step limit was raised from 20 to 200 ps. The phase-domain oscillator runs at
the divided frequency, so the limit only matters between edges. The tt and ss_hot decks of the
runs on commit 59722f8 were run again stand-alone with the 20 ps limit (`ngspice -b` on a copy of
each deck, schematic):

| corner | step limit (ps) | time points | CPU (s) | first error (ps) | spread (ps) | static error (ps) | settled vtune (V) |
|---|---|---|---|---|---|---|---|
| tt | 200 | 56,156 | 240 | 815.93 | 0.70 | −24.11 | 0.64690 |
| tt | 20 | 160,948 | 506 | 815.68 | 0.60 | −24.21 | 0.64690 |
| ss_hot | 200 | 54,351 | | 807.33 | 4.29 | −19.67 | 0.51425 |
| ss_hot | 20 | 156,679 | 461 | 812.90 | 3.16 | −20.11 | 0.51435 |

The ss_hot deck at 200 ps was not run stand-alone, so its CPU time is not given. The 200 ps
limit halves the run's CPU time at tt, but at ss_hot it moves the first error by 5.6 ps and
the spread, which row `lock` judges, by 1.1 ps. With the settling run now beside the transistor
runs, it is no longer the longest branch by much, so the limit stays at 20 ps.
