# Pump testbench: the detector swallowed the first fdiv edge at ff_cold

At ff_cold the pump testbench printed down currents of -600 to -950 uA with fdiv 500 ps early,
while the static currents and the charge gain around zero were normal. The waveforms showed
why. The operating point left the detector with dn high, its reset then ran over the first
fdiv edge (1.5 ns), and up, set by the first reference edge, stayed on until the second fdiv
edge at 14.3 ns. The cycle that the testbench integrated (13.2 to 26 ns) therefore held 1.4 ns
of that start-up pulse. From the third cycle on the pulses were normal (dn 27.19 to 28.04 ns,
up 27.72 to 28.00 ns).

The testbench now runs 39 ns and integrates the third cycle (26 to 38.8 ns) at every offset.
This is a start-up state of the testbench, not a fault of the detector in a running loop, where
its reset is held until half a reference period before the first pair of edges.

The third cycle alone did not cure it at 1.89 V and -40 C with res and cap high, where the lost
edge paired every later reference edge with the wrong fdiv edge (see the note on the pump
testbench at the cold 1.89 V crossings). The testbench now holds `rst` from the operating point
until the falling reference edge at 8.4 ns, so the detector starts cleared, as in the loop.
