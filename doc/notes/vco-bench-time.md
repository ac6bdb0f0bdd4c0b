# Bench vco: run time

Bench `vco` runs eight times in CI (four corners at −40 and 125 °C) and is the first bench to
take every core, so its share of the CI time table is 8 minutes a run. It took 14 to 27 minutes
a run in CI. The bench now simulates 36 ns of carrier a band instead of 44 and solves its
operating points in 0.4 to 3.5 s instead of 12 to 25 s. That is not enough for the 8 minutes:
the start with Q ahead and the slow settling of the frequency set a floor (see the end).
A second cut (last section) brings the carrier to 32 ns a band and the operating points to 65
a run, at about 0.7 of the first cut's time, which is still over the 8 minutes.

## Where the time went

One run of the old bench solved 113 operating points (one for the pair's bias, 48 under the
AC sweeps of the tank resistance and 64 under the transients) and simulated 704 ns of carrier:
in each of the 16 bands, starts with I ahead at 0.4, 1.3 and 0.85 V for 8 ns each and a start
with Q ahead at 0.85 V for 20 ns.

Every operating point needed gmin stepping, 12 to 17 s each on the shared machine at ss,
125 °C and 20 to 25 s at ff, −40 °C, so the points alone took about a third of the run. Two
things stop the first Newton pass at ss, 125 °C. A free-running divider (the CML divide-by-2
and the TSPC stages) has only its metastable point as a DC solution, and the bias block's
amplifier (`og`, `da`, `xr`, `tail`) is missed from zero. The AC points themselves cost nothing
by comparison: a sweep of 2 points took as long as one of 71, so the sweeps keep their 71 points.

The transients cost about 30 ms a time point on the loaded machine at the 8 ps step (50 steps a
cycle), almost all of it device evaluation: KLU in place of Sparse 1.3 gave the same 4 ns run
time.

## What the bench does now

| step | old | new |
|---|---|---|
| operating points | dividers free-running, gmin stepping | dividers in reset, released 50 ps into each transient, a node set on the bias amplifier, and source stepping at once where Newton still fails |
| bench supply (`supply_ma`) | dividers free-running | the same, the one point still solved by gmin stepping |
| start with Q ahead, 0.85 V | kicks, 20 ns, read over the last 2.5 ns | the same kicks and length; lag, frequency and power read over the last 2 ns |
| start with I ahead, 0.85 V | kicks, 8 ns, frequency and power | none: read at the end of the Q-ahead start, where I leads |
| starts with I ahead, 0.4 and 1.3 V | kicks, 8 ns each, read from 5.5 ns | released, 8 ns each, read from 6 ns |
| frequency | four cycles | three cycles |
| carrier a band | 44 ns | 36 ns |

A released start holds a current through each coil in the transient's operating point and
drops it at a zero crossing, so the tank starts at about its settled swing. The current is
amp/(2π f L), with L the 4 nH coil and amp and f from the band's Q-ahead start, and I is
released ahead of Q by that start's lag.

With the dividers in reset and the node set, the operating points at ss, 125 °C converged at
the first Newton pass in 0.4 to 0.6 s. At ff and ss at −40 °C the first pass still fails, with
or without the node set, and at ff, −40 °C dynamic and then true gmin stepping failed before
source stepping found the point. With gmin stepping turned off after the first two points,
source stepping finds the same point in 2 to 3.5 s.

The reset does not move the gain's inputs. At ss, 125 °C the pair's gm, gds and current and the
bench supply were identical to the old bench, the lowest tank resistance read 387.914 Ω against
387.991 Ω, and the gain 2.15228 against 2.15267.

## Tried and dropped

These runs are bench `vco` at ss_hot, 125 °C on the schematic, against the old bench's run at
the same corner, unless they say otherwise.

