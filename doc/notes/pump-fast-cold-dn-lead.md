# Pump: extra down charge with fdiv leading at ff_cold

At ff_cold (ff, 1.89 V, -40 C, icode 2) the pump testbench reads the down current 21 to 42 %
above the up current over vcp = 0.4 to 1.3 V, although the static currents agree within 1.5 %
(up 381 uA, dn 375 uA at their lowest) and the charge gain for +-20 ps around zero is 361 uA.
The first-cut pump shows the same (34 % at 0.4 V and 43 % at 0.85 V), so the larger dummy
capacitor did not cause it. It is the one figure of the testbench that misses at any corner.

The detector is linear there. In the third cycle at vcp = 0.85 V its pulse widths are:

| fdiv offset | up (ns) | dn (ns) | charge into vcp (fC) |
|---|---|---|---|
| 0 | 0.281 | 0.358 | +7.3 |
| +500 ps | 0.742 | 0.319 | +204.0 |
| -500 ps | 0.280 | 0.856 | -261.4 |

Both offsets move the difference of the widths by 0.50 ns, but 380 uA over the widths predicts
-29, +161 and -219 fC. The charge beyond the widths is about +36 and +43 fC when up rises first
or with dn, and -42 fC when dn leads by 500 ps, so it follows the order of the edges rather than
the pulse length. We have not found which node carries it. Candidates are the charge left on sn
and sp by the idle path and the feedthrough of the steering switches, which are largest with
the fast edges and 1.89 V swing of ff_cold.

It matters little in lock, where the offsets are tens of ps and the small-signal gain is right,
but it makes the loop's gain in acquisition one-sided at this corner. It stays open.
