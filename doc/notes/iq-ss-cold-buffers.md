# iq: buffers stop toggling at ss_cold

## What failed

Row `iq_phase` holds at ss_hot and fails at ss_cold. Bench `iq`
(`signoff sim signoff/wolquad.toml iq --corner C -j 3` on commit 5e44894, extracted array,
schematics of the other blocks) gave these figures. nb is the bias
block's output in the sample's operating point.

| sample | ss_hot nb (V) | ss_hot code | ss_hot error (deg) | ss_cold nb (V) | ss_cold code | ss_cold error (deg) |
|---|---|---|---|---|---|---|
| 1 | 0.7318 | 16 | 0.020 | 0.7642 | | no figure |
| 2 | 0.7335 | 13 | 1.511 | 0.7659 | | no figure |
| 3 | 0.7453 | 11 | 1.398 | 0.7779 | 13 | 1.674 |
| 4 | 0.7327 | 14 | 0.879 | 0.7655 | | no figure |
| 5 | 0.7369 | 14 | 1.014 | 0.7698 | | no figure |
| 6 | 0.7496 | 12 | 1.293 | 0.7816 | 13 | 1.780 |
| 7 | 0.7411 | 13 | 0.965 | 0.7743 | 14 | 1.809 |
| 8 | 0.7350 | 12 | 0.077 | 0.7677 | | no figure |
| 9 | 0.7368 | 15 | 1.263 | 0.7693 | | no figure |
| 10 | 0.7493 | 11 | 0.904 | 0.7809 | 11 | 1.126 |

At ss_hot signoff gives 2.47° as the 3-sigma figure (mean 0.93°, sigma 0.51°) against 3°. At
ss_cold the four samples with nb at 0.774 V or more read 1.1 to 1.8°. In the six with nb at
0.770 V or less the buffers toggled only 2 to 6 times in 5 ns instead of 12.5, and the bench
stops at the first run with "I+ does not toggle once a cycle". Before the quadrature measurement
checked the edges, these samples ran the whole search on the sensor's garbage, ended at code 0
and read 58 to 121°.

## Cause

The bias block's mismatch moves nb over 0.764 to 0.782 V at ss_cold, and the buffers' tails run
from nb. With sample 1's mismatch, we fed the four buffers' nb from a bench source and left the
QVCO and divider on the bias block's own nb (ngspice on the sample's deck, 20 ns at code 16).
At 0.7642 V, the sample's own level, the buffers still missed edges, and the pair's differential
output swing was 0.72 V. At 0.778 V every buffer toggled 12 or 13 times in each 5 ns, with a swing
of 0.86 V. A 60 ns run of sample 1 at its own bias never recovered, so the failure is no
start-up artefact of the short runs. Without mismatch (the same deck with `MC_MM_SWITCH=0`) nb is 0.7713 V and the buffers
toggle, but the first inverter's output swings only 0.8 V of the 1.71 V rail. The buffers
therefore have almost no margin at ss, −40 °C: every sample whose nb fell more than about 1 mV
below the nominal level failed, and every sample above it worked.

The trim range, trim step and sensor offset are not the cause at either corner. In the samples
that toggle, the search ended between codes 11 and 16, and the settled sb − sa stepped by 7.8 mV
a code (ss_cold, sample 10) and 9.1 mV a code (ss_hot, sample 3), with 0.71 and 0.77° a code of
tank lag. The
larger part of the remaining error is the difference between the two pairs (up to 3.2° between
I+/Q+ and I-/Q- at ss_cold, sample 3). The sensor averages the two pairs, so that difference is left untrimmed.

## Fix

Not made here. A smaller spread of nb alone would not be enough, because the nominal level sits
at the edge. The buffer's first stages need margin against a lower tail current and their own
mismatch at ss, −40 °C. The buffer is shared with the duty bench and the crossings, where it is
being worked on.
