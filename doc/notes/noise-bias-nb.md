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

## Fix (not made at first)

nb can reach the QVCO's tails through its own low-pass: 200 kOhm of `res_xhigh_po` (w = 1,
l = 100) and a 10 pF MIM (70 um square) at the cores' and array's nb, a corner near 80 kHz.
The tails draw no DC gate current, so the bias point does not move. On a copy of
`spice/qvco.spice` with that filter, `.noise` at the filtered node of the loaded QVCO at the
ss_cold lock point of the bench's run on commit d50ddd2 gave 2.1 nV/rtHz at 1 MHz instead of
51, and the jitter from nb fell from 1.73 to 0.19 ps with the bench's frequency gain there
(486 MHz/V). With the pump's wider leg-gate switches (`doc/notes/noise-pump-leg-gate-switches.md`)
the sources at ss_cold would add to about 0.9 ps rms. Both changes were tried on copies only,
and the blocks are unchanged.

## Fix made

Attempt 1 in the blocks: the filter is in `spice/qvco.spice`, the level above the QVCO's leaves,
so the drawn array is unchanged. `xr_nbf` (res_xhigh_po, w = 1, l = 100, about 200 kOhm) and
`xc_nbf` (MIM 70 um square, about 10 pF) give the cores' and the array's tails nbf. A corner
near 80 kHz means a time constant of 2 us, longer than the 64 reference cycles (819 ns) that the
logic gives the oscillator before the band race. So an nfet `xm_nbf` (W = 4 um) bypasses the
resistor while `vpre` is high, which the logic holds from reset through the start and every
band race; the QVCO took `vpre` as a port, and `spice/pll.spice` wires the loop's `vpre` to it.
The filter only runs once the loop is closed, and nbf is at nb then. Every deck that
instantiates the QVCO ties `vpre` low (their transients start from the operating point, where
nbf is nb), and bench `model`'s noise budget reads the noise and the frequency gain at nbf
(a 5 nA current, about 1 mV there).

One run of `.noise` at the ss_cold lock point of bench `model`'s run on commit 8020790, at nb
and at nbf on the working tree, frequency gain 442.7 MHz/V: 49.2 nV/rtHz at 1 MHz on nb, 2.0 on
nbf; jitter from the bias on nb 1.52 ps, on nbf 0.17 ps. The resistor's own noise is inside the
0.17 ps (the largest single part is still `xm1`'s flicker, 0.12 ps).

Bench `model` at ss_cold on the working tree with this filter and the pump of
`doc/notes/noise-pump-leg-gate-switches.md` (`signoff sim signoff/wolquad.toml model --corner
ss_cold`, estimate from simulated sensitivities and device noise, the array extracted): 475.1
MHz/V on nbf, bias on nb 0.187 ps, random jitter 0.765 ps (3.126 ps in CI on 8020790). Bench
`vco` at ss_cold gives the same range as before the filter (2.1613 to 2.5999 GHz at -40 C).
