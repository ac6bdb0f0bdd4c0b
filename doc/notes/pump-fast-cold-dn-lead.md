# Pump: extra down charge with fdiv leading at ff_cold

At ff_cold (ff, 1.89 V, -40 C, icode 2) the pump testbench read the down current 21 to 42 %
above the up current over vcp = 0.4 to 1.3 V, although the static currents agree within 1.5 %
(up 381 uA, dn 375 uA at their lowest) and the charge gain for +-20 ps around zero was 361 uA.
The first-cut pump showed the same (34 % at 0.4 V and 43 % at 0.85 V), so the larger dummy
capacitor did not cause it.

Those figures were taken before the detector had its replica ahead of the up flop (`ref_late`).
In the third cycle at vcp = 0.85 V the pulse widths were then:

| fdiv offset | up (ns) | dn (ns) | charge into vcp (fC) |
|---|---|---|---|
| 0 | 0.281 | 0.358 | +7.3 |
| +500 ps | 0.742 | 0.319 | +204.0 |
| -500 ps | 0.280 | 0.856 | -261.4 |

380 uA over those widths predicts -29, +161 and -219 fC, which left about +36 and +43 fC when
up rose first or with dn, and -42 fC when dn led by 500 ps.

## Where the charge goes now

We ran the testbench's cycle again at ff_cold and vcp = 0.85 V on commit ee36a0a (the detector
with its replica, `rst` held until the falling reference edge), with a copy of the pump in the
run folder that has a 0 V source in series with each steering switch, each switch's dummy side
and the source and sink legs. Each current was integrated over the cycle (26 to 38.8 ns). The
charge into vcp is exactly the sum of what the two vcp switches pass (the preset gates and the
buffers' inputs add 0.1 fC at most), and the legs give 357 uA up and 358 uA down averaged over
the cycle at every offset.

The replica delays the reference by about 0.68 ns at this corner, so the testbench's own offsets
of 0 and +-500 ps all have dn leading. The up pulse is the detector's reset width (0.279 ns)
in all three, and the testbench's up and down currents both come from the down switch:

| fdiv offset | up (ns) | dn (ns) | via up switch (fC) | via dn switch (fC) | into vcp (fC) |
|---|---|---|---|---|---|
| 0 | 0.279 | 1.004 | +116.3 | -339.7 | -223.3 |
| +500 ps | 0.279 | 0.504 | +115.2 | -161.9 | -46.7 |
| -500 ps | 0.279 | 1.504 | +117.5 | -517.2 | -399.6 |

With the offsets centred on the replica (0.68 ns, then +-500 ps about it) both switches are
exercised:

| fdiv offset | up (ns) | dn (ns) | via up switch (fC) | via dn switch (fC) | into vcp (fC) |
|---|---|---|---|---|---|
| 0.68 ns | 0.283 | 0.328 | +116.4 | -99.4 | +17.0 |
| 1.18 ns | 0.772 | 0.317 | +291.3 | -97.8 | +193.5 |
| 0.18 ns | 0.279 | 0.824 | +115.9 | -275.7 | -159.8 |

Up gives 176.5 fC more for 0.5 ns (353 uA) and down 176.8 fC (354 uA), so the currents agree
within 0.2 % and the extra charge that followed the order of the edges is gone. The up switch
passes about 15 fC more than 357 uA over its logic width and the down switch about 17 fC less,
which is the same in every cycle, so it shifts the charge with the edges aligned (+17 fC) but
not the gain. sp stays within 1.274 to 1.331 V and sn within 0.720 to 0.824 V in all six runs.
vdum, which takes the charge that vcp does not, sits between 18 mV below and 54 mV above
vcp and follows the offset, because its 10 pF is not settled after two cycles.

We did not rerun the detector from before the replica, so what carried the old +-40 fC is not
known. The pump is not changed. The testbench's offsets still need centring on the replica
(see the note on the pump testbench's offsets and the replica).

## Runs

ngspice through `benches/cp_corner.py`'s `run_deck` at ff_cold, a copy of `benches/cp_tt.sp`
at vcp = 0.85 V only with the sensed copy of the pump, schematic, 76 s for three offsets.
