# Pump testbench: the fdiv offsets no longer straddle the detector

The pump testbench (`benches/cp_tt.sp`) takes the up current from the charge with fdiv 500 ps
late against 0 ps, and the down current from 0 ps against 500 ps early. That worked while both
flops of the detector were clocked by the edges that the testbench moves. Since the detector
has its replica ahead of the up flop, the up flop sees the reference late (`ref_late`, about
0.83 ns at tt and 0.68 ns at ff_cold), so dn leads at all three offsets.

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
There the up and down currents came out at 353 and 354 uA. This is not done yet, so the
testbench's mismatch figures since the replica (0.25 % at tt on ee36a0a, for example) are not
an up/down mismatch.
