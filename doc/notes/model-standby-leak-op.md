# The standby leak from a false operating point

Bench `model` reads C1's droop in standby from one operating point: pump and oscillator off,
bias on, vtune held by a source, and the current in that source is the leak. With the retimed
detector in the pll, `signoff sim signoff/wolquad.toml model --corner ss_hot` (commit 952b347,
schematic) read a leak of −44.8 mA, so the droop came out at 1.06e9 V/s and the cold lock run
ended with the lock flag low.

Dynamic and true gmin stepping failed at that point and source stepping ended in a solution
with vcp at −6.5 V, the filter's C1 node at +5.6 V and ±45 V on the terminals of R1, which the
resistor's model let through. Nothing holds vcp and C1's node in DC but R3 to the held vtune,
so the solver could leave them there. The same point in the CI run on d26938c had read
−286.8 pA at ss_hot, which is a plausible leak at 125 C, after gmin stepping had failed once.

The deck now sets vcp and C1's node near vtune (`.nodeset`), next to the bias block's nodeset.
From that start source stepping ends at vcp = 0.49069 V, C1's node 2 µV below it and every
node inside the rails, with a leak of −286.8 pA. A nodeset on the retiming flop's floating
output node alone left the false solution (−7.7 mA), and `rshunt` of 1e12 Ω and 1e14 Ω did not
help either. The bench also refuses a leak above 100 nA, far above the worst standby leak at
125 C (about 0.3 nA), because such a figure can only come from a false operating point.
