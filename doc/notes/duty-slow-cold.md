# Output duty at ss, -40 C: missed edges and a low duty

Bench `duty` runs the QVCO in band 13 at 0.68 V with the trim at mid code, the bias block, the
divide-by-2 with its dummy, the four buffers into 100 fF and the sensor, and reads each output's
duty at half the supply over 30 periods from 20 ns. All figures below are transistor runs with
the blocks as schematics and the array extracted, with signoff's fixed mismatch seeds.

## What failed

`signoff sim signoff/wolquad.toml duty --samples 10` on commit 52e7680 (about 37 s a sample):

| corner | samples | worst deviation (%) | 3 sigma (%) |
|---|---|---|---|
| ss_hot | 0.24 to 0.60 in all 10 | 0.60 | 0.81, met |
| ss_cold | 0.38 to 1.94 in 7; samples 1, 2 and 4 drop edges | none | not measured |

In samples 1, 2 and 4 at ss_cold the outputs skip cycles (7 and 12 whole periods in 12 ns
instead of 30, or a 460 ps period against the tank's 401 ps), so the post script gives no
figure. Every duty at ss_cold is below 50 %, and the four outputs of one sample move together.

## Cause

The tank swing follows the bias current, and with mismatch it falls from 0.52 V (differential
peak, no mismatch) to 0.45 V in sample 1. The buffer's first input then swings only 0.15 V
either side, and the first three stages are no longer driven hard. In that state the duty loop
(three inversions closed by 500 kOhm onto the 100 fF coupling capacitor) has enough small-signal
gain to relax. We see a wander of z of several hundred mV over a few ns on top of the carrier,
while the mean of x over 2 ns stays within 4 mV. A larger loop resistor keeps the edges (below).

The low duty has two parts. The loop holds the mean of w at the mean of x, which sits near the first
inverter's trip point (0.82 V at ss, -40 C and 0.885 V at ss, 125 C without mismatch, against
0.855 V), so w is not held at 50 % either. The output driver is outside the loop. At ss, -40 C,
with the first pfet widened so that w sits at 50.0 %, the output read 46.8 %, because the output
rises later after w falls than it falls after w rises. At ss, 125 C the same
driver adds about 1.2 %, so the driver's share changes sign between the slow corners.

## Attempts

Single runs are ngspice on signoff's run deck of ss_cold sample 1 (the worst sample) with the
buffer edited in the run's copy of the cells and the waveform kept from 0 to 40 ns. The ten
samples of the first row come from `signoff sim` on a copy of the project with that change.

| attempt | sample 1 at ss_cold | result |
|---|---|---|
| loop resistor 2 MOhm (l = 280) | edges kept, 47.2 to 48.3 % | 10 samples: 0.48 to 2.85 %, 3 sigma 3.80 %, missed |
| loop resistor 1 MOhm (l = 140) | clk_qp still drops edges | missed |
| 2 MOhm, coupling capacitors 24.5 fF | 47.9 to 48.9 % | about 0.6 % better, tank load up |
| 2 MOhm, first pfet 7.2 um (p/n 2.4) | w at 50.0 %, outputs 45.6 to 46.6 % | worse |
| 2 MOhm, NAND pull-down doubled | drops edges | missed |
| 2 MOhm, p/n 2.4, NAND pull-down doubled | outputs 46.5 to 47.5 % | worse |
| 2 MOhm, driver pfet 54 um | drops edges | missed |
| 2 MOhm from the output, one more inverter, x from the other drain | drops edges | missed |

The last attempt puts the driver inside the loop (five inversions). At ss, 125 C without
mismatch its output then drifted from 50.1 to 51.4 % between 20 and 40 ns, towards the 51.7 %
that a loop holding the output's mean at the first inverter's trip point (0.884 V) gives.

With 2 MOhm the loop also settles more slowly. At ss, 125 C without mismatch the output duty
still moved from 50.8 to 50.3 % (clk_ip) and from 51.6 to 50.4 % (clk_in) between 20 and
40 ns, so the bench would need a longer run.

## Status

Not fixed, and `spice/cml2cmos.spice` is unchanged. The 2 MOhm resistor removes the dropped
edges but not the low duty. By our estimate the loop's gain is only about 3.6 (the supply over
pi times the 0.15 V swing at x), so it removes little of any offset in front of it. Next we will
try a loop that compares the mean of the output itself with half the supply in a small
differential amplifier, so that both the driver and the trip point are inside it, and check that
it settles within the bench's 20 ns.
