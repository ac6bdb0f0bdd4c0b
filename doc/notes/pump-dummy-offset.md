# Pump: dummy-node offset at the bottom of the range, slow-cold

At ss, 1.71 V, -40 C and vcp = 0.4 V the pump driven by the detector puts -15.5 fC per cycle
into vcp with ref and fdiv aligned, and the currents taken from 500 ps phase offsets differ by
10 % (up 381 uA, dn 422 uA). The static currents at the same point are within 3.2 %, and every
other case in the pump testbench (tt and ss at 125 C at 0.4, 0.85 and 1.3 V, ss at -40 C at
0.85 and 1.3 V) is within 4 %.

The cause is the dummy buffer's offset. While idle, the difference between the source and sink
currents (about 1.5 to 3 % at this corner) flows into vdum, and the buffer can only absorb it as
an input offset, so vdum sits 31 mV below vcp. The sink legs then idle at 0.30 V of drain
voltage, close to triode, and every switch-over shares charge between sn and vcp. One-sided
pulses make it worse because they pull vdum a further 80 mV down. Making the buffer's pairs and
mirrors longer (L = 1) did not move the offset, which confirms that it is load current and not
device mismatch.

The fix we intend is to let the replica amplifier compare vdum with vcp instead of vrep with vcp,
so that it trims the source legs until the buffer carries no current. That matches the real legs
rather than a replica, but the loop then sees one-sided pulses, so it needs a slow pole and a
check of the acquisition gain. A larger vdum capacitor only helps the one-sided case. Neither
has been tried yet.
