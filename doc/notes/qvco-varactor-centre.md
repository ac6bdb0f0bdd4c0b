# QVCO: varactor groups sat 0.3 V low

## What failed

Kvco fell off towards vtune = 1.3 V, and the varactor's span over 0.4 to 1.3 V moved 2.3 to 1
over the corners (1.97 steps at tt, -40 C and 1.04 at ss, 125 C), which left the band overlap
at 3.6 % at ss, 125 C against 20 %.

## Cause

The kit's `cap_var_lvt` C-V curve is centred near +0.3 V gate-to-well, not at 0 V. With the gate
side at vb0/vb1/vb2 = 0.45/0.85/1.25 V and the well on vtune, the groups changed fastest at vtune
of about 0.16, 0.56 and 0.96 V, so the lowest group was mostly spent below 0.4 V and nothing was
left to step near 1.3 V.

## Fix

The bias ladder now gives vb0 = 0.85 V (from the vmid tap, through its own 10 kOhm), vb1 = 1.15 V
and vb2 = 1.45 V at 1.8 V, with the same total resistance, so vmid and vend did not move. The
groups now step at vtune of about 0.56, 0.86 and 1.16 V, and they are equal, one finger each a
side. The ladder is a fraction of vdd, so the steps move by about 0.04 V at 1.71 and 1.89 V.

## What is left

Centring fixed the span at the cold end, but two effects remain, and together they keep Kvco at
lock outside +-20 % over the corners:

- The C-V curve moves along vtune with process and temperature. AC runs of one band gave its
  steepest part near 0.6 V at ss, 125 C and near 0.9 V at ff, -40 C.
- A large swing pulls the frequency down, and the swing grows with vtune, so the upper half of
  the range tunes less at 125 C (see the note on the hot swing).

Attempts, each with bench `vco` on the schematic. Kvco is at 2.5 GHz, over the bands that reach
it, and "at the search's band" is the lowest band that gives at least 2.5 GHz at 0.85 V.

| attempt | change | run | span (steps) | Kvco at lock (MHz/V) | at the search's band |
|---|---|---|---|---|---|
| 1 | 2 nH coil, groups at 0.16/0.56/0.96 V, fingers 1/1/3 | tt at 125 C | 1.47 to 1.71 | 51.7 to 54.3 | 54.3 |
| 2 | 4 nH coil, ladder 0.85/1.15/1.45 V, 16 um fingers, tail 132 | ss_hot at -40 C | 1.76 to 1.94 | 56.2 to 84.0 | 84.0 |
| 2 | same | ss_hot at 125 C | 0.87 to 1.44 | 45.0 | 45.0 |
| 3 | as 2 with tail 96 and wider bank switches (committed) | ss_hot at -40 C | 1.83 to 2.06 | 56.4 to 84.5 | 84.5 |
| 3 | same | ss_hot at 125 C | 1.25 to 1.60 | 32.5 to 70.6 | 70.6 |
| 3 | same | ff_cold at -40 C | 2.35 to 2.58 | 43.9 to 85.7 | 43.9 |
| 3 | same | ff_cold at 125 C | 1.78 to 1.96 | 42.6 to 51.6 | 42.6 |
| 3 | same | tt at -40 C | 2.27 to 2.53 | 71.1 to 73.0 | 71.1 |
| 3 | same | tt at 125 C | 1.36 to 1.77 | 36.1 to 51.2 | 51.2 |

The third attempt holds the span to 1.25 to 2.58 steps and Kvco at the search's band to 42.6 to
84.5 MHz/V, about +-33 %. The plan's other way out, a calibration that measures Kvco at vmid and
vend and sets the pump code from it, does not depend on the oscillator and remains open.
