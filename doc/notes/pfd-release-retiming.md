# Release retiming in the detector

The dividers are released by a flop on `ref` inside the detector, not by the logic. The logic's
`div_rst` reaches the detector as `rst_logic`, launched on the falling reference edge, and the
retiming flop passes it on as `rst_div` to both dividers at the next rising edge. The logic's own
flop, clock tree and route (0.4 to 1.2 ns over the corners) then only use up some of the half
period of setup, and the release is timed by the reference edge and the flop's clock-to-output
alone. The replica that delays `ref` into `ref_late` starts with a copy of that clock-to-output,
so both ends of the release error come from matched analog stages.

## Ports

| block | port | direction | use |
|---|---|---|---|
| `pfd` | `rst_logic` | in | the logic's `div_rst`, launched on the falling reference edge |
| `pfd` | `rst_div` | out | reset of both dividers, changes on the rising reference edge |
| `pfd` | `ref_late` | out | replica output: clocks the up flop and goes to the logic for the race's reference end |
| `div16_tspc` | `out_logic` | out | the divide-by-16 output through its own buffer, for the logic |
| `pll` | `fdiv_logic`, `ref_late` | out | the two above, after `iq_cmp` |

`fdiv` stays the detector's input. The logic's load sits on `out_logic`, whose buffer hangs off
q4 beside the detector's, so only its first inverter's gates load the divider's path. The
replica carries dummy gates for that inverter on its copy of q4.

## Retiming flop

The flop is a rising-edge TSPC flop like the detector's own, with data in. While `ref` is low,
its input stage sets x to the inverse of `rst_logic`. On the rising edge y falls through two
stacked nfets if x is high, q rises through one pfet, and an inverter (nfet 2 µm, pfet 3 µm)
pulls `rst_div` down into the dividers' reset gates (the divide-by-2's 8 µm reset device, the
divide-by-16's four reset devices and its window inverter) and a 10 fF route. If `rst_logic` is
high, y stays high, q falls and `rst_div` rises at the same edge. The flop has no reset of its
own, so its state is set by the first rising reference edge after power-up.

The logic launches `div_rst` on a falling edge, so `rst_logic` has half a reference period
(6.4 ns) less its launch to settle before the releasing edge, and it is sampled while it is
still. The detector's own `rst` (`pfd_rst`) should fall half a period after the release, on
the falling edge that follows, as before.

## Replica

The replica now starts with a static copy of the flop's release edge: a y node precharged by
`ref` and pulled down through two nfets (the data device held on), a q node pulled up by the
same pfet, and the same output inverter. Its output, rn1, falls on every rising `ref` and is the
input of the stand-in for the divide-by-2's latch and comparator, which the inverter at the head
of the old replica drove. rn1 carries copies of the dividers' reset gates. The route estimate of
`rst_div` is left off the copy, because the stand-in's pass device and nfet on rn1 load it too.
With the route on the copy (first cut below), the copy was 19 ps slower than the flop itself at
tt and the release error sat 9 ps below the middle of its range.

The rest of the replica (the latch and comparator stand-in, four static TSPC copies and the
output buffer) is as it was in Centring the release replica.

## Results

Bench `div` (`signoff sim signoff/wolquad.toml div --corner C`, schematic with wire estimates).
The launch is the delay from the falling reference edge to `rst_logic` at half supply; the
source is a 2 kΩ, 150 ps edge into 10 fF, as a kit flop's output would give it. The divider
latency is measured from `rst_div` at half supply, and the release error is the first divider
edge against `ref_late`, over all release phases against the oscillator and the launches 0,
0.75 and 1.5 ns.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| flop clock-to-output, `ref` to `rst_div` (ps) | 126.2 | 165.3 | 150.6 | 99.9 |
| replica, `ref` to `ref_late` (ps) | 829.1 | 1075.0 | 1160.1 | 653.1 |
| divider latency from `rst_div` over phases (ps) | 505 to 902 | 702 to 1099 | 811 to 1207 | 365 to 762 |
| release error over phases and launches (ps) | −198.0 to +198.8 | −207.9 to +188.9 | −198.5 to +197.7 | −188.4 to +208.4 |
| middle of the release error (ps) | +0.4 | −9.5 | −0.4 | +10.0 |
| run time, two corners side by side (min) | 8.7 | 8.3 | 8.6 | 9.0 |

The step's position is bisected to 3.1 ps, so each end of the range can lie up to 3.1 ps
further out and the middle is known to 1.6 ps. Before the retiming the replica was 711, 925,
1011 and 557 ps and the middle +4.9, −7.6, +9.0 and +14.4 ps (Centring the release replica),
without the logic's own delay to `div_rst`, which added to every error. The replica grew by
118, 150, 149 and 96 ps, which is the flop's copy less the inverter that it replaced, together
with the loads that moved.

At ss_cold the release at phase 2.8125 of 8, within 3 ps after the step, cost the latch a
further oscillator period at every launch, which gives an error of +598 ps. The bench takes
that period off the range and reports it, as Centring the release replica did for the same
case at +608 ps. The other corners showed no such case in their bisection steps.

At every corner the launch moved the flop's clock-to-output by less than 0.2 ps and the first
divider edge not at all, because the divide-by-2's latch waits for an oscillator edge after
`rst_div` falls. The release error is therefore the same for every launch from 0 to 1.5 ns.

## Bench div

