# Relock misses 2 µs at the corners without a replica in the detector

## What failed

Bench `model` runs the logic in `d_cosim` around the phase-domain model built from the values
it fits at the corner. After a cold lock, the relock run holds standby for the refresh
register's reset value (128 units, 52.3 µs of standby in the run), with C1 losing charge at
8.7 V/s. That is the worst droop that `benches/cp_droop_tt.sp` gives at 125 °C (ff, 1.89 V),
and it is larger than what bench `model` measures at any of its own corners. The detector in
`spice/pfd.spice` has no replica of the divider's release path, so the runs take
`ref_replica_s` = 0.

| corner | divider latency (ps) | relock (µs) | flag (µs) | edge error settled (µs) | run |
|---|---|---|---|---|---|
| tt | 768 | 2.218 | 1.091 | 2.218 | `signoff sim signoff/wolquad.toml model --corner tt` |
| ss_hot | 983 | 2.461 | 1.091 | 2.461 | the same, `--corner ss_hot` |
| ff_cold | 609 | 1.693 | 1.091 | 1.693 | the same, `--corner ff_cold` |
| ss_cold | no edge | not computed | | | the same, `--corner ss_cold` |

These runs took the lock point of the block fit's own band search (band 8 at tt, 12 at
ss_hot, 3 at ff_cold), and the logic locked one band higher (see
`doc/notes/model-lock-runs-band.md`). The lock runs do not depend on that choice, because
the model's oscillator follows the band table in whichever band the logic sets.

## Cause

The logic releases the dividers on a reference edge, and their first edge comes one reference
period plus the latency later. The detector starts from an error equal to the latency, and the
loop takes about 1.1 µs longer to bring it within 10 ps of its final value than the lock flag
takes to rise. The droop adds little: vtune moved by 0.01 to 0.3 mV over the standby.

## Attempts

| change | run | relock |
|---|---|---|
| none (no replica) | bench `model` at tt, ss_hot, ff_cold, table above | 2.218, 2.461, 1.693 µs |
| replica equal to the latency (768 ps) in the model's detector only, tt parameters from that run's `model_params.json` | `model/lock_runs.py` on that file, outside signoff | 1.091 µs, set by the flag; cold lock 8.63 µs |
| replica equal to the latency (983 ps), ss_hot parameters | the same | no lock in 20 µs: the loop ran to 1.7 V (`doc/notes/model-replica-edge.md`) |

## Fix

A replica of the divider's release path in the detector's reference input, as the plan has
it. Bench `model` takes its delay from the fit once the fit measures it, and runs with no
replica, saying so, until then.
