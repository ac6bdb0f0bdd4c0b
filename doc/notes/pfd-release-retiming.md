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

RESULTS_TABLE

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
the release and take the first out edge as their sixth d2 edge plus that delay. The first d2
edge would not do, because near the step the latch decides slowly and moves it by up to
10 ps (FIRST_EDGE). The replica's delay on the
releasing edge, with the detector in reset, is about 4 ps shorter, and each run checks that
it stays within 1 ps of run 0's. The latency falls one for one with the release phase and steps up by one
oscillator period where the latch first misses its edge, so seven runs bisect one oscillator
period for that step from the line through run 0 (to 3.1 ps). Four more runs repeat both ends
at launches 0 and 1.5 ns.

The input sensitivity and range runs left bench `div` to keep it near its share of CI time.
`benches/div_tt.sp` still measures both at tt.

RUN_TIMES

## Model

`model/retime.py` measures `retime_delay_s`, the rising reference edge to the falling `rst_div`
at half supply, on the transistor detector with both dividers idle on `rst_div` and 5 fF on
`ref_late`. It releases twice and requires the two to agree. The stand-in detector in
`model/standin/pfd.spice` retimes `rst_logic` with two latches on `ref`, and its `ref_late`
comes from a copy of that clock-to-output and a chain of buffers, set to the transistor
detector's figures at tt (STANDIN).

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
run, 839 to 829 ps in bench div), which centred tt (FIRST_CUT).

The first form of bench `div` ran every release to the first out edge, five coarse phases and
six bisection steps at the middle launch and four launch runs, then five amplitudes and six
frequencies. At tt signoff stopped it at its 15-minute limit during the amplitude runs, after
the release figures were printed. Each release run took about a minute on the loaded machine
(8 s of operating point, whose dynamic gmin stepping fails before true gmin stepping
converges, and about 2 s a simulated ns). The present form stops the release runs at the sixth
d2 edge and leaves the sensitivity and range runs to `benches/div_tt.sp`.

A form that stopped at the first d2 edge read 9.5 ps too little latency just below the step at
tt (0.6214 ns against 0.6310 ns from the out edge at phase 4.25 of 8), though within 0.8 ps
elsewhere. It also took the replica from the releasing reference edge, with the detector in
reset, which reads 4.3 ps shorter (824.8 ps against 829.1 ps at tt) than the edge a period on.
