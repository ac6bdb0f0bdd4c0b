# cml2cmos: no gain at ss, -40 C

## What failed

With standard-Vt devices, the self-biased first inverter had a gain of about 1 at 2.5 GHz at ss,
-40 C and 1.71 V, and the chain stopped following the input when the bias current fell below its
nominal value.

## Cause

A self-biased inverter sits at its trip point, about 0.8 V there. Both standard-Vt devices then
have little more than 0.1 V of overdrive, so the stage is nearly in weak inversion and too slow
for 2.5 GHz.

## Fix

The first two inverters use the lvt devices at L = 0.35 um with p/n = 1.6, which puts their trip
point at mid-rail. The chain now toggles at ss, -40 C down to 0.4 of the nominal bias current
with 0.5 V of input swing, and down to 0.5 of it with 0.3 V. At 0.4 of the current and 0.3 V
it still stops toggling.
