# iq: the buffers' duty trim settles through every short run

## What failed

With the duty trim in `cml2cmos`, bench `iq` stopped at ss_cold in every sample with "code 16:
the filter missed its value in 4 runs", the filter 80 to 190 mV off the wanted level at the
strobe (`signoff sim signoff/wolquad.toml iq --corner ss_cold --samples 2 -j 2`, sample 1 after
four runs, sample 2 at its first time point).

## Cause

Every run starts from the operating point, where the chain does not oscillate and ctl sits at its
DC level. We ran sample 1 at code 16 for 50 ns (schematic buffers, extracted array) and read ctl and
the NAND outputs' averages in windows of 2 ns:

| time (ns) | ctl, I+ (V) | ctl, I- (V) | ctl, Q+ (V) | ctl, Q- (V) | NAND average a (V) | b − a (mV) |
|---|---|---|---|---|---|---|
| 0 to 2 | 0.963 | 1.003 | 0.978 | 0.971 | 1.311 | −414 |
| 4 to 6 | 0.953 | 0.998 | 0.967 | 0.961 | 1.143 | +21.4 |
| 8 to 10 | 0.941 | 0.979 | 0.953 | 0.943 | 1.167 | +21.3 |
| 20 to 22 | 0.914 | 0.945 | 0.926 | 0.918 | 1.208 | +18.4 |
| 46 to 48 | 0.912 | 0.952 | 0.924 | 0.924 | 1.221 | +16.3 |

ctl falls by 30 to 50 mV over the first 20 ns, undershoots and is within about 0.3 mV of its end
value only after some 45 ns. Over the 6 to 10 ns window of a short run the NAND averages rise by
6 mV per ns together and their difference still moves. The filter's start and its settled value,
extrapolated from the drift, assume constant averages, so the start correction never converged.

## Fix

The sample's first run is now 50 ns long at code 16. It gives the settled ctl of each buffer (its
mean over the last 4 ns) together with the first tank lag and NAND averages. Every later run
charges each ctl to that level by a bench current pulse into ctl, zero in the operating point and
zero from the release on, and the run fails if ctl then moves by more than 20 mV before the
strobe. A current into ctl in the operating point doesn't work, because the trim loop holds ctl
there (2 µA moved it by 2 mV). A current into x moves it by about 175 mV per µA, but with it
ngspice found false operating points with a buffer output below ground in two of the first three
runs that we tried.

Started at its settled level, ctl still moves by up to 17 mV within 12 ns, because x can't be
started. The chain holds x at its trip point until the tanks are released.

## Other findings in these runs

- Sample 2 at ss_cold fails at its first time point ("trouble with node
  m.xbuf_in.xmn1...source"), with and without the duty start. The bench reports it.
- The buffer has false operating points in ngspice. In the same deck of ss_cold sample 1, an
  `op` command gave `xbuf_in.f2` at 4.4e8 V, ctl at 0.33 V and nb at 0.785 V, where the
  transient's operating point in the bench gave nb 0.764 V and a working buffer. ss_cold sample 3
  and sample 4 met such points in their first run (a filter node at −9.5e8 V, `clk_in` at −0.18 V).
  The bench now fails such a run by name instead of judging it.
