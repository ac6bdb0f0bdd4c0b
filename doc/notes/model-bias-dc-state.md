# Bias block: false operating point at ff_cold

## What failed

The first ff_cold run of bench `model` read vmid = -1.16 V and vend = 2.53 V in the preset deck
(bias, pump and filter), and the standby operating point of the whole loop stopped with a
time step too small. Both decks start from an operating point, and at ff_cold gmin stepping in
the bias block's ladder ended on a state that the transient then kept.

## Fix

Every model-bench deck with the bias block now gives the operating point a `.nodeset` at the
ladder's own taps (vcas, vb2, vb1, vmid, vb0, vend scaled with the supply). The rerun at ff_cold
read vmid 0.893 V and vend 0.420 V, and the standby leakage converged. The preset deck also
checks that vmid and vend lie within 20 % of their ladder values, so a false state fails the
bench instead of giving a figure.

The block itself starts correctly from a supply ramp in its own testbench. A deck that starts
from an operating point (as every model-bench deck does) needs the nodeset.