- A Q-ahead start released from full swing with Q a quarter cycle ahead, for 16 ns and then
  18 ns. The coupling turned the wrong mode round in about 6 ns and the lag then settled with a
  time constant of about 2 ns. At 16 ns the lag read 0.40 to 0.60° below the old 20 ns start
  (bands 0 to 7). At 18 ns it read 0.10 to 0.45° below in bands 0 to 10, but band 11 turned
  round slowly and read 92.63° against the old 88.18°, with its frequency 0.10 % low. Kicks are
  also closer to a real power-up than a full swing with Q ahead, so the Q-ahead start is the
  old one again.
- Released I-ahead starts of 4 ns, read from 2 ns (the whole run of 16 bands). Every frequency
  was within −0.012 to +0.026 % of the old bench, but at 0.4 V all sat 0.018 to 0.026 % high,
  and that moved the band overlap from 25.26 to 23.67 % of a step. A 12 ns released start in
  band 14 at 0.4 V read 2.52936 GHz at 3.3 ns, 2.52924 GHz at 5 ns and 2.5289 GHz from 8 to
  12 ns, against 2.52901 GHz from the old bench, so the starts now run 8 ns. The overlap's
  0.5 % of a step is about 0.005 % of the frequency.
- Stepping vtune inside one transient. The varactor's coupling node is fed through 20 kΩ with
  about 0.5 pF on it, so a 0.45 V step leaves about 75 mV on the varactor for some 10 ns, a
  0.2 % frequency error.
- Stepping the band inside one transient. The bank plates are fed through about 36 kΩ and
  bank 3 has 0.4 pF on its plates, about 15 ns.
- Node sets on every node from a first operating point. They made the point converge at once at
  both corners tried, but they would have to be written into the deck for each corner and
  follow every change to the dividers' and buffers' netlists. A node set on a node that no longer
  exists is ignored with a warning, so a renamed bias node only brings the gmin stepping back.

## Run times

All runs are `signoff sim signoff/wolquad.toml vco --corner C --at temp=T` on the schematic, on
the shared 8-core machine with other jobs running (load 5 to 10), so the CPU time is the fairer
figure.

| run | wall (min) | CPU (min) |
|---|---|---|
| old bench, ss_hot, 125 °C | 55.4 | 44.9 |
| new bench, ss_hot, 125 °C | 25.3 | 24.4 |
| new bench, ff_cold, −40 °C | 32.4 | 31.4 |
| new bench with 4 ns I-ahead starts, ss_hot, 125 °C (dropped) | 26.0 | 20.6 |

At ss, 125 °C a run takes 0.54 of the old one's CPU time. On the old bench's CI times (14 to 27
minutes a run) that would be about 8 to 15 minutes, still over the 8 minutes of the CI time
table. The ff run takes longer than the ss run because its operating points need source
stepping. The new bench was not run at tt, at ff, 125 °C or at ss, −40 °C in full (ss_cold at
−40 °C ran its operating point, AC sweeps and band 0 only).

## Comparison with the old bench

The rows' worst corners are ss at 125 °C for `range_high`, `band_overlap` and `iq_order`, ff at
−40 °C for `range_low`, and ss at −40 °C for the start-up gain. The old bench was rerun at ss_hot,
125 °C. The other old figures are from the QVCO table under Results in the wolquad overview (the
worse of the two temperatures at each corner, from the old bench).

At ss_hot, 125 °C, every frequency of the 48 points was within −0.012 to +0.014 % of the old
bench, the Q-ahead lags within −0.02 to +0.10° and the I-ahead lags within −0.25 to +0.35°.
The overlap of single band pairs moved by −0.41 to +0.64 % of a step (bands 14 and 15 by
0.64 %), which is 0.004 % of the frequency at 0.4 or 1.3 V.

