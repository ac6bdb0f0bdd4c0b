# Run time of bench model

Bench `model` took 16 to 25 minutes a corner in the CI run on a clean clone of commit 26a7f0d,
against a share of 12 minutes a corner in the CI time table (architecture, Budgets). Its time
counts twice, because the circuit fault `lpf_r1_halved` reruns it at all four corners after the
other benches. We aim at 9 minutes for a lone run on the development machine.

## Where the time went

The bench prints the wall time of each part. One lone run at tt of the bench as it stood
(`signoff sim signoff/wolquad.toml model --corner tt` on commit 90e76a3, schematic blocks) took
2205 s, which is 2.3 times the 16 minutes of CI. The development machine was fully loaded by
other runs at the time (load average about 9 on 8 cores), so the times below are best read
against each other.

| part | runs | time (s) | share |
|---|---|---|---|
| lock: band search, two points at 0.6 and 1.1 V and a secant point in the searched band | 7 open-loop runs of 24 ns | 756 | 34 % |
| table: the searched band and the band above at 0.4 and 1.3 V | 4 open-loop runs of 24 ns | 433 | 20 % |
| spur: detector, pump, filter and bias in lock | 3 runs of 12 reference cycles | 505 | 23 % |
| oscillator: Kvco at lock, latency, replica, varactor load | open-loop runs of 35 and 30.6 ns | 290 | 13 % |
| cold lock and relock, logic in `d_cosim` | 2 | 164 | 7 % |
| pump, filter, ladder, preset, droop | | 58 | 3 % |

An open-loop run of the whole loop costs about 3.5 s a simulated nanosecond here, plus about
20 s to read the netlist and find the operating point. The spur runs cost about 11 ms a time
point at the 10 ps step.

## What was cut

- The open-loop tuning points run for 12 ns and are read from 5 to 12 ns, not for 24 ns read
  from 14 to 24 ns. The tank swing is within 1 % of its final value 5 ns after the start-up kick,
  and the frequency settles sooner. A slow drift remains, so every point now reads higher than
  before, by 0.15 to 0.22 MHz at 0.4 and 0.85 V and by 0.02 MHz at 1.3 V (the nine points of the
  tt run above, read both ways). That moves the lock vtune down by about 3 mV.
- The two runs at the lock point release the dividers at 6 ns and read the frequency from 6 to
  16 ns, 8 ns earlier than before. That is 20 periods at 2.5 GHz, so the dividers are released at
  nearly the same oscillator phase and read the same latency within a few ps. The lower run
  stops at 27 ns and the upper at 22.6 ns.
- Only the band where the calibration locks is read at 0.4 and 1.3 V. In every corner of the
  calibrated loop that is the band above the searched one, so the searched band's two table points
  and the chord and secant points that found its vtune (five runs) were never used by any row.
  The lock vtune comes from the measured curve of that band in either case. The band below is
  still read when the logic's vend race drops to it, or when the band above is within 5 MHz of
  2.5 GHz at vend (the races' threshold moves by about 3 MHz at 1 ns of latency), so the logic
  in `d_cosim` always locks in a measured band.
- The ladder's voltages for the band choice come from a run that stops just after the preset
  step, not from a whole 3 µs preset run.
- The spur search starts at the replica delay that the oscillator runs measured, not at zero
  offset, and its first step uses Icp over the reference period as the slope. Each run lasts six
  reference cycles and reads the last four. In the old tt run the mean pump current over cycles
  2 to 6 was within 0.6 nA of cycles 8 to 12 (0.03 ps of static error), and the ripple within
  0.2 µV. A 25 ps largest step halved a run's time but moved the mean current by 107 nA and
  doubled the ripple, so the step stays at 10 ps.
- The pump current is read from two operating points at the lock vtune. The DC sweep of vcp fell
  back on gmin stepping at all 46 points and took 26 s. Under the signoff start-up file the
  operating points give 287.23 and 288.09 µA at tt, against 287.21 and 288.08 µA interpolated
  from the sweep.

The `d_cosim` runs are left as they are. The cold run lasts 20 µs so that a lock later than the
15 µs row still gives a figure, and the relock run must hold the refresh interval's 52.3 µs of
standby.

## Times and figures after the cuts

Each run below is one lone `signoff sim signoff/wolquad.toml model --corner C` on the
development machine under the same load (schematic blocks). The tt run after the cuts was made
on commit b366bc0 before its pump change, so its pump part still ran the sweep. The first
ff_cold run was made on commit b366bc0, where the band below was read whenever the band above
was within 5 MHz of 2.5 GHz at vend. It ran 4.2 MHz below there, so band 3 was read as well. No
ff_cold run of the old bench was made here, since it would have taken about an hour at this load.
The second ff_cold run was made on commit 1ad9977, which reads the band below only when the band
above runs from 1 MHz below to 5 MHz above 2.5 GHz at vend. A last tt run was made on commit
d90e0b8, with the pump's operating points. The machine's load fell from a load average of about
9 to about 3 during it, so its time is not comparable with the others.

| part | tt before (s) | tt after (s) | ff_cold, b366bc0 (s) | ff_cold, 1ad9977 (s) | tt, d90e0b8 (s) |
|---|---|---|---|---|---|
| band search (after) or lock (before) | 756 | 255 | 391 | 321 | 244 |
| table | 433 | 116 | 324 | 131 | 125 |
| ladder | 10 | 2 | 2 | 2 | 2 |
| oscillator | 290 | 243 | 311 | 266 | 205 |
| pump | 26 | 28 | 2 | 2 | 2 |
| spur | 505 | 259 | 323 | 297 | 184 |
| preset and droop | 21 | 19 | 47 | 55 | 9 |
| cold lock and relock | 164 | 151 | 149 | 172 | 77 |
| total | 2205 | 1074 | 1551 | 1245 | 849 |

At tt the bench now takes 49 % of its old time. The development machine ran the old bench 2.3
times slower than CI, so the times here do not give CI's directly. Scaled by that ratio, the tt
run would take about 7.8 minutes in CI and the second ff_cold run about 9 minutes, inside the 12
minutes of the table. A CI run is needed to confirm that. The spur search took three runs at tt
and four at ff_cold, where the balance lies 9.6 ps before the replica delay and the pump's
current rises by about 23 nA a ps against the 27 nA that Icp over the period gives.

At ff_cold the operating point of the whole loop falls back on gmin and then source stepping,
and reading the deck and finding it takes about 27 s of a 97 s search run. With four search runs,
two table points, two oscillator runs and the droop deck, that is about 4 minutes of the run.
Seeding the later decks with the first one's operating point (through `wrnodev` and a
`.nodeset`) is the next thing to try. It was not tried here.

