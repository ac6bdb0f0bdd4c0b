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

This is the testbench's start, not the pump. The fix is in the testbench: hold `rst` for the
first nanosecond, or start the detector's flops by `.ic`, as `benches/pfd_tt.sp` does for its
retiming flop. We did not change the deck here, so the two rows stay failures in the table.
