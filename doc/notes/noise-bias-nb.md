# QVCO: noise on nb moves its frequency

The second source of the random jitter in bench `model` is the bias block's noise on nb, which
reaches the output through the QVCO's frequency: 1.73 ps rms at ss_cold, 0.73 ps at ss_hot,
1.24 ps at tt and 1.60 ps at ff_cold. These are estimates from simulated device noise and
sensitivities, on the schematic, from runs on commit 6ceb49a. At every corner the source is
larger than the QVCO's own devices give (0.18 to 0.29 ps), and at tt and ff_cold it is the
largest one.

## Cause

Both cores' tails and both coupling tails take their gates from nb, so a change on nb moves
the core and coupling currents together. The QVCO runs off its tanks' resonance by an angle
that the coupling current sets against the core's, and the swing that the core current sets
moves the varactors and the devices' capacitance, so the frequency follows nb: +285 MHz/V at
tt, +131 MHz/V at ss_hot, +486 MHz/V at ss_cold and +298 MHz/V at ff_cold, read from copies
of the loaded QVCO with a small current into nb. nb itself carries the flicker noise of the
beta multiplier's small devices (`xm1`, `xm2`, `xmnb_a/b`), 51 to 56 nV/rtHz at 1 MHz and about
130 nV/rtHz at 100 kHz, with only the 1.8 pF of `xcnb` on it. As frequency noise this is 10 to 15 dB above the QVCO's
own phase noise at 1 MHz, and the loop passes it above its bandwidth.

## Fix (not made)

nb can reach the QVCO's tails through its own low-pass: 200 kOhm of `res_xhigh_po` (w = 1,
l = 100) and a 10 pF MIM (70 um square) at the cores' and array's nb, a corner near 80 kHz.
The tails draw no DC gate current, so the bias point does not move. On a copy of
`spice/qvco.spice` with that filter, `.noise` at the filtered node of the loaded QVCO at the
ss_cold lock point of the bench's run on commit d50ddd2 gave 2.1 nV/rtHz at 1 MHz instead of
51, and the jitter from nb fell from 1.73 to 0.19 ps with the bench's frequency gain there
(486 MHz/V). With the pump's wider leg-gate switches (`doc/notes/noise-pump-leg-gate-switches.md`)
the sources at ss_cold would add to about 0.9 ps rms. Both changes were tried on copies only,
and the blocks are unchanged.
