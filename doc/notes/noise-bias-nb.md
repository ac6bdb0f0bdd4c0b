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

## Start-up with the bypass

No run of the loop on transistors opens the bypass: bench `loop`'s settling run leaves vpre
unconnected with a behavioural oscillator, and its ten transistor cycles and `make
lock-transistor` start from the operating point with vpre low. A short deck of the bias block
and the QVCO (extracted array, cores off, vtune 0.85 V) with the bias's en rising at 10 ns, vpre
high until 900 ns and then low (`ngspice`, one run a corner, not a bench of the project):

| corner | nb at 300 ns, filter (V) | before the filter (V) | nb at 800 ns, filter (V) | nbf - nb at 1.1 us (mV) |
|---|---|---|---|---|
| tt | 0.7064 | 0.7469 | 0.7469 | -0.15 |
| ss_hot | 0.6885 | 0.7389 | 0.7389 | -0.14 |
| ss_cold | 0.5025 | 0.7713 | 0.7707 | -0.53 |
| ff_cold | 0.7402 | 0.7586 | 0.7586 | -0.18 |

With the bypass closed, the 10 pF of `xc_nbf` sits on nb, so nb comes up more slowly after the
bias's en: at ss_cold it is 0.6 mV short of its final value at 800 ns, where it was settled by
300 ns before, which is about 0.3 MHz at 475 MHz/V when the band race starts after the 64
start cycles (819 ns). Opening the bypass moved nbf by less than 0.1 mV. With vpre low from the
start instead, nbf would need several microseconds (0.22 V at 1.1 us at ss_cold).
