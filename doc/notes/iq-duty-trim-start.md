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

## Results and what is left

With the start, ctl moved by 6 to 13 mV within a run at ss_cold sample 1, and by 11 to 19 mV at
ss_hot, in both cases from a start within 0.6 mV of the first run's level. It can't be held
closer, because x sits at the chain's trip point until the tanks are released and then settles
with the trim loop. Five of the ten ss_hot samples (3, 6, 8, 9 and 10) failed the 20 mV check at
their second run, with 20.6 to 23.4 mV. A limit that holds at ss_hot needs x started as well, or
a window that begins later.

The filter's start converges more slowly than with the old buffer. At ss_cold sample 1 the miss
at code 16 went −85, −56, +43, +7.8 mV and then under 0.1 mV in the sixth run, and sample 5 was
still 5 mV off after six runs. The operating point puts the filter nodes far from the wanted
start (about 2.0 V for a wanted 1.23 V in the first started run), because the NAND outputs hold
them at about 230 kΩ near 1 V and 100 kΩ near 1.8 V, so the secant needs several steps.

| run | corner, commit | sample | code | error (deg) | runs | time (s) |
|---|---|---|---|---|---|---|
| cold10 | ss_cold, bfee403 | 1 | 17 | 4.444 | 15 | 291 |
| cold4 | ss_cold, 58a152d | 1 | 17 | 4.444 | 15 | 242 |
| hot10 | ss_hot, bfee403 | 1 | 17 | 2.952 | 11 | 195 |
| hot10 | ss_hot, bfee403 | 4 | 13 | 0.338 | 11 | 163 |
| hot10 | ss_hot, bfee403 | 5 | 14 | 0.282 | 12 | 173 |
| hot10 | ss_hot, 58a152d | 7 | 14 | 1.135 | 11 | 149 |

Every other sample of those runs stopped without a figure. At ss_cold, sample 5 missed its
filter value in six runs, sample 10 failed a later run's first time point (on the bias block's
pnp), and the others stopped on the operating point (see below). Samples 1 to 6 of hot10 ran on
the first commit and 7 to 10 on the second, which only moves the start sources in the deck. The runs used the
extracted array and the schematics of the other blocks (`signoff sim signoff/wolquad.toml iq
--corner C -j 2` and `-j 1` side by side).

## False operating points

The buffer and the sensor have false operating points in ngspice, with an output off the rails
or a node next to an xhigh_po resistor at about 1e9 V (the kit's xhigh_po model turns negative at
large voltages, as in "Short xhigh_po resistors can converge to a false state").

- In the same deck of ss_cold sample 1, an `op` command gave `xbuf_in.f2` at 4.4e8 V and nb at
  0.785 V, where the transient's operating point gave nb 0.764 V and a working buffer.
- ss_cold samples 3, 4, 6, 7, 8 and 9 stopped on false points in their first run (`clk_in` at
  −0.18 V, `xiq.sb` at −9.5e8 V and others). In a 0.2 ns transient without any alter, sample 4's
  deck gave a sane point without the ctl start sources and with them at its end, and a false one
  with them above the nodeset, so they now go last. The bench's own first run of sample 4 still
  stopped with them last (`clk_in` at −0.18 V, run cold4), and so did sample 3 (`xiq.sb`), which
  had `clk_qp` at 0 V with the old deck. The point that ngspice finds depends on the deck's order
  and on the sources' values before the run, not only on the circuit.
- ss_cold sample 2 fails at its first time point on `xbuf_in.xmn1`'s source, with and without
  the start, and ss_hot sample 2 on `v_ref#branch`.

The bench now fails a run with an output off the rails or a saved node more than twice the
supply away from ground, instead of judging it.
