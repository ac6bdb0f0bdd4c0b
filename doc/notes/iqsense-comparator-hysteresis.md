# iqsense: comparator hysteresis

## What failed

With the StrongARM outputs driving the set-reset latch directly, a slow ramp of the filtered
difference made the comparator flip at +18.8 mV going up and at -18.0 mV going down at tt
(about 4.5 mV each way at ss, -40 C). That is almost 2 deg of I/Q phase, and a successive
approximation would have been pulled towards its previous decision.

## Cause

Each StrongARM output drove the top input of a latch NAND. Whether the transistor under it had
its source grounded or floating depended on the stored state, so the gate capacitance on the two
outputs, and with it the decision, depended on the previous result.

## Fix

Two small inverters now sit between each StrongARM output and the latch. Both outputs see the
same load at the moment of decision, whatever the latch holds. The same ramp now flips at
+0.58 and -0.57 mV, which is the ramp's step per reference cycle.