Figures of the same runs (schematic blocks, model rows from the model fed by them), against the
README's CI figures from commit 26a7f0d:

| figure | README tt | tt before | tt after | README ff_cold | ff_cold, b366bc0 | ff_cold, 1ad9977 | tt, d90e0b8 |
|---|---|---|---|---|---|---|---|
| lock point (band, vtune) | 9, 0.609 V | 9, 0.6091 V | 9, 0.6060 V | 4, 0.576 V | 4, 0.5690 V | 4, 0.5690 V | 9, 0.6060 V |
| Kvco at lock (MHz/V) | 67.8 | 67.83 | 67.18 | 43.7 | 42.93 | 42.93 | 67.18 |
| pump current at icode 2 (µA) | 288 | 287.75 | 287.65 | 347 | 346.75 | 346.75 | 287.66 |
| R1 (kΩ) | 14.0 | 13.996 | 13.996 | 11.9 | 11.896 | 11.896 | 13.996 |
| divider latency from release (ps) | 818 | 817.6 | 813.9 | 652 | 651.1 | 651.1 | 813.9 |
| replica, ref to ref_late (ps) | 709 | 709.2 | 709.7 | 554 | 554.9 | 554.9 | 709.7 |
| bandwidth (MHz) | 2.08 | 2.083 | 2.062 | 1.43 | 1.404 | 1.404 | 2.062 |
| phase margin (deg) | 60.4 | 60.38 | 60.35 | 55.6 | 55.39 | 55.39 | 60.35 |
| reference spur (dBc) | −87.8 | −87.76 | −87.77 | −94.3 | −94.24 | −94.24 | −87.77 |
| cold lock (µs) | 8.63 | 8.626 | 8.639 | 8.55 | 8.614 | 8.588 | 8.639 |
| relock (µs) | 1.30 | 1.296 | 1.296 | 1.32 | 1.334 | 1.334 | 1.296 |

The lock vtune moves down by 3 mV at tt and 7 mV at ff_cold, because the shorter tuning runs read
every band 0.15 to 0.22 MHz high at 0.4 and 0.85 V, and Kvco at ff_cold is only 43 MHz/V. Kvco at
lock follows the varactor's curve down with it, by 1 % at tt and 1.8 % at ff_cold, and so do the
bandwidth and the margin. At ff_cold the margin falls by 0.2° to 55.39°, which still meets its
row by 0.39°, and the bandwidth, which already missed its row at ff_cold, falls from 1.43 to
1.40 MHz. The drift that causes this goes on past 24 ns, so the old 14 to 24 ns reading was not
settled either. The latency moves by up to 4 ps and the replica by under 1 ps. The lock times
move by at most 0.07 µs. With the band below no longer read at ff_cold, the logic's runs get a
band table filled from one measured row instead of two, and the cold lock moves by 0.03 µs.
