# Lock point measured with the dividers held in reset

The loop bench finds its lock point (band, preset vtune and the fitted oscillator of the two-run
form) from open-loop transistor runs of the whole loop with vtune forced. Those runs held div_rst
high, so the divide-by-2 sat in its reset state for the whole measurement, while in the loop it
toggles.

The first release run at ss_hot showed the difference. A run at ss_hot in band 12 with vtune
forced to 1.0204 V, the dividers held for 40 ns and then released, gave in 4 ns windows:

| time | output frequency against 2.5 GHz |
|---|---|
| 12 to 16 ns, dividers held | +9 ppm |
| 24 to 40 ns, dividers held | +72 to +91 ppm |
| 40 to 48 ns, release | +358, then −421 ppm |
| 55 to 100 ns, dividers running | −29 ppm |

So the running dividers slow the oscillator by about 110 ppm (about 8 mV of vtune at the local
slope of 35 MHz/V). Note also that the frequency still rises for about 25 ns after start-up, and
that the release kicks the phase for about 12 ns.

The open-loop runs now release div_rst 2 ns into each run, before the 14 ns that they skip. They
still measure from 14 to 24 ns, during the start-up drift, so the lock point can be some tens of
ppm off. The settling run doesn't depend on that, because its oscillator is fitted to the same
points. The ten transistor cycles of the two-run form release the dividers at 19.35 ns, measure
the free-running frequency from 38.4 ns on, and move the preset vtune to cancel what is left,
within the 5 mV that the start from the settled state allows.
