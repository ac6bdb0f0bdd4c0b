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

Fixed by the duty trim and the faster first two stages described below. The attempts above are
kept as they were run.

## Duty trim

We found two things by hand runs on signoff's run decks. First, a hand run gives signoff's
result only with its start-up file (`SPICE_USERINIT_DIR` pointing at the run's `spice` folder,
for `ngbehavior=hsa`). Without it, sample 1 at ss_cold kept every edge and read 0.39 %, which
misled us at first. Second, the chain's gain at 2.5 GHz was about one per stage from the second
stage on, while its gain at DC was high. With x held at 0.816 V by an ideal source (a diagnosis
run only), x swung 0.30 V peak to peak, y 0.67 V, z 0.90 V and w only 0.66 V, and w never
crossed the driver's threshold. A shift of x of 14 mV moved the output from stuck low to stuck
high. So the missed edges come from the chain's bandwidth, and any loop that sets the bias of x
has a very large gain from the bias to the output's mean.

The buffer now has three changes.

- The nfets of the first two inverters are at L = 0.15 um (W 1.5 and 2 um instead of 3 and 4 um
  at 0.35 um). The lvt pfet has no shorter bin and stays. With only this change the old loop
  kept every edge in sample 1 (46.0 to 47.3 %, steady from 8 to 44 ns).
- A trim loop holds the mean of the output at half the supply. The output is filtered by two RC
  sections of 0.4 ns (20 kOhm and 20 fF each) and compared with a divider of two 35 kOhm
  resistors (570 um2 each, so that their mismatch is about 0.2 %) in a five-transistor OTA with
  a 10 uA tail from `nb`. The OTA drives a 0.46 pF capacitor (the dominant pole) and pulls x
  through a resistor equal to the old loop's. The old loop holds x at the chain's trip point,
  so the mean of w moves by as much as the OTA's output, the other way. The driver is inside
  the trim loop, and the old loop still keeps the chain biased at its own trip point.
- Both resistors at x are 150 kOhm instead of 500 kOhm. At ss, 125 C the old loop with
  500 kOhm was too slow to sit inside the trim loop, and the output duty still rang by 2 % at
  20 ns. With the faster stages 150 kOhm kept every edge in every sample at ss, -40 C.

The divider and the OTA's tail are switched off by `en`, so the disabled buffer draws nothing
even where `nb` stays up (as in `benches/buf_tt.sp`).

The operating point needed two aids in the benches `duty` and `vco`. In some samples source
stepping passed through a point where a resistor of the I/Q sensor overflowed, and ngspice
printed an error although it went on to the right point; signoff counts such a run as failed.
The benches now give the buffers' internal nodes a `.nodeset` and set `option rshunt=1e12`. The
`.nodeset` alone still left one sample in ten with the error at each slow corner. With the
shunt, the rerun of that ss_cold sample read the same duty to 0.001 %.

### Attempts

Hand runs are ngspice with signoff's start-up file on the run decks of ss_cold samples 1 and 2,
from 0 to 44 ns, with the duty read as the bench reads it in three windows. Every figure is the
worst distance from 50 % over the four outputs.

