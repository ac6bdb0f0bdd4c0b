# Sharp logic thresholds put the model's edges on the time grid

The first stand-in gates and latches switched on a tanh of the input with a 50 mV slope. At
the loop's 4 ps time step the input crosses that window inside one step, so every device saw
its input switch between two time points and started its output transition on the next one.
Each stage of the divider chain re-quantised the edge, and the reference-to-divider errors of
the first loop run came out as exact multiples of 4 ps.

The logic inputs now switch on a smoothstep that spans ±0.3 V around half supply (±0.2 V
differential for the buffers' comparator). The window then covers several time steps of a
real edge, so the crossing times interpolate. With the loop deck's reltol of 1e-4 and 4 ps
steps, the free-running divider's period varies by about 0.1 ps peak to peak (1.4 ps at the
default reltol, 0.1 ps with 2 ps steps at twice the run time).
