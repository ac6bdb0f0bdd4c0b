# Pump testbench: the fdiv offsets no longer straddle the detector

The pump testbench (`benches/cp_tt.sp`) takes the up current from the charge with fdiv 500 ps
late against 0 ps, and the down current from 0 ps against 500 ps early. That worked while both
flops of the detector were clocked by the edges that the testbench moves. Since the detector
has its replica ahead of the up flop, the up flop sees the reference late (`ref_late`, 0.81 ns
at tt in this testbench, and about 0.68 ns at ff_cold from the flops' output edges), so dn
leads at all three offsets.

At ff_cold and vcp = 0.85 V on commit ee36a0a the up pulse was the detector's reset width
(0.279 ns) at 0 and +-500 ps, and the dn pulse was 0.504, 1.004 and 1.504 ns. Both currents
that the testbench prints are therefore the down current over two different pulse lengths,
and its mismatch compares the down current with itself. The charge with the edges aligned
(`q0`, about -236 fC at tt) is the 0.8 ns dn lead of the replica, not a pump offset. The charge
gain for +-20 ps is the down current as well. The static currents from the held pump are not
affected.

## Fix

The offsets must be centred on the replica. We suggest that the testbench measures the delay
from ref to `ref_late` in its first run at each corner and then uses that delay and +-500 ps
about it, as was done by hand at ff_cold in the note on the extra down charge at ff_cold.
There the up and down currents came out at 353 and 354 uA. At tt and vcp = 0.85 V the same
was done with offsets of 0.83 ns and +-500 ps about it (up 0.369 ns and dn 0.461 ns with the
edges aligned, +6.3 fC). Up gave 145.2 fC for 0.5 ns (290.4 uA) and down 145.8 fC (291.6 uA),
a mismatch of -0.41 %, where the testbench prints +0.25 % at that point (291.4 against
290.6 uA, both from the down switch).

This is not done in the testbench yet, so its mismatch figures since the replica are not an
up/down mismatch.

## Runs

A copy of `benches/cp_tt.sp` at vcp = 0.85 V with the chosen offsets, run through
`benches/cp_corner.py`'s `run_deck` at tt and ff_cold on commit ee36a0a, schematic, 75 s each.