| figure | old | new | run |
|---|---|---|---|
| lowest frequency, ss, 125 °C (GHz) | 2.15650 | 2.15638 | ss_hot, 125 °C |
| highest frequency, ss, 125 °C (GHz) | 2.60640 | 2.60677 | ss_hot, 125 °C |
| smallest band overlap, ss, 125 °C (% of a step) | 25.26 | 25.75 | ss_hot, 125 °C |
| smallest lag of Q, ss, 125 °C (deg) | 88.18 | 87.96 | ss_hot, 125 °C |
| largest lag of Q, ss, 125 °C (deg) | 88.81 | 88.88 | ss_hot, 125 °C |
| QVCO power at 0.85 V, ss, 125 °C (mW) | 11.06 | 10.94 | ss_hot, 125 °C |
| start-up gain, ss, 125 °C | 2.15267 | 2.15228 | ss_hot, 125 °C |
| start-up gain, ss, −40 °C | 2.11 (overview) | 2.11081 | ss_cold, −40 °C, operating point and AC only |
| lowest frequency, ff (GHz) | 2.408 (overview) | 2.40766 | ff_cold, −40 °C |

The smallest lag sits in band 15 at 1.3 V in the new bench (87.96°, an I-ahead start) and in
band 11 from the Q-ahead start in the old one (88.18°; the new Q-ahead start reads 88.29° there).
The power is now averaged over three whole cycles at the end of the Q-ahead start, where the old
bench averaged the last 2.5 ns of an I-ahead start, which is not a whole number of cycles.

## What is left

