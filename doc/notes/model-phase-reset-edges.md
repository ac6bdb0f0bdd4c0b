# The divided-phase oscillator gave a burst of edges at reset

`wq_phase_vco` holds the divided phase on a node that relaxes to its rest value with a 100 ps
time constant while div_rst is high. In the first version the outputs followed the phase
through that return, so a phase of about 900 output cycles swept back to zero in half a
nanosecond and the detector saw a burst of divider edges. In the logic bench's case
`standby_short` (development run) vtune dropped by 111 mV at standby entry and settled
40 mV low once C1 and C2 had shared their charge.

The outputs are now held high from 30 % of the supply on div_rst, and the phase only starts
its return at 70 %. The phase therefore moves only while the outputs are already held, and the
release works the other way round. After the change the same case held vtune within 5 mV
through standby entry, and the rest of that step was a real effect of the sequence
(`logic-standby-entry-step.md`).