Bench `div` now releases the dividers through the detector. The reference starts high and falls
half a period before the releasing edge, `rst_logic` falls launch after that falling edge, and
the flop starts in the state that earlier reference edges would have left. Run 0 releases at
phase 0 and lasts two output periods. Besides the ratio, window and currents, it gives the
divide-by-16's delay from the sixth d2 edge after the release to the first out edge, and the
replica's delay on the reference edge a period after the release, where the detector is out
of reset as in the loop. No release phase changes either, so the later runs stop 6.2 ns after
the release and take the first out edge as their sixth d2 edge plus that delay. At tt this
agreed within 0.12 ps with the out edge itself at phases 4, 6 and 4.25 of 8 (first form,
below). The first d2 edge would not do, because near the step the latch decides slowly and
moves it by up to 10 ps. The replica's delay on the releasing edge, with the detector in
reset, is about 4 ps shorter, and each run checks that it stays within 1 ps of run 0's.

The latency falls one for one with the release phase and steps up by one oscillator period
where the latch first misses its edge, so seven runs bisect one oscillator period for that
step from the line through run 0 (to 3.1 ps). Four more runs repeat both ends at launches 0
and 1.5 ns.

The input sensitivity and range runs left bench `div` to keep it near its share of CI time.
`benches/div_tt.sp` still measures both at tt.

The four corners run with `signoff sim signoff/wolquad.toml div --corner C --out
build/signoff/div_C`, two side by side. Here they took 8.7 (tt), 8.3 (ss_hot),
8.6 (ss_cold) and 9.0 minutes (ff_cold) with every core of the machine busy, 5.9 to 6.8 minutes
of processor time each. That is about three times the bench's 3-minute share of CI time, though
inside its 15-minute limit. A release run costs about 35 s, of which the operating point takes
8 s (at tt and ss_hot its dynamic gmin stepping fails before true gmin stepping converges),
and run 0 about 90 s.
The share would allow about four release runs, fewer than the bisection alone needs, so the
bench misses it.

## Detector bench

`benches/pfd_tt.sp` now drives `rst_logic` as the logic would and loads `rst_div` with both
dividers and `ref_late` with the logic's input. Plain ngspice under `ngbehavior=hsa` at tt
(8.3 minutes), before the retiming (Centring the release replica) and after it:

| figure | before | after |
|---|---|---|
| replica, `ref` to `ref_late` (ps) | 712 | 832.1 |
| retiming, `ref` to falling `rst_div` (ps) | | 121.6 |
| up and dn pulses at zero offset (ps) | 369, 478 | 368.6, 484.5 |
| up − dn at −100, −20, 0, 20, 100 ps (ps) | −209, −129, −109, −88, −9 | −216.1, −136.1, −116.0, −95.8, −16.1 |
| reset delay, nand to clear (ps) | 189.3 | 189.2 |
| up after dn at zero offset (ps) | 52.6 | 60.2 |

The retiming reads 4.6 ps less than in bench div, whose reference has 50 ps edges against
30 ps here and whose dividers run from the bias block. up − dn moved by 7 ps, all of it in a
longer dn pulse, and that was not traced.

## Model

`model/retime.py` measures `retime_delay_s`, the rising reference edge to the falling `rst_div`
at half supply, on the transistor detector with both dividers idle on `rst_div` and 5 fF on
`ref_late`. It releases twice and requires the two to agree. Run by hand on bench div's tt
netlist and kit header, it gave 126.1 ps in 41 s, against 126.2 ps in bench div.

The stand-in detector in `model/standin/pfd.spice` retimes `rst_logic` with two latches on `ref`, and its `ref_late`
comes from a copy of that clock-to-output and a chain of buffers. They are set to the
transistor detector's figures at tt: a scratch run of the stand-in alone (reference through
50 Ω with 50 ps edges, behavioural models) gave 126.1 ps from `ref` to `rst_div` and 831.3 ps
from `ref` to `ref_late`, against 126.2 and 829.1 ps in bench div.

## Benches that release from a source

A bench that drives `div_rst` at a set time now releases the dividers only at the next rising
reference edge, plus the flop's clock-to-output. A `div_rst` that falls while `ref` is high
waits through the falling edge for the rising one after it, a whole period later. To release
on a given rising edge, `div_rst` must fall in the low half period before it, and the latency
is then read from that edge plus `retime_delay_s`.

## Failures met

The first cut gave the copy of the flop the same 10 fF route estimate as `rst_div`. Bench `div`
at tt (its first form, below) then read a release error of −208.2 to +190.2 ps, 9.0 ps below the
middle. A scratch run of the detector alone put the copy at 145 ps against the flop's 126 ps in
bench div, because rn1 also drives the stand-in's pass device and nfet. Without the route
estimate the copy reads 133 ps there and the replica 10 ps less (834 to 824 ps in the scratch
run, 839 to 829 ps in bench div), which centred tt.

The first form of bench `div` ran every release to the first out edge, five coarse phases and
six bisection steps at the middle launch and four launch runs, then five amplitudes and six
frequencies. At tt signoff stopped it at its 15-minute limit during the amplitude runs, after
the release figures were printed. Each release run took about a minute on the loaded machine
(8 s of operating point and about 2 s a simulated ns). The present form stops the release runs at the sixth
d2 edge and leaves the sensitivity and range runs to `benches/div_tt.sp`.

A form that stopped at the first d2 edge read 9.5 ps too little latency just below the step at
tt (0.6214 ns against 0.6310 ns from the out edge at phase 4.25 of 8), though within 0.8 ps
elsewhere. It also took the replica from the releasing reference edge, with the detector in
reset, which reads 4.3 ps shorter (824.8 ps against 829.1 ps at tt) than the edge a period on.
