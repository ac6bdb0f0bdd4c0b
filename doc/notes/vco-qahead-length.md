# Bench vco: length of the Q-ahead start

Bench `vco` starts every band four times, and the fourth start, with Q kicked ahead of I, ran
for 29.5 ns so that the cascode coupling could turn the wrong mode round before the lag was read
over the last 2.5 ns. It was more than half of each run's simulated time, and bench `vco` is the
first to take every core in CI.

We ran the Q-ahead start alone in bands 0, 7 and 15 at vtune 0.85 V, from the decks of the CI
run on a clean clone of commit 99cad9b (tt, ss and ff at -40 C and 125 C, schematic, the kit's
hsa mode as in signoff), and read the lag of every I cycle. The lag left the 60 to 120 deg of
row `iq_order` for the last time at 7.8 ns at the latest (band 7, tt, -40 C), and 5.4 to 6.7 ns
at ss. Read over 17.5 to 20 ns it was within 0.1 deg of its reading over 27 to 29.5 ns in every
case (0.6 deg at 16 ns).

| corner, temperature | band 0 | band 7 | band 15 |
|---|---|---|---|
| tt, -40 C | 89.21 / 89.23 | 89.15 / 89.13 | 88.94 / 88.92 |
| tt, 125 C | 89.07 / 89.06 | 88.97 / 88.95 | 88.70 / 88.70 |
| ss, -40 C | 89.06 / 89.09 | 88.91 / 88.95 | 88.68 / 88.65 |
| ss, 125 C | 88.81 / 88.87 | 88.56 / 88.63 | 88.26 / 88.19 |
| ff, -40 C | 89.30 / 89.33 | 89.27 / 89.27 | 89.17 / 89.17 |
| ff, 125 C | 89.16 / 89.17 | 89.06 / 89.06 | 88.88 / 88.89 |

Lag of Q behind I in degrees, read at 20 ns and at 29.5 ns.

The Q-ahead start now runs for 20 ns, which takes about a sixth off every run of the bench.
