# QVCO: start-up loop gain below 2 at the slow corners

## What failed

The cores must start with a small-signal loop gain of at least 2 at every corner and both
temperature ends, in the band with the lowest tank resistance, fed by the bias block and loaded
by the real buffers and divider. Bench `vco` prints that gain as `startup_gain`. With the 2 nH
coil it read 1.09 at ss, 1.71 V, both -40 and 125 C (development run of the bench at ss_hot),
and 1.27 at tt, 125 C (bench `vco` at tt, 125 C). At ss the swing in band 0 at vtune 0.4 V was
0.16 V peak differential at -40 C and 0.22 V at 125 C.

## Cause

The gain is gm/2 of one switching device against the tank's differential resistance in parallel
with the pair's own gds/2. Band 0 at vtune 0.4 V has the lowest tank resistance, 185 Ohm at
ss, -40 C and 172 Ohm at ss, 125 C, against 243 Ohm for the coil alone at 2.14 GHz. AC runs with
the varactors' gates unbiased showed that the accumulated varactors take most of the rest
(0.85 mS at tt in band 0), the closed bank switches a little, and the real loads almost nothing
(196 Ohm without them against 194 Ohm with them). The bias block gives the pair only 0.81 mA a
device at ss, -40 C (1.21 mA at tt), where it reaches gm/Id of 15 /V.

Note that scratch decks must run with `set ngbehavior=hsa` in `.spiceinit`, as signoff does. The
same deck without it gave 1.03 mA a device at ss, -40 C.

## Fix

The coil is now 4 nH differential (Q still 10 at 2.5 GHz), and every tank capacitor was cut to
suit: the fixed MIM from 26.3 to 16.9 um (16.57 um in the end), the bank units from 7 to 4.9 um
with their switches halved at first, and the varactors from five 20 um fingers to three 16 um fingers a side. The losses of
the varactors and switches go with the square of their capacitance, so the tank resistance in
band 0 at 0.4 V rose to 392 Ohm at ss, -40 C. The switching pair went from 60 to 90 um, which
raised gm from 12.3 to 14.0 mS at the same current. The core tail then came down from 132
to 96 units to keep the swing at 125 C in hand (see the note on the hot swing), and the bank
switches went back to their 2 nH widths to win back tank resistance in band 0.

| run (bench `vco`, schematic) | tank resistance, band 0 at 0.4 V | pair gm | startup_gain |
|---|---|---|---|
| 2 nH coil, ss_hot at -40 C | 185 Ohm | 12.3 mS | 1.09 |
| 2 nH coil, ss_hot at 125 C | 172 Ohm | 13.1 mS | 1.08 |
| 2 nH coil, tt at 125 C | 186 Ohm | 14.7 mS | 1.27 |
| 4 nH coil, ss_hot at -40 C | 392 Ohm | 14.0 mS | 2.46 |
| 4 nH coil, ss_hot at 125 C | 356 Ohm | 15.1 mS | 2.45 |
| 4 nH coil, tail 96, ss_hot at -40 C | 416 Ohm | 11.1 mS | 2.11 |
| 4 nH coil, tail 96, ss_hot at 125 C | 388 Ohm | 12.1 mS | 2.15 |
| 4 nH coil, tail 96, tt at -40 C | 440 Ohm | 13.1 mS | 2.48 |
| 4 nH coil, tail 96, tt at 125 C | 407 Ohm | 13.7 mS | 2.41 |
| 4 nH coil, tail 96, ff_cold at -40 C | 478 Ohm | 16.6 mS | 3.10 |
| 4 nH coil, tail 96, ff_cold at 125 C | 436 Ohm | 15.7 mS | 2.60 |

The trim units keep their 1 um MIMs, but each plate shunt is now three units, which halves the
step of a code so that it stays near 0.8 degrees on the smaller tank capacitance. That step was
worked out by hand and has not been simulated on the 4 nH tank yet.
