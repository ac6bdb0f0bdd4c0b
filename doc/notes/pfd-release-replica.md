# Release replica in the detector's reference input

After standby the logic releases `div_rst` on a reference edge. The first divider edge then
comes one reference period plus the dividers' latency later, and the detector used to compare
it with the next reference edge. Relock therefore started from the latency as a phase error,
and at ss_cold it took longer than the 2 µs of row `relock`.

The detector now clocks its up flop from `ref_late`, which is `ref` through a copy of the
dividers' release path. The path that sets the latency is, after the divide-by-2's latch:

| stage | tt (ps) | ss_hot (ps) | ss_cold (ps) | ff_cold (ps) |
|---|---|---|---|---|
| slave latch to divide-by-2 output (comparator, two inverters) | 166 | 201 | 195 | 140 |
| divide-by-2 output to q1 | 104 | 134 | 138 | 86 |
| q1 to q2 | 115 | 149 | 155 | 92 |
| q2 to q3 | 129 | 165 | 174 | 103 |
| q3 to q4 | 105 | 139 | 144 | 80 |
| q4 to fdiv (output buffer) | 121 | 159 | 163 | 96 |

These come from the dividers alone (divider-alone run below, release at phase 0). On top of
that the latch waits for the next oscillator edge, so the latency steps by one oscillator period
(400 ps) with the phase of the release against the oscillator. Its mean over the phases is what
the replica aims at.

The replica has the divide-by-2's two output inverters, four static copies of a TSPC stage's
rising path (y falls through two stacked NMOS, q rises through one PMOS, with the same widths,
the same gate loads on the stage clock and on q, and the reset device's drain on y), and the
divide-by-16's output buffer with the same route estimate. The rest of the mean latency (the
latch's wait for an oscillator edge less the periods that the count already holds, the latch
and the comparator) is only 35 to 122 ps over the corners, and the two inverters stand for it.
There is no copy of the CML latch and comparator, because the detector has no bias input. The
replica adds 32 transistors and 22 dummies for gate and drain loads, and draws no static
current.

## Results

Bench `model` (`signoff sim signoff/wolquad.toml model --corner C`) runs the whole loop open in
the lock band at the lock vtune ±50 mV, releases `div_rst` 14 ns into each run and takes the
mean of both runs. Schematic with wire estimates.

| corner | band, vtune | divider latency (ps) | replica, ref to ref_late (ps) | release error (ps) | static error at ref_late (ps) | spur (dBc) |
|---|---|---|---|---|---|---|
| tt | 8, 0.998 V | 768 | 635 | +133 | −4.5 | −101.3 |
| ss_hot | 12, 1.20 V | 983 | 824 | +160 | +12.2 | −110.6 |
| ss_cold | 12, 1.045 V | no divider edge | 838 | not measured | +12.9 | −83.1 |
| ff_cold | 3, 0.961 V | 609 | 507 | +102 | −12.2 | −98.3 |

At ss_cold the dividers give no edge within 16.6 ns of release in this bench (I tank at 1.19 V
peak to peak differential at the end of the run), as before the replica, so the latency there
is estimated from the dividers alone below.

The same open-loop runs made from a scratch script with ngspice's default compatibility mode,
where the bench runs under `ngbehavior=hsa`, found other lock points and a larger swing at
ss_cold. There the dividers did divide, and the latency was 1020 ps against a replica of 838 ps
(+182 ps). The replica itself read the same in both modes to 0.4 ps at tt and ss_cold, but these
runs are not the bench's, so they stand only as a second reading:

| corner (default mode) | band, vtune | divider latency (ps) | replica (ps) | release error (ps) |
|---|---|---|---|---|
| tt | 8, 1.064 V | 760 | 635 | +124 |
| ss_hot | 12, 1.202 V | 986 | 823 | +162 |
| ss_cold | 12, 1.011 V | 1020 | 838 | +182 |
| ff_cold | 3, 0.969 V | 591 | 511 | +80 |

Dividers alone (divide-by-2 with its dummy and divide-by-16, clocked from a 2.5 GHz quadrature
sine of 0.4 V peak per side behind 50 Ω, tails from one 20 µA unit, `rst` and `ref` released
together through 50 Ω with 50 ps edges, eight release phases across one oscillator period, the
detector with its replica on `ref`, scratch script under `ngbehavior=hsa` as in the benches):

