# Relock needs the divider's latency cancelled

The logic releases div_rst on a reference edge, and pfd_rst and the pump follow on the falling
edge. The first divider edge then comes one reference period plus the divider's latency after
the release. With the latency of 0.67 ns and 0.12 ns from the reference crossing to div_rst
in the behavioural loop, the detector starts from a 0.79 ns error.

The plan cancels the latency with a replica of the divider's release path in the detector's
reference input. The model has it as `ref_replica_s`, an RC delay ahead of the detector's
reference flop, and its typical parameters include it because it is part of the plan. We ran
the logic bench's case `standby_short` (behavioural loop at its typical values, final logic)
both ways:

| detector reference input | relock (row `relock`, limit 2 µs) |
|---|---|
| replica of 0.67 ns | 1.17 µs |
| no replica | 2.15 µs |

The transistor detector in `spice/pfd.spice` has no replica yet, so the relock figure of the
first row holds only once one is added there.
