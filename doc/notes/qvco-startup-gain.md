# QVCO: start-up loop gain below 2 at the slow corners

## What failed

The cores are meant to start with a small-signal loop gain of at least 2 at ss, 1.71 V, -40 C
with the bias at half its tt current. In band 0 at vtune = 0.4 V the gain (gm of one switching
device times the tank's differential resistance over 2) is about 1.0 there, and the core
settles at 0.14 V peak differential. With full bias it is 1.55 at ss, -40 C and 1.05 at
ss, 125 C, where the swing in band 0 is 0.18 to 0.32 V.

## Cause

The tank's differential resistance in band 0 at 0.4 V is 186 Ohm at ss, -40 C and 173 Ohm at
ss, 125 C. The coil alone gives about 245 Ohm; the accumulated varactors, the closed bank
switches and the loads take the rest. At 0.76 mA a device the switching pair reaches gm/Id of
about 15 /V, while a gain of 2 would need 28 /V at that current, close to the weak-inversion
limit at -40 C.

## Fix

Not fixed. A gain of 2 at half bias needs about twice the tail current (the QVCO would draw
about 30 mW at tt) or a tank of about 360 Ohm, which the coil's Q of 10 rules out. Options are
a wider switching pair (gm/Id towards 20 /V, with the fixed MIM cut by its extra capacitance),
a bias block that holds the core current at the slow corners, or a larger share of the 40 mW
budget for the oscillator.
