# ss_cold: the dividers do not toggle in the transistor loop

The loop bench at ss_cold (`signoff sim`) met lock in its settling run (0.90 ps spread, 799 ps
step, static error −11.4 ps, settled vtune 1.0153 V), where the oscillator and dividers are
behavioural. It then stopped in the first release run of the transistor cycles with "no rise
crossing of 0.855".

Two development runs of the bench's release run at ss_cold, band 12, vtune preset to 1.0153 V,
show why. The I tank swings 0.69 V peak to peak differential from 5 ns on and clk_ip toggles
rail to rail, but fdiv stays at 1.71 V for the whole run, both with div_rst released at 19.35 ns
(run to 78 ns) and at the loop's usual 58.15 ns (run to 74 ns, about 2 ns past the first edge
that the 0.85 ns latency of ss_hot would give). So the divide-by-2 or the divide-by-16 does not
start from its reset at ss, −40 °C with the real tank swing, and no transistor run of the whole
loop can lock there.

Not fixed here, because the dividers are not part of the loop bench. The bench now reports "the
dividers do not toggle after release" in this case.

## Later

The cause was the divide-by-2's converter to CMOS levels, not the swing, and it is mended
(div-ss-cold-comparator.md). Bench `loop` at ss_cold on the merged tree now locks and meets
its rows (ratio 31.9951, 54.1 % of the step removed).
