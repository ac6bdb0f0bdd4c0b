# A false operating point for the pump current

Bench `loop` reads the pump current for its behavioural model with `fit.pump_current`, one
operating point each for up and down with vcp held at the settled vtune. In the CI run on a
clean clone of commit 864176a, at tt, the up point at vcp = 0.6468 V ended after dynamic gmin
stepping in a solution with the pump's source bias node vbp at −0.70 V and its filtered copy
vbpf at 127 V, which gives no up current (−8 pA), and the bench stopped with "pump currents have
the wrong sign". Bench `model` read the same pump at tt at 0.603 V without trouble.

The same deck at 0.6368, 0.6568 and 0.603 V gave 288.2, 288.8 and 287.1 µA up, so the pump
itself is fine and only that one point falls into the false solution. A nodeset on vbp, vbpf
and the dummy node did not move it. The bench now takes a point of the wrong sign again 10 mV
below and then 10 mV above, says so in its log, and fails if all three are wrong. Run through
`fit.pump_current` on that run's netlist at tt, 0.6468 V gave 288.2 µA from the retry at
0.6368 V. The whole CI was not rerun after this change.
