# Pump testbench at the cold, 1.89 V crossings: the detector pairs the wrong edges

The pump testbench (`benches/cp_tt.sp`) failed at ss_cold_1v89 (ss, 1.89 V, −40 °C, res and
cap high) and at ff_cold_rc_high (ff, 1.89 V, −40 °C, res and cap high) in `make crossings` on
b163c2a. With `fdiv` 500 ps early, every vcp point gave a down current of about −6 mA (−6237
to −6881 µA at ss_cold_1v89, −5942 to −6590 µA at ff_cold_rc_high), and the deck printed its
own false-state error. At ss_cold_1v89 the charge gain for ±20 ps came out at −85 mA as well.
The static currents were normal there (up 260.6 µA, down 259.6 µA), as was the charge with the
edges aligned (−274 fC at vcp 0.85 V).

## What was seen

We ran the deck at ss_cold_1v89 once more with `fdiv` 500 ps early at vcp 0.85 V and wrote the
detector's edges. In the integrated cycle `fdiv` rises at 27.115 ns and `dn` at 27.205 ns, the
reference at 27.615 ns clears both, and `ref_late` sets `up` at 28.665 ns. `up` then stays high
until the next `fdiv` edge, about 11.7 ns later. The detector pairs each `ref_late` edge with the
following `fdiv` edge, so the cycle takes +3.04 pC (+3.08 pC in the cycle before) instead of a
dn pulse of about 1.6 ns. The pairing comes from the start of the run: the first `fdiv` edge
(1.5 ns) is lost against the detector's state from the operating point, as in the pump
testbench's swallowed-edge note at ff_cold, and with a fixed offset the wrong pairing holds in
every later cycle.

The same run with the detector's `rst` held high until 1 ns, as the logic holds it until half a
reference period before the first pair of edges, gave −380 fC in the integrated cycle, which is
a down current of about 222 µA against −269 fC with the edges aligned. At ff_cold_rc_high the
same pair of runs gave +3.03 pC, and −297 fC with `rst` held, which is about 261 µA against
−166 fC with the edges aligned.

## Cause and fix

This is the testbench's start, not the pump. The testbench now holds the detector's `rst` high
from the operating point and releases it on the falling reference edge at 8.4 ns, half a
reference period before the pair at 14.8 ns, as the logic releases pfd_rst. `rst` comes through
50 Ohm with a 30 ps edge like the clocks. The integrated cycle is still the third pair of edges
(26 to 38.8 ns), which is now the second pair after the release.

With this testbench every pump row of the corner crossings works (`scripts/crossings.py --only
cp` on commit 2824ae8, schematic, all six crossings, 14.3 minutes on two workers). At
ss_cold_1v89 the down current reads 254.5 to 271.3 uA over vcp and the charge gain 302 uA. At
ff_cold_rc_high the down current reads 243.5 to 262.3 uA and the charge gain 291 uA. Note that
both of these figures, like the up current, come from the down switch alone, because the
detector's replica makes dn lead at every offset of the testbench (see the note on the pump
testbench's offsets and the replica).

The four CI corners through `benches/cp_corner.py` on commit ee36a0a, against the runs before
the change that the note on the pump's leg-gate switches quotes:

| corner | mismatch before (%) | after (%) | vdum-vcp at 0.85 V before (mV) | after (mV) | charge gain before (uA) | after (uA) |
|---|---|---|---|---|---|---|
| tt | 0.32 | 0.25 | 40.6 | 31.5 | 297.2 | 299.1 |
| ss_hot | 0.37 | 0.32 | 41.6 | 30.3 | 248.0 | 249.5 |
| ss_cold | 0.13 | 0.10 | 33.8 | 30.1 | 241.3 | 241.3 |
| ff_cold | no figure | 0.96 | | 31.6 | | 387.1 |

ff_cold stopped on a negative current before and runs now. The static currents are the same
figures as before to the last digit, since the held pump does not see the detector. What moved
is the dummy node. vdum sits 4 to 27 mV closer to vcp in the integrated cycle. This is most
likely the first pair's pulse from the detector's operating-point state, which charged vdum's
10 pF, and that had not settled two cycles later. We did not rerun the old start with vdum
saved. The pulse currents move with it by up to 1 % (tt up
current at 0.4 V from 271.4 to 274.0 uA). The power moves by less than 0.5 %.