| attempt | 8-20 ns | 20-32 ns | 32-44 ns | result |
|---|---|---|---|---|
| OTA (1.25 uA tail) on the mean of out replaces the 500 kOhm loop, x through 100 kOhm | none | none | none | limit cycle, outputs stuck for ns at a time |
| the same with the faster first two stages | none | none | none | limit cycle |
| faster stages, old loop only | 4.08 | 4.20 | 4.16 | edges kept, duty low |
| faster stages, old loop and trim (standard pfet mirror W 4 L 1, pair W 4 L 1, divider 200 kOhm with 100 fF) | 1.46 | 0.46 | 0.69 | works, offset of about 8 mV at the OTA |
| pair W 8 L 2, mirror L 4, divider 100 kOhm (2.85 um wide) | 1.15 | 0.90 | 1.01 | divider node drifts for 40 ns |
| pair W 8 L 1, divider 35 kOhm without its capacitor, mirror L 4 W 2 | 0.55 | 1.48 | 1.73 | the mirror needs 1.2 V at ss, -40 C and starves the pair |
| standard pfet mirror W 8 L 2 | 1.24 | 0.79 | 0.34 | mirror at 0.48 V, slow |
| lvt pfet mirror W 8 L 2 | 1.39 | 0.29 | 0.48 | adopted with 500 kOhm; sample 2 reads 1.50, 0.73 and 0.86 |
| the same with 0.15 pF and mirror W 4 L 1 | 1.81 | 1.49 | 0.57 | rings with a period of about 20 ns |
| lvt mirror, 500 kOhm, tail switch, ss_hot sample 3 | 4.09 | 2.12 | 1.32 | trim loop rings with the slow old loop inside |
| both resistors at x 250 kOhm, ss_hot sample 3 | 3.08 | 0.71 | 0.48 | better |
| both resistors at x 150 kOhm, ss_hot sample 3 | 2.17 | 0.44 | 0.43 | adopted; ss_cold sample 1 reads 1.23, 0.20 and 0.42 |

### Results

`signoff sim signoff/wolquad.toml duty --samples 10` on the schematic blocks with the array
extracted (about 2 minutes a corner), on the committed design with the tail switch:

| corner | worst deviation of each sample, samples 1 to 10 (%) | 3 sigma (%) | row |
|---|---|---|---|
| ss_cold | 0.19, 0.37, 0.24, 0.35, 0.40, 0.35, 0.46, 0.40, 0.37, 0.24 | 0.59 | met |
| ss_hot | 0.21, 0.44, 0.44, 0.29, 0.56, 0.41, 0.57, 0.41, 0.44, 0.45 | 0.75 | met |
| tt (2 samples) | 0.31, 0.28 | 0.36 | met |

Earlier states of the design, with 500 kOhm at x, gave these rows. Without any `.nodeset`,
ss_cold samples 1, 3 and 8 stopped on the overflow error. With a `.nodeset` on x, ctl, ref and
f2 only, samples 7 and 8 still did. With the full `.nodeset`, ss_cold read 0.29 to 1.27 %
(3 sigma 1.59 %) and ss_hot 0.83 to 1.85 % (3 sigma 2.21 %). With the tail switch added, ss_cold
read 0.40 to 0.97 % (3 sigma 1.27 %) and ss_hot 0.47 to 2.12 % (3 sigma 2.82 %). Mismatch is
drawn in netlist order, so a sample is not the same draw before and after a change of devices.

In the hand runs with 150 kOhm the output duty moved by at most 0.2 % between the windows
20-32 ns and 32-44 ns.

The tank frequency did not move. Read from the tank's zero crossings in the same runs
(20 to 32 ns), samples 1 and 2 ran at 2.4912 and 2.4911 GHz at ss_cold before the change and at
2.4915 and 2.4913 GHz after it, and at 2.5015 and 2.5007 GHz at ss_hot before and 2.5018 and
2.5011 GHz after. At tt `benches/buf_tt.sp` (run with signoff's start-up file) gives:

| figure | before | after |
|---|---|---|
| tank node load, two buffer inputs (fF) | 14.39 | 14.46 |
| duty at 0.5 V input (%) | 49.61, 49.61 | 50.23, 50.04 |
| duty at 0.3 V input (%) | 49.63, 49.63 | 50.35, 50.26 |
| delay at 0.5 and 0.3 V (ps) | 288, 297 | 258, 268 |
| supply per buffer at 0.5 and 0.3 V (uA) | 1706, 1692 | 1723, 1715 |
| supply with en low (nA) | 8.7 | 8.7 |

The trim now corrects a driver pfet drawn at a third of its width: at ss_hot two samples read
1.46 and 1.26 % (the state with 500 kOhm had read 2.9 and 3.7 %). The fault for the duty row is
therefore the OTA's inputs crossed, which at ss_hot gave 8.46 % in sample 1 and stopped an
output in sample 2.

The bench `vco` was not run with these changes. It has the same `.nodeset` and shunt, and the
model's decks that contain the buffer have neither.
