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
lock well outside +-20 % over the corners:

- The C-V curve moves along vtune with process and temperature. AC runs of one band gave its
  steepest part near 0.6 V at ss, 125 C and near 0.9 V at ff, -40 C.
- A large swing averages the varactor over its curve. With the 4 nH coil the swing at ss, 125 C
  is 0.8 to 1.26 V peak differential, and the tuning of a band there stays near 31 MHz while the
  step grows from 22 MHz in band 0 to 35 MHz in band 15.

Attempts, each with bench `vco` on the schematic:

| attempt | change | run | span (steps) | Kvco at lock (MHz/V) | smallest overlap |
|---|---|---|---|---|---|
| 1 | 2 nH coil, groups at 0.16/0.56/0.96 V, fingers 1/1/3 | tt at 125 C | 1.47 to 1.71 | 51.7 to 54.3 | 46.5 % |
| 2 | 4 nH coil, ladder 0.85/1.15/1.45 V, fingers 16/16/16 um | ss_hot at -40 C | 1.76 to 1.94 | 56.2 to 84.0 | 73.7 % |
| 2 | same | ss_hot at 125 C | 0.87 to 1.44 | 45.0 | -12.2 % |
