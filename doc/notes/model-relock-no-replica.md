# Relock misses 2 µs at tt and ss_hot without a replica in the detector

## What failed

Bench `model` runs the logic in `d_cosim` around the phase-domain model built from the values
it fits at the corner. After a cold lock, the relock run holds standby for the refresh
register's reset value (128 units, 52.3 µs of standby in the run), with C1 losing charge at
8.7 V/s. That is the worst droop that `benches/cp_droop_tt.sp` gives at 125 °C (ff, 1.89 V),
and it is larger than what bench `model` measures at any of its own corners. The detector in
`spice/pfd.spice` has no replica of the divider's release path, so the runs take
`ref_replica_s` = 0.

| corner | lock point | divider latency (ps) | relock (µs) | flag (µs) | edge error settled (µs) |
|---|---|---|---|---|---|
| tt | band 9, 0.609 V | 778 | 2.371 | 1.091 | 2.371 |
| ss_hot | band 13, 0.492 V | 986 | 2.410 | 1.091 | 2.410 |
| ff_cold | band 4, 0.576 V | 619 | 1.475 | 1.091 | 1.475 |
| ss_cold | band 13 | no edge | not computed | | |

Each row is from `signoff sim signoff/wolquad.toml model --corner C` with the lock point taken
where the logic's calibration ends (`doc/notes/model-lock-runs-band.md`). The ss_hot row
comes from a run that also read the trim step (`doc/notes/model-trim-step.md`). At tt and
ff_cold that reading moved the relock from 2.371 to 2.397 µs and from 1.475 to 1.398 µs, and
the cold lock from 9.138 to 9.151 µs and from 7.667 to 7.833 µs. The runs differ only in the
trim values, which the model's oscillator does not see, so we take this as the sensitivity of
the 10 ps settling mark to small numerical differences between runs. It was not traced
further. The first runs, at the fit's own lock point, gave 2.218, 2.461 and 1.693 µs with
latencies of 768, 983 and 609 ps.

## Cause

The logic releases the dividers on a reference edge, and their first edge comes one reference
period plus the latency later. The detector starts from an error equal to the latency, and the
loop takes 0.3 to 1.3 µs longer to bring it within 10 ps of its final value than the lock flag
takes to rise, the longer the larger the latency and the lower the loop bandwidth. The droop
adds little: vtune moved by 0.01 to 1.1 mV over the standby.

## Attempts

| change | run | relock |
|---|---|---|
| none (no replica) | bench `model` at tt, ss_hot, ff_cold, table above | 2.371, 2.410, 1.475 µs |
| replica equal to the latency (768 ps) in the model's detector only, tt parameters of the first run's `model_params.json` (band 9 in the logic) | `model/lock_runs.py` on that file, outside signoff | 1.091 µs, set by the flag; cold lock 8.63 µs |
| replica equal to the latency (983 ps), ss_hot parameters | the same | no lock in 20 µs: the loop ran to 1.7 V (`doc/notes/model-replica-edge.md`) |

## Fix

A replica of the divider's release path in the detector's reference input, as the plan has
it. Bench `model` takes its delay from the fit once the fit measures it, and runs with no
replica, saying so, until then.
