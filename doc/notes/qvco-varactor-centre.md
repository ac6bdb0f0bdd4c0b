# QVCO: varactor groups sit 0.3 V low

## What failed

Kvco falls off towards vtune = 1.3 V. With equal groups it dropped to about 45 % of its peak in
the top quarter of the range.

## Cause

The kit's `cap_var_lvt` C-V curve is centred near +0.3 V gate-to-well, not at 0 V. With the gate
side at vb0/vb1/vb2 = 0.45/0.85/1.25 V and the well on vtune, the groups change fastest at vtune
of about 0.16, 0.56 and 0.96 V, so the lowest group is mostly spent below 0.4 V and nothing is
left to step near 1.3 V.

## Fix

The top group has three fingers and the other two have one each. At tt Kvco then runs from
44 MHz/V (band 0, lower half of the range) to 77 MHz/V (band 15, upper half), and the two halves
of one band differ by 6 to 20 %. A bench run with the group biases raised by 0.3 V (0.75/1.15/1.55 V) and
fingers 1/2/2 gave a flatter curve (51 to 72 MHz/V over the range in band 15). That needs a
change in the bias block's ladder, so it is left as a proposal.
