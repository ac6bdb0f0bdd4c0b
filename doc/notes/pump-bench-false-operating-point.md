# Pump testbench: the operating point can land in a false state

With the bias block feeding the pump, the pump testbench at ss_cold sometimes started a point
of its vcp sweep from an operating point with vdum near -0.45 V, vbp near 0.45 V and several
milliamps flowing out of vcp. The run went on from there and printed up and down currents of
80 and 200 uA with a negative supply power. Which point failed moved with small netlist changes
(0.4 V with one trial pump, 0.6 V with another, 0.85 V with a larger vdum capacitor), and the
failing points came after `alterparam` and `reset`, where the search starts from the previous
solution. The log holds "out of range for ^" from a device equation at a Newton trial point.

A pump held in one state (the static half of the testbench) made it much more likely, because
its own dummy node sits near ground there.

We could not trace the state to one device. It looks like the false state of the short poly
resistors described in the bias block's note, since the same overflow messages come from the
kit's resistor model. A 1 TOhm shunt on every node (`.option rshunt=1e12`) removed it in every
run of the committed pump since, and it adds about 1 pA at 1 V, which the pump testbench cannot see. The droop
testbench does not use it, because there the leakage is the figure. The first-cut pump still
falls into it in the static sweep at ss_cold with the shunt (an up current of -476 uA), so a
static figure far off its neighbours should be read as this state first.

Note that the closed loop does not use the shunt. It starts with vcp, C1 and vtune set by
`.ic`, and no false state has been seen there, but a loop run that fails at its first time
point should be checked for this.
