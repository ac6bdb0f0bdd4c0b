# QVCO: the Q-ahead mode was stable

## What failed

With the first coupling pairs (alpha 0.4, cascodes with only their own parasitics), a start with
Q kicked a quarter period ahead of I settled with Q leading (q_lag about 270 degrees) and stayed
there for the whole 15 ns run. The start with I ahead gave 90 degrees, so the oscillator was
still bimodal.

## Cause

The cascode source node holds only the coupling device's drain and the cascode's source, about
50 fF against 1/gm of roughly 100 Ohm, which delays the coupling current by about 5 degrees. That
makes the I-leads mode the stronger one (its amplitude was 0.47 V against 0.38 V) but does not
make the other mode unstable.

## Fix

Each cascode source now carries a 0.4 pF MIM to vss, and the coupling ratio was raised to 0.5
(tails of 66 and 132 units). A Q-ahead start then turned round within about 10 ns at tt, but at
ff, -40 C (where the cascode's gm is highest, so its lag is least) bands 0 to 10 still settled
with Q ahead. Each coupling gate is now also fed through about 2 kOhm of poly, which with the
gate's own capacitance adds a lag set by poly and oxide rather than by the cascode's gm, and
which does not shunt the coupling current. With both, band 0 at ff, -40 C turns round by about 11 ns. Raising the MIM to 0.85 pF
instead also worked there, and using both together turned round more slowly at ss, 125 C,
where the amplitude grows slowly. Even so, the upper bands at ss, 125 C take 20 to 25 ns to
turn round, so the sign-off bench gives the Q-ahead runs 30 ns.
