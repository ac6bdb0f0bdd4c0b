# QVCO: I/Q trim unit too coarse

## What failed

The first trim unit (a pair of 1.3 um MIMs with a switch between them) moved the I/Q phase by
2.4 degrees per code, and codes 0 and 31 gave 119.5 and 60.5 degrees.

## Cause

The phase error of the coupled pair of tanks is about Q/alpha times the relative detuning. With
Q near 8 and alpha 0.4 to 0.5, 0.7 degrees a code needs only about 1 fF of difference per tank
side, which is below what the smallest MIM pair gives.

## Fix

Every unit is now a pair of 1 um MIMs, each plate with a 1 um MIM shunt to vss. The shunt halves
the change between the open and closed switch. At tt in band 8 the step is now 0.8 degrees near
mid-scale, and codes 0 and 31 give 97.6 and 82.4 degrees.
