# Trim step read on the QVCO, and why signoff's runs skip it

Bench `model --trim-step` runs the whole loop open at the lock point twice, with trim codes 15
and 17, and reads the lead of I over Q from the differential tank voltages over 14 to 24 ns.
The step per code and the code where the lead passes 90° then go to the logic's model in
place of its typical 0.7° and 15.5. We read it in these runs
(`signoff sim signoff/wolquad.toml model --corner C`, with the reading then on by default):

| corner | lead at code 15 (deg) | lead at code 17 (deg) | step (deg a code) | 90° crossing (code) | time (s) |
|---|---|---|---|---|---|
| tt | 89.624 | 88.709 | 0.458 | 14.18 | 144 |
| ss_hot | 89.418 | 87.857 | 0.780 | 14.25 | 124 |
| ss_cold | 89.714 | 88.176 | 0.769 | 14.63 | 95 |
| ff_cold | 89.611 | 89.068 | 0.272 | 13.57 | 194 |

The lead moved by 0.003° between the two halves of the window at tt, so 24 ns is long enough.
The nominal circuit has no mismatch, so the crossing says only where the design itself sits.

The reading does not move either lock time, because the trim search takes the same 96
reference cycles whatever it finds. With it, ff_cold took 26.1 minutes of its 30 (20.9 without),
so signoff's runs leave it out and the lock runs take the typical values, saying so in the
log.
