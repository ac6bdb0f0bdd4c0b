# The whole loop at tt with the logic in d_cosim

We wired the whole transistor loop at tt to the SystemVerilog logic in `d_cosim` (the
Verilator library of `make rtl`), in place of the sources that hold the codes and time the
release. The logic took the reference through its own 50 Ω copy, delayed by a stated amount,
and read fdiv, win and iq_cmp of the pll, each loaded with 5 fF for its pin and route. Right
after reset the bench wrote force_band, force_trim, force_icode and then force = 7 over the
register bus, one write every second reference cycle. The logic then skipped its band search
and trim, and after its start sequence released the dividers on its clock edge and started the
detector and pump on the falling edge after. Its band, trim, icode, div_rst, pfd_rst, cp_en,
vco_en and sense_en drove the pll through dac bridges with 100 ps edges. The run started with
vtune at the calibration's lock point, with the pll's vpre and vpsel tied low by the bench,
because a preset to vmid would cost about 2 µs more of transistor time to acquire from.

Bench `loop` does not run this deck. The wiring run below found two things that keep it out:
the pump pulls vtune down for about 70 ns after the logic enables it (loop-pump-enable.md),
which grew the step instead of removing it, and the deck with the logic took a smaller time
step, so the 1.6 µs run would take about two hours against the bench's 115-minute limit. The
tt run therefore still holds the codes and times the release with sources
(`loop-logic-tt` in the open items), and the logic's start sequence stays at 64 cycles. The
deck and its tests are in the repository's history.

## Start sequence

The logic waited 64 reference cycles (819 ns) after reset before it closed the loop, half of
the 1.6 µs run. The bias and the QVCO start in about 50 ns, and the buffered preset settles in
62 ns at the slowest corner (bias-preset in the open items), so a start sequence of 16
cycles (205 ns) was tried. `signoff sim signoff/wolquad.toml logic` with that change gave no failure over
its 52 cases and no unknown output after reset, in 17 minutes. Its cold start locked in
7.78 µs (flag at 7.05 µs), against 8.41 µs (flag at 7.67 µs) with 64 cycles.

## Reset not taken

The first wiring run (0.4 µs, scratch run of the bench's deck at tt) released rst_n at 2 ns,
before the logic's first clock edge at 7.1 ns. The flops reset only on a falling rst_n or on a
clock edge while it is low, and rst_n was low from the operating point on, so the logic never
reset. vco_en stayed low, the oscillator never started, div_rst stayed low, and once the
logic's forced path closed the loop the pump drove vtune to 1.76 V.

rst_n is now released one reference period in, after the first clock edge. Until that edge
every output of the logic is low, vco_en too, so the deck head's start-up kick at 20 ps finds
the cores off. ngspice's devices are silent, so the bench adds a second kick 1.5 ns after the
first clock edge, once vco_en is high.

## Step and stop time

With the logic the loop closes about 225 ns into the run instead of 58 ns, so 1.6 µs leaves
about 12 fewer reference cycles to settle in. The phase-domain model (every block behavioural,
band 9 at tt from bench `model`'s table, `phase_run` of the bench) gave the spread of the last
ten edge errors as below, for the old closing time and for one 153 ns and 180 ns later (shorter
runs to the same end):

| first error (ps) | closed at 58 ns | 153 ns later | 180 ns later |
|---|---|---|---|
| 500 | 1.90 | 3.03 | 3.53 |
| 600 | 2.32 | 3.92 | 4.17 |
| 700 | 2.66 | 4.49 | 4.72 |
| 840 | 3.39 | 5.37 | 5.81 |
| 950 | 3.84 | 5.97 | 6.30 |

The whole transistor run at 840 ps read 3.55 ps against the model's 3.39, so a step of 600 to
800 ps should end near 4 to 5 ps, inside the 10 ps of `lock_typical`. The logic's clock was
0.70 ns behind the reference. In the wiring run (detector before the lengthened replica) the
release fell 120 ps after an oscillator edge, and the first divider edge came 794 ps after
ref_late. The lengthened replica delays ref_late by about 150 to 200 ps more and leaves the
divider edge where it was, so the step should read about 600 to 650 ps with it. The phase of
the release against the oscillator can move the step by up to one oscillator period (400 ps)
if the QVCO or the start changes.

## Run time

The wiring run took 1857 s for 0.4 µs (65,956 time points, median step 5.4 ps) on a loaded
machine, where the settling run with sources in the last CI run took 3121 s for 1.6 µs (161,703
points, every step at the 10 ps limit). Two 60 ns runs one after the other on the same loaded
machine, the deck with sources and the deck with the logic, both at tt in band 9, took 178 and
179 s. The deck with the logic had 27 % more points (7,733 against 6,100), all of them after
its oscillator had started, about 1,700 against 1,010 points each 10 ns. The pump held enabled
from a source and the logic's pin capacitors taken out each left that unchanged. So part of the
slower wiring run is the load on the machine and part is the smaller time step, whose cause is
not found yet. At the wiring run's rate the 1.6 µs run would take about two hours.

## Pump enable

In the wiring run the first ten cycles grew the error from 794 to 1243 ps, because the pump
pulled vtune down for about 70 ns after the logic enabled it (loop-pump-enable.md). That is a
design fault of the close, not of the bench. The logic now enables the pump 64 cycles ahead
(pump-enable-lead.md).

## Final run

`signoff sim signoff/wolquad.toml loop --corner tt` with the deck, after the merge of the
lengthened replica, found the calibration's lock point (band 9 at 0.6431 V, 373 s) and started
the 1.6 µs run at 12:48. It was stopped 21 minutes in, once the deck had been taken out of the
bench for the reasons above, so no figure of the whole run with the logic exists.
