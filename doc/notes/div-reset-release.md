# Divider reset release

The first divide-by-2 reset forced its slave latch to 1 with an NMOS that pulled sn towards
vss. When rst fell near the end of the slave's transparent phase, the slave had to flip to the
master's 0 and back to 1 at its next transparent phase. That first low pulse was at most half a
VCO cycle wide and started from a node pulled far below its normal level, so the comparator and
inverters after the latch swallowed it. The first output edge then came one VCO cycle after the
latest normal case. At tt one of the eight release phases gave its first edge 1.03 ns after one
reference period, while the others gave 0.28 to 0.65 ns.

Limiting the reset to a mirrored current, steering the slave's own tail current, 1.5 kOhm loads
and a wider hold pair all narrowed the window of bad release times (to about 1 ps at tt) but
never closed it, and it stayed 10 to 20 ps wide at ss, -40 C. The half-width pulse is part of
any reset that holds the slave against the master.

The reset now steers the master's tail current away from its clock pair and sinks it from mn.
Both latches rest at 1 with their normal levels (the slave copies the master), which is the state
just after out rises. On release only the master moves, and the slave's first transition always
starts a full transparent phase, so out never carries a short pulse. Release scans in 2.5 ps
steps across the jump show a clean step of one VCO cycle at tt, ss at both temperatures and ff,
-40 C (0.5 ps steps at ss, -40 C).
