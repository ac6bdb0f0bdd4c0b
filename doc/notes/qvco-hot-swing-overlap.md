# QVCO: swing at 125 C flattens the top bands' tuning

## What failed

With the 4 nH coil and the core tail at 132 units, bench `vco` at ss_hot, 125 C gave a smallest
band overlap of -12.2 % (bands 14 to 15) against 20 %, although start-up was 2.45 there and the
overlap at -40 C was 73.7 %. The varactor span fell from 1.42 steps in band 0 to 0.87 in band 15.

## Cause

The beta multiplier gives the pair 1.34 mA a device at ss, 125 C but 0.81 mA at ss, -40 C. With
twice the tank resistance the swing at 125 C reached 0.8 to 1.26 V peak differential, and the
pair spent part of each cycle in triode. The frequency then falls as the swing grows, and the
swing grows with vtune (the varactors lose less at high vtune), so part of the varactor's tuning
is cancelled. In bands 14 and 15 the tuning stayed near 31 MHz while the step there is 35 MHz.
Larger varactors did not help, because they lower the swing at low vtune only.

## Fix

The core tail is now 96 units, and the bank switches keep the widths they had on the 2 nH tank,
which raises the tank resistance in band 0 enough to hold start-up above 2 at the lower current.
Scratch transients of bands 14 and 15 at ss, 125 C (runs 1 to 3 of the bench, schematic):

| tail units | pair | varactor fingers | bank switches | overlap 14 to 15 | start-up at ss, -40 C (AC) |
|---|---|---|---|---|---|
| 132 | 90 um | 16 um | halved | -12 % (bench `vco`) | 2.46 (bench `vco`) |
| 132 | 90 um | 24 um | halved | -24 % | not run |
| 110 | 90 um | 16 um | halved | 5 % | 2.19 |
| 104 | 90 um | 16 um | halved | 12 % | 2.11 |
| 104 | 90 um | 20 um | halved | 17 % | not run |
| 104 | 90 um | 24 um | halved | 12 % | not run |
| 100 | 100 um | 16 um | halved | 15 % | 2.10 |
| 96 | 90 um | 16 um | halved | 21 % | 1.997 |
| 96 | 90 um | 16 um | 2 nH widths | 25 % | 2.11 |

A tail that does not follow the beta multiplier's rise with temperature would free this trade,
and amplitude control would also flatten Kvco over temperature.
