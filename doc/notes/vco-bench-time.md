# Bench vco: run time

Bench `vco` runs eight times in CI (four corners at −40 and 125 °C) and is the first bench to
take every core, so its share of the CI time table is 8 minutes a run. It took 14 to 27 minutes
a run in CI. The bench now simulates 36 ns of carrier a band instead of 44 and solves its
operating points in 0.4 to 3.5 s instead of 12 to 25 s. That is not enough for the 8 minutes:
the start with Q ahead and the slow settling of the frequency set a floor (see the end).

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
