# Divide-by-2 comparator at ss, -40 C

## What failed

At ss_cold (ss, 1.71 V, -40 C, resistors and capacitors high) the dividers gave no `fdiv` edge
after `div_rst` fell, both in bench `model`'s open-loop runs and in the loop bench's transistor
cycles. At tt, ss_hot and ff_cold they divided.

## Cause

The QVCO was not the cause. In a scratch copy of bench `model`'s open-loop run at ss_cold (band
12, vtune 1.09 V, the bench's 12 fC start-up kick, signoff's kit mode) the I tank reached 0.1 V
peak differential 0.8 ns after the kick, 0.3 V at 1.7 ns, and settled near 0.6 V by 5 ns
(1.36 to 2.0 V at each node). The 0.70 V peak to peak (1.54 to 1.89 V) in the earlier note on
this failure matches the first 2 ns of such a run, not its end, where the bench itself printed
1.19 V.

The CML latches did divide at that swing. The comparator behind them did not. Its pfet diodes
(W = 2 um, L = 0.15 um) need about 1.2 V of Vsg at ss, -40 C for the 55 uA or so that each
side carries, so pl and pr sat at 0.45 to 0.63 V, only just above the pair's common source (0.42 to
0.47 V). Both pair devices stayed in triode and shared the current, o1 moved between 0.42 and
1.5 V with slow edges, and the output inverters gave `d2` pulses that fell only to 0.73 V.
The first TSPC stage never saw a clock.

We ran the divider alone (the bias block, then both dividers, with quadrature sines behind 50
Ohm, release at 8 ns, scratch runs in signoff's kit mode). At ss_cold nothing divided from 0.05
to 0.3 V peak single-ended. At 0.4 V it divided, but the first edge came 3.26 ns late. At tt,
ss_hot and ff_cold it divided at every amplitude down to 0.05 V, the lowest tried.

The same scratch deck in plain ngspice, without `set ngbehavior=hsa`, divided at ss_cold
down to 0.15 V. The two modes give the kit's devices slightly different currents (4.7 % in one
nfet at tt), and this comparator sat right at its edge. That is how our first scratch runs
missed the fault. The block bench `benches/div_tt.sp` runs in plain ngspice too, and at tt only.

## Fix

The comparator's four mirror devices are now `pfet_01v8_lvt`, W = 4 um at the shortest lvt
length of 0.35 um. One such diode needs about 0.9 V at ss, -40 C for 60 uA. At 0.3 V peak input,
pl and pr now swing 0.71 to 1.10 V, the "off" side of the pair really turns off, and o1 swings
0.02 to 1.70 V. Nothing on the tanks changed. The coupling capacitors, the clock pairs and the
Q-side dummy are as before, and so are the tail currents and the supply current.

## Result

Bench `div` (`benches/div.sp`, `signoff sim signoff/wolquad.toml div --corner CORNER`,
schematic) runs the bias block and both dividers from quadrature sines behind 50 Ohm. Amplitudes
are peak single-ended at each tank node. The QVCO's smallest swing is half the smallest peak
differential swing that bench `vco` prints over all bands and vtune 0.4 to 1.3 V at the corner's
temperature, from the CI run on a clean clone before this change. The last three lines are
`signoff sim signoff/wolquad.toml div --corner tt,ff_cold --at temp=-40,125`.

| corner | lowest amplitude that divides at 2.5 GHz (V) | divides 2.0 to 3.0 GHz at 0.15 V | latency, mean of 8 release phases (ns) | spread (ps) | divide-by-2 power (mW) | QVCO's smallest swing (V) | run time (min) |
|---|---|---|---|---|---|---|---|
| tt | 0.05 | yes | 0.720 | 350 | 2.45 | 0.29 at -40 C | 4 |
| ss_hot | 0.05 | yes | 0.935 | 350 | 2.56 | 0.33 | 7 |
| ss_cold | 0.035 | yes | 1.031 | 350 | 1.55 | 0.22 | 7 |
| ff_cold | 0.05 | yes | 0.612 | 350 | 2.51 | 0.40 | 6 |
| tt, -40 C | 0.05 | yes | 0.778 | 350 | 1.94 | 0.29 | 7 |
| tt, 125 C | 0.07 | yes | 0.712 | 350 | 3.25 | 0.44 | 3 |
| ff, 125 C | 0.1 | yes | 0.552 | 350 | 4.27 | 0.57 | 6 |

At ss_cold the divider now needs 84 % less swing than the QVCO gives. Below 0.05 V the divider
runs free at tt, ss_hot and ff_cold (ratio 1.23 to 1.34), far below any swing of the QVCO. The
latency falls by the 50 ps phase step as the release moves later and jumps back by one input
period once, so the spread over the eight phases (350 ps) stays under one input period.

The ratios read about 0.05 % low at ss_cold, against 0.02 % elsewhere. When the latches start to
switch, the clock bias vbc drops by 15 mV and the tail gates by 6 mV, and they recover with
about 10 ns, so the divider's delay settles for some 30 ns after release. The bench's tolerances
(0.01 on the divide-by-2 ratio, 0.1 on the divide-by-32) are well under one lost input period.

The lvt mirrors add 20 to 40 ps to the latency from release. At release phase 0 and 0.15 V the
first edge came 0.645 ns after 32 input periods at tt (0.615 before), 0.860 ns at ss_hot
(0.818) and 0.487 ns at ff_cold (0.467).

Bench `model` (`signoff sim signoff/wolquad.toml model --corner CORNER`, 13 to 16 minutes a
corner) now finds the divider edge at ss_cold too. Its latency comes from the whole loop's
transistors at the lock point, with the real tank driving the divider. The "before" column is
the README's table from the runs before this change. Bandwidth, phase margin and spur came out
as before at every corner.

| corner | div_latency_ps before | div_latency_ps after |
|---|---|---|
| tt | 768 | 807.6 |
| ss_hot | 983 | 1028.5 |
| ss_cold | no edge | 1062.6 |
| ff_cold | 609 | 641.4 |

## Loads on the tanks

The fix does not touch what the tanks see, and bench `vco` confirms it. The ss_cold run covers ss,
1.71 V at both -40 and 125 C, the same two runs that the ss_hot corner gives, so ss_hot was not
run again (`signoff sim signoff/wolquad.toml vco --corner ss_cold`, schematic, 20 minutes on two
cores). The "before" column is from the CI run on a clean clone.

| figure | ss, -40 C before | ss, -40 C after | ss, 125 C before | ss, 125 C after | row |
|---|---|---|---|---|---|
| lowest frequency (GHz) | 2.1501 | 2.1501 | 2.1565 | 2.1565 | `range_low`, at most 2.44 |
| highest frequency (GHz) | 2.6169 | 2.6169 | 2.6064 | 2.6064 | `range_high`, at least 2.56 |
| smallest band overlap (%) | 80.37 | 80.36 | 25.39 | 25.26 | `band_overlap`, at least 20 |
| Q behind I (deg) | 88.65 to 89.09 | 88.65 to 89.09 | 88.18 to 88.86 | 88.19 to 88.87 | `iq_order`, 60 to 120 |
| start-up gain | 2.111 | 2.111 | 2.153 | 2.153 | goal at least 2 |
| smallest swing (V peak differential) | 0.448 | 0.448 | 0.669 | 0.669 | |
