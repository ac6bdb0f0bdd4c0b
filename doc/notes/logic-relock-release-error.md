# Relock needs the divider's latency cancelled

The logic releases div_rst on a reference edge, and pfd_rst and the pump follow on the falling
edge. The first divider edge then comes one reference period plus the divider's latency after
the release. With the latency of 0.67 ns and 0.12 ns from the reference crossing to div_rst
in the behavioural loop, the detector starts from a 0.79 ns error. In the logic bench's case
`standby_short` (development run, behavioural loop at its typical values, no replica in the
detector's reference input) the relock as the `relock` row defines it took 2.25 µs against 2 µs.

The plan cancels the latency with a replica of the divider's release path in the detector's
reference input. With that replica in the model (`ref_replica_s` = 0.67 ns, an RC delay ahead of
the detector's reference flop) the same case relocked in 1.09 µs, and 1.17 µs once standby
entry stopped stepping C1. The model's typical parameters include the replica, because it is
part of the plan. The transistor detector in `spice/pfd.spice` has no replica yet, so the
relock figure holds only once one is added there.
