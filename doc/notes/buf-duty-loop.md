# cml2cmos: duty cycle of the single-ended chain

## What failed

The first buffer took one drain of the pair through a coupling capacitor into an inverter self-
biased by a resistor from its own output, followed by three inverters. At tt it gave 38 to 44 %
duty into 100 fF.

## Cause

Each drain of a hard-driven pair carries a second harmonic, because the common-source node and
the large tail device follow the higher gate at twice the input frequency. The harmonic is
common-mode, so it cancels in the differential signal but not in one drain (its time above its
own mean was 53 to 59 %). Every inverter after the first then added its own rise and fall
mismatch. A weak cross-coupled pair between two mirrored chains was also tried, and at ss, -40 C
it latched and stopped toggling.

## Fix

The bias resistor of the first inverter's input now comes from the third inverter's output, so
the input sits at the average of a rail-to-rail signal, three inversions away. This closes a
slow loop around the first three stages that pulls their crossing towards mid-rail. The coupling
capacitor to the pair's gates was cut to 12.5 fF, which halves the gate swing and the second
harmonic. Without mismatch the duty is now 49.7 % at tt and 49.9 to 50.2 % at ss, -40 C and
125 C, for 0.3 and 0.5 V of input swing.

The loop resistor must be large (about 500 kOhm). With 100 kOhm the loop relaxed at a few
hundred MHz once the input swing fell, which happened at ss, -40 C with the bias at 0.4 of its
nominal current.

The resistor is now 150 kOhm. The first two stages were made faster and a trim loop on the
output's mean was added around this loop, as described in the note on the output duty at ss,
-40 C (section Duty trim).
