# Divider reset release

The first reset forced the slave latch of the divide-by-2 to 1 with an NMOS that pulled sn
towards vss. When rst fell near the end of the slave's transparent phase, the slave had to flip
to the master's 0 and then back to 1 at the next transparent phase. That first low pulse was
only half a VCO cycle wide and came from a node that had been pulled far below its normal level,
so the comparator and inverters after the latch swallowed it. The first output edge then came
one VCO cycle later than the latest normal case. In the release bench this showed up as a first
edge 1.0 ns after one reference period instead of 0.2 to 0.6 ns, for a window of release phases
about 15 ps wide at tt and 20 ps wide at ss, -40 C.

The reset now steers the master's tail current away from its clock pair and sinks it from mn.
Both latches then rest at 1 with their normal levels (the slave copies the master), which is the
state just after out rises. On release only the master moves, and the slave's first transition
always falls on the start of a full transparent phase, so out never carries a short pulse. A scan
of release times in 2.5 ps steps across the jump now shows a clean step of one VCO cycle at tt,
both ss corners and ff, -40 C.

We also tried 1.5 kOhm loads and a wider hold pair with the old reset. That narrowed the window
to about 1 ps at tt but did not remove it, because the half-width pulse is part of that reset
scheme.