The start with Q ahead takes 20 of the 36 ns a band, and at ss, 125 °C the released I-ahead
starts still drift by 0.03 % between 2 and 8 ns, which the overlap row cannot take. A start
that settles faster needs the slow nodes (the varactors' coupling nodes, about 10 ns) set at
their settled value, which an operating point cannot give. The dividers and the four buffers
are most of the cost of a time point (note "Transistor loop run takes longer than 30
minutes").

## Second cut

The second cut starts with Q ahead from a release instead of kicks, drops the divide-by-16 from
the bench, sweeps the tank resistance at 0.4 V only and drops the bench-supply operating point.
One run now costs 0.68 to 0.73 of the first cut's CPU time, which puts it at about 12 to 14.5
minutes on the CI times of the first cut. That is still over the 8 minutes of the CI time table.

| step | first cut | second cut |
|---|---|---|
| start with Q ahead, 0.85 V | kicks, 20 ns | released from full swing with Q an eighth of a cycle ahead, 16 ns, with the previous band's swing and period |
| starts with I ahead, 0.4 and 1.3 V | released, 8 ns, read from 6 ns | the same |
| divide-by-16 | in the bench | left out |
| tank resistance | 48 sweeps (16 bands at 0.4, 0.85 and 1.3 V) | 16 sweeps (16 bands at 0.4 V) |
| bench supply (`supply_ma`) | one operating point with the dividers running | dropped |
| gmin stepping | off from the third operating point | off from the second |
| operating points a run | 98 | 65 |
| carrier a band | 36 ns | 32 ns |

The figures below come from `signoff sim signoff/wolquad.toml vco --corner C --at temp=T` and
from ngspice runs of decks built on the same corner header, all on the schematic and on the
shared 8-core machine with other jobs running (load 5 to 9).

### Why the released Q-ahead start failed

We released bands 0, 11 and 15 at ss_hot, 125 °C from full swing with Q ahead by the lag of
the I-ahead mode, as the first cut had tried. That start sits on the wrong mode, which the
coupling makes unstable but does not kill. The swing fell from 0.74 to 0.36 V in band 0 and the
lag stayed within a few degrees of 270° (Q ahead by 90°) for 6 to 10 ns. It only left when the
small asymmetry between the tanks had grown, so how long it waits depends on the band. Band 11
had turned round by 12 ns, bands 0 and 15 only by about 15 ns, and at 16 ns their lags were
still 40 to 50° from the settled value.

With Q only an eighth of a cycle ahead the start is far from the wrong mode. The lag passes
through zero after 3 to 4.5 ns in every band we tried, and then settles with the same 2 ns time
constant as after kicks. At 16 ns it read within 0.12° of the kicked start's value at 20 ns in
bands 0, 11 and 15. The kicked start is no faster to settle: in band 11 it turned round only
after 9 to 10 ns, and its lag was still rising at 20 ns (87.91° at 18 ns, 88.28° at 20 ns).

The new start no longer simulates a power-up. The bench would still see a wrong mode that holds
a start 45° away from it, but not one that is stable only very close to a 90° lead. The
quarter-cycle release shows that the wrong mode is unstable in the three bands tried, but it
needs more than 16 ns in some bands, too long for the bench.

### The divide-by-16

The divide-by-16 loads only the divide-by-2's output. A released 0.4 V start of 8 ns in band 0
at ss_hot, 125 °C took 18.8 s of CPU without it against 21.5 s with it (each including about
10 s of parsing), and its frequency, lag and power moved by 2e-8, 3e-5° and 3e-7 of their
values. Over the whole run the tank resistances moved in the sixth digit.

### The tank resistance sweeps

In every band of all eight corner runs of the CI run on d26938c, the tank resistance at 0.4 V
was the lowest of the three voltages in both tanks. The coil's series loss sets the tank
resistance, so it rises with frequency. The start-up gain is taken at the lowest resistance, so
the 32 sweeps at 0.85 and 1.3 V only cost their operating points, which at −40 °C take source
stepping (0.8 to 3 s each).

### Operating points at −40 °C

The first Newton pass fails at every corner at −40 °C, and source stepping then takes 1 to 2 s
a point (ff_cold, −40 °C, under load). Node sets on all 408 nodes from a solved point made the
pass converge in 0.3 s. Leaving out the node sets of any one of the core and array, the
divide-by-2, the divide-by-16 or the buffers brought source stepping back, while those of the
bias block and the top-level nodes were not needed. More Newton iterations (`itl1=400`) and a
1 GΩ shunt on every node (`rshunt`) did not help, and neither did node sets on the buffers'
duty loops alone. Node sets on some 300 nodes would have to follow every netlist change, so the
bench still takes source stepping at −40 °C. Gmin stepping stays on for the first point: with it off
from the start, source stepping failed on that point at tt, 125 °C, and ngspice's transient
operating point ran for 10 minutes before we stopped it. The old bench's log of that run shows
dynamic gmin stepping finding the point at once.

On today's netlist, where the divide-by-16 has its own buffer for the logic, the bench-supply
operating point (dividers out of reset) no longer converges at ff_cold, −40 °C. Gmin and source
stepping fail and ngspice goes
on to its transient operating point, which ran for about 7 minutes before we stopped it. No row
or note uses `supply_ma`, so it is dropped.

### Tried and dropped

- Holding the release current across each coil half instead of across the tank. A current
  through the coil's series resistance puts about 60 mV across the tank in the operating point.
  The coupling capacitors keep it after the release, so the varactor and coupling-gate feeds
  start about 30 mV off and relax over some 10 ns. Holding the current across each inductor
  removes that offset, but the frequency still drifts. The tail bias `nb` keeps moving for tens
  of ns after the start (−0.8 mV from 1 to 8 ns), and with it the current and the swing: the
  QVCO's supply current falls by 0.6 to 0.8 % between 3 and 12 ns. At 0.4 V the frequency falls
  and at 1.3 V it rises, by 0.003 to 0.006 % between 6 and 8 ns and about as much again by
  12 ns.
- Starts with I ahead of 6 ns, read from 4 ns, with the holding current across each coil half
  (a whole run at ss_hot, 125 °C). The 0.4 V frequencies read up to 0.013 % high and the 1.3 V
  ones up to 0.008 % low, so the overlap of band pairs moved by −1.47 to −0.02 % of a step and
  the smallest overlap from 25.77 to 24.44 %. The highest frequency read 2.60655 GHz against
  2.60675 GHz. The starts with I ahead stay at 8 ns with the holding current across the tank,
  as in the first cut.
- The `bypass` option. It saved no time and moved the frequency by 8e-6 of its value.

### Run times

| run | CPU (s) | wall (min) |
|---|---|---|
| first cut, ss_hot, 125 °C, whole run | 917 | 15.3 |
| first cut, bands 0 to 3, ss_hot, 125 °C | 344 | 5.7 |
| second cut, bands 0 to 3, ss_hot, 125 °C, beside the run above | 252 | 4.2 |
| first cut, bands 0 to 3, ff_cold, −40 °C, without the bench-supply op | 499 | 8.3 |
| second cut, bands 0 to 3, ff_cold, −40 °C, partly beside the run above | 330 | 5.5 |
| second cut, ss_hot, 125 °C, whole run | 1166 | 19.5 |
| second cut, ff_cold, −40 °C, whole run | 1430 | 23.9 |
| second cut, ss_cold, −40 °C, whole run | 1297 | 21.7 |
| second cut, tt, 125 °C, whole run | 1190 | 19.8 |
| second cut, tt, −40 °C, whole run | 1017 | 17.0 |

The runs of bands 0 to 3 ran side by side (at ff_cold only in part), so they saw about the same load, and each includes
about 12 s of parsing. The ratio is 0.73 at ss_hot, 125 °C and 0.66 at ff_cold, −40 °C, where
the 33 operating points saved take source stepping. These runs, and the whole runs at ss_hot,
125 °C, ff_cold, −40 °C and ss_cold, −40 °C, had gmin stepping off from the first point. That
finds the same points, but at −40 °C the first point now spends about 11 s on failed gmin
stepping, which makes the ratio there about 0.68. On the first cut's 16 minutes at 125 °C and
19 to 21 minutes at −40 °C in CI, that gives about 12 and 13 to 14.5 minutes a run. The whole runs
of the second cut took longer than the first cut's because the load had risen from about 5 to
about 9, so they give no ratio. The CI time table's 8 minutes would need about half of the
first cut's cost.

### Comparison with the first cut

The old figures are those of the CI run on d26938c. The first cut on today's netlist (whole run
at ss_hot, 125 °C) gave the same figures, except band 6's Q-ahead start, which moved by
0.00002 GHz and 0.008°.

| figure | ss_hot, 125 °C, old | new | ff_cold, −40 °C, old | new | ss_cold, −40 °C, old | new | tt, 125 °C, old | new | tt, −40 °C, old | new |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest frequency (GHz) | 2.15636 | 2.15636 | 2.40766 | 2.40766 | 2.14985 | 2.14985 | 2.27453 | 2.27453 | 2.27205 | 2.27205 |
| highest frequency (GHz) | 2.60675 | 2.60675 | 2.8734 | 2.8734 | 2.61693 | 2.61693 | 2.71501 | 2.71500 | 2.74769 | 2.74769 |
| smallest band overlap (% of a step) | 25.7727 | 25.8703 | 133.299 | 133.025 | 79.9186 | 80.2273 | 35.6091 | 35.6047 | 124.292 | 124.040 |
| lag of Q, smallest to largest (deg) | 87.976 to 88.865 | 87.969 to 88.872 | 89.143 to 89.334 | 89.149 to 89.329 | 88.557 to 89.105 | 88.555 to 89.099 | 88.581 to 89.073 | 88.586 to 89.046 | 88.873 to 89.216 | 88.873 to 89.216 |
| QVCO power at 0.85 V, largest band (mW) | 10.9385 | 10.9354 | 10.9186 | 10.9309 | 6.74451 | 6.73482 | 14.0319 | 14.0400 | 8.4493 | 8.4320 |
| start-up gain | 2.15212 | 2.15211 | 3.0986 | 3.0986 | 2.11078 | 2.11063 | 2.40432 | 2.40432 | 2.47913 | 2.47914 |
| lowest tank resistance (Ω) | 387.882 | 387.882 | 477.537 | 477.537 | 416.204 | 416.170 | 406.803 | 406.804 | 440.168 | 440.168 |
| varactor span, smallest to largest (steps) | 1.2538 to 1.5965 | 1.2552 to 1.6000 | 2.3563 to 2.6032 | 2.3528 to 2.5985 | 1.8166 to 2.0583 | 1.8236 to 2.0525 | 1.3598 to 1.7676 | 1.3593 to 1.7706 | 2.2739 to 2.5318 | 2.2691 to 2.5296 |
| Kvco at 2.5 GHz over the bands that reach it (MHz/V) | 33.15 to 70.41 | 32.84 to 70.83 | 44.01 to 87.78 | 44.82 to 87.47 | 56.87 to 83.60 | 56.79 to 83.73 | 35.93 to 52.08 | 35.93 to 51.97 | 70.87 to 73.51 | 70.87 to 73.48 |

The Kvco figures move most because they come from the curvature through the three voltages of
a band, in which 0.01 % of the 0.85 V frequency moves Kvco by up to about 1 MHz/V.

Band by band at ss_hot, 125 °C, the 0.85 V frequencies moved by −0.0025 to +0.0052 % and the
lags of the start with Q ahead by −0.19 to +0.09°, except band 12 (+0.0124 % and −0.47°). There
the kicked start read 88.75°, off the trend of bands 11 and 13 (88.29 and 88.43°), and the new
start reads 88.28°. The starts with I ahead moved by −0.0009 to +0.0012 % and −0.025 to
+0.007°, and the overlap of single band pairs by −0.36 to +0.16 % of a step. At ff_cold, −40 °C
the 0.85 V frequencies moved by −0.0023 to +0.0135 % and the lags by −0.12 to +0.03°. The starts
with I ahead moved by −0.005 to +0.003 %, except band 6 at 0.4 V (+0.012 %), so single band pairs
moved by −2.1 to +1.9 % of a step at overlaps of 133 to 156 %.
Alternate cycles differ by up to 0.008 % (band 11 at 1.3 V, ss_hot, 125 °C), and a reading of
three cycles moves by about 0.003 % with the cycle it starts on, so a small change of the start
can move a reading that much. The 0.012 % of band 6 at ff_cold is larger and was not traced.

At ss_cold, −40 °C the 0.85 V frequencies moved by −0.0038 to +0.0040 % and the lags of the start
with Q ahead by −0.18 to +0.04°, the starts with I ahead by −0.0018 to +0.0013 % and −0.015 to
+0.015°, and single band pairs by −0.36 to +0.31 % of a step. There the lowest tank resistance
moved by −0.034 Ω (−0.008 %) and the start-up gain by −0.00015, which we did not trace. At
ss_hot, 125 °C and ff_cold, −40 °C both were unchanged. At tt, 125 °C the 0.85 V frequencies moved by −0.0026 to
+0.0057 % and the Q-ahead lags by −0.06 to −0.01°, the starts with I ahead by −0.0012 to
+0.0020 % and −0.014 to +0.014°, and single band pairs by −0.38 to +0.25 % of a step. At tt, −40 °C they moved by −0.0021 to +0.0026 % and −0.06 to
+0.01°, by −0.0020 to +0.0013 % and −0.026 to +0.016°, and by −0.25 to +0.37 % of a step.

The second cut was not run at ff_cold, 125 °C, and ss_hot, −40 °C was not run apart from
ss_cold, −40 °C, which has the same settings. None of these runs is a CI run, and the CI times
above are estimates.

### What is left

The carrier is now 32 ns a band: 16 ns for the start with Q ahead, whose lag needs about 12 ns
after it has turned round, and 8 ns for each start with I ahead, whose frequency drifts with the
tail bias. Shorter starts moved the band overlap by more than 1 % of a step. At −40 °C all 65
operating points still take source stepping, 0.8 to 3 s each, which is 1 to 3 minutes a run.
The 8 minutes would need figures that may move by about 1 % of a step in the overlap and 0.5°
in the lag, or node sets that follow the netlist, or both.
