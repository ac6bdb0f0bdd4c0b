# div_rst launched on the falling edge

The release used to leave the logic on a rising reference edge, and the logic's own flop, clock
tree and route added 0.4 to 1.2 ns over the corners that the detector's replica can't see. A
flop on `ref` in the detector now retimes `div_rst`, and the logic launches it on the falling
edge before, which gives the flop half a period of setup. The release at the dividers therefore
comes half a period after the launch, on the next rising edge plus the retiming flop's clock to
output.

The logic keeps every release on the rising edge where it was, and launches it one edge
earlier:

| event | before | now |
|---|---|---|
| race release | rising edge R, from the sequencer | sequencer on R − 1, launch on the falling edge, release on R |
| race verdict | R + 68 | R + 68 |
| close release | rising edge after the trim | the same edge, launched half a period before |
| detector and pump start | falling edge after the release | the same falling edge (pfd_rst), pump 16 cycles earlier |
| standby park | pump off on the falling edge, divider reset on the next rising edge | the same, the reset launched with the pump's stop |
| recalibration | divider reset on the rising edge, pump off half a period later | pump off on the falling edge, reset on the next rising edge |

The retiming flop also delays the divider reset by half a period, so the park launches it on
the falling edge where the pump and detector stop. The reset then reaches the dividers on the
next rising edge, together with the cores' stop, as before.

The behavioural loop in `model/logic_loop.py` has the retiming flop: a master and slave latch
clocked by a copy of the reference later by `retime_delay_s`. Its typical value is 150 ps, an
estimate of one TSPC flop's clock to output at tt. The flop samples `div_rst` that much after
the rising edge instead of on it, which is the same because `div_rst` moves only just after the
falling edge. The copy's clock is high for a quarter period only, so that the master's opening
stays away from `div_rst`'s change.

Bench `logic` (`signoff sim signoff/wolquad.toml logic --corner tt`, behavioural loop with the
logic in `d_cosim`, 25 cases and no failure) checks every close for the launch on the falling
edge, the release 150 ps after the next rising edge and the detector half a period later. At
the typical values (retiming 150 ps, latency 0.67 ns, replica 0.82 ns) cold start locked in
8.37 µs and each relock from standby took 1.09 µs. Bench `model` was not rerun with this
logic, and the detector in its netlists has no retiming flop yet.
