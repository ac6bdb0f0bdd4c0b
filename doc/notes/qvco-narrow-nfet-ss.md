# QVCO: narrow short nfets abort at ss

## What failed

At ss (both temperatures) every transient aborted during BSIM4 parameter checking of the trim
switches, with `Pclm` and `Drout` negative, while tt ran.

## Cause

With L = 0.15 um, the kit's ss bins give invalid parameters for fingers of 0.42 to 1.26 um
(checked at 0.42, 0.5, 0.84, 1 and 1.26 um; 0.55, 0.65 and 1.68 um and wider pass). The same
happened at tt for 0.42 um fingers built as W = 6.72, nf = 16.

## Fix

The trim switches and the trim inverters use 2 um fingers, and the sign-off deck now runs at ss
(both temperatures) and at ff, -40 C without the error.