| corner | latency, mean of 8 (range) (ps) | replica (ps) | mean release error (range) (ps) |
|---|---|---|---|
| tt | 645 (470 to 820) | 638 | +8 (−167 to +183) |
| ss_hot | 866 (691 to 1041) | 828 | +38 (−137 to +213) |
| ss_cold | 875 (700 to 1050) | 841 | +34 (−142 to +209) |
| ss_cold, 0.3 V peak | 879 (704 to 1054) | 841 | +38 (−137 to +213) |
| ff_cold | 492 (317 to 667) | 508 | −16 (−191 to +159) |

The same runs in the default mode agreed within 9 ps. The ss_cold row at 0.3 V peak matches the
I tank's 1.19 V peak to peak at the end of bench model's run there, and the dividers do divide
from this clean source. It stands as the estimate of the latency at ss_cold until the whole loop
gives a divider edge there. At release phase 0 the dividers alone give release errors of +133,
+163, +163 (ss_cold at 0.3 V peak) and +109 ps, within 7 ps of bench model's figures where it has
one, so at ss_cold bench model should read about +160 ps (a latency of about 1000 ps).

So the replica tracks the mean latency within −16 to +38 ps over process, supply and
temperature. The whole-loop runs release near the top of the step (their latency is within
60 ps of the largest of the eight phases at each corner), which is why they read 100 to 160 ps.
Note that the step of one oscillator period can't be removed by any delay in the reference
path, because the oscillator's phase at release is random after standby. Over all phases the
error therefore spans ±200 ps about the mean, and reaches 213 ps at ss_hot and ss_cold at the
worst phase.

The static error and spur come from bench model's search for zero mean pump current, which now
reads fdiv against `ref_late`. Its first run, with fdiv on ref, reads the replica delay, and
the second run moves fdiv by that much. The figures above came from the search's first form,
which stepped by the pump current instead and took all six of its runs at ff_cold. The present
form, run at ff_cold from a scratch script on bench model's netlist and settings, took four runs
and gave −12.1 ps and −98.3 dBc.

## Detector bench

`benches/pfd_tt.sp` now measures the replica (638 ps at tt) and places fdiv against `ref_late`.
Before and after, at tt:

| figure | without replica, against ref | with replica, against ref_late |
|---|---|---|
| up and dn pulses at zero offset (ps) | 369, 466 | 369, 477 |
| up − dn at −100, −20, 0, 20, 100 ps (ps) | −197, −117, −97, −77, 3 | −208, −128, −108, −88, −8 |
| reset delay, nand to clear (ps) | 189 | 189 |
| up after dn at zero offset (ps) | 41 | 52 |

The 11 ps shift is the difference between fdiv driven through 50 Ω in the bench and ref_late
driven by the replica's own output stage.

## Loop bench at tt

The transistor runs read `ref_late` back as the reference, so every edge error is taken at the
detector's inputs. The whole-loop run at tt keeps `div_rst` where it was against the
oscillator's start and moves the reference 0.684 ns earlier. Moving the release instead would
have changed the step by whole oscillator periods (to about 500 or 900 ps). Bench `loop` at tt
(`signoff sim signoff/wolquad.toml loop --corner tt`, whole loop on transistors, schematic,
61 minutes):

| figure | before the replica (against ref) | with the replica (against ref_late) | limit |
|---|---|---|---|
| starting edge error (ps) | 754 | 801 | at least 500 |
| lock spread, last ten cycles (ps) | 3.44 | 3.28 | at most 10 |
| output cycles per reference cycle | 31.999 | 31.999 | 31.99 to 32.01 |
| error removed in ten cycles (%) | 69.2 | 67.7 | at least 10 |
| model against transistors (% of the step) | 6.8 | 7.0 | at most 20 |
| power (mW) | 26.3 | 26.3 | at most 40 |
| settled edge error (ps) | −36 | −25 | |

The two output inverters at the head of the replica were later replaced by a stand-in for the
divide-by-2's latch and comparator, which centres the release error over the release phases at
every corner (Centring the release replica).
