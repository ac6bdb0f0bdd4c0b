# No divider edge at ss_cold

## What was seen

Bench `model` at ss_cold (`signoff sim signoff/wolquad.toml model --corner ss_cold`) runs the
whole loop open, in the lock band 12 with vtune forced near 1.0 V, and releases `div_rst` 14 ns
after the start. `fdiv` stays high for the remaining 21 ns of the run, so the ÷2 and ÷16 never
divide. At the end of the run each tank swings from 1.54 to 1.89 V (0.35 V single-ended,
0.70 V peak to peak differential), and the swing is still growing. At tt, ss_hot and ff_cold the
first edge comes 0.6 to 1.0 ns after the ideal 32 oscillator periods.

## Consequence

The divider latency at ss_cold is written as null in `model_params.json`, with this reason. The
band search is not affected, because it reads the tank and not `fdiv`. A loop at ss_cold can't
lock until the CML ÷2 toggles at this swing or the QVCO reaches its full swing sooner. This
matches the weak start-up of the QVCO at the slow corners.

## Not done

The divider was not run alone at this swing, and the oscillator was not run longer to see
whether the divider starts once the swing has settled.

## Later

The cause was the divide-by-2's converter to CMOS levels, not the swing, and it is mended
(div-ss-cold-comparator.md). Bench `loop` at ss_cold on the merged tree now locks and meets
its rows (ratio 31.9951, 54.1 % of the step removed).
