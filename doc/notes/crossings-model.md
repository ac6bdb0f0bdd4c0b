# Bench model at the crossings: the band table finds no operating point at ff_hot_1v71

Bench `model` at ff_hot_1v71 (ff, 1.71 V, 125 °C, res and cap low) did not finish. The band
search and the ladder ran (search_lock_band = 4, search band 4 at 2.4919 GHz and band 5 at
2.5129 GHz at vtune 0.85 V), and then the band table's deck (`table.sp`) hung on its second
point, band 5 at vtune 1.3 V. The first point (vtune 0.4 V) ended normally. For the second,
ngspice's dynamic gmin stepping, true gmin stepping and source stepping all failed, and its
transient operating point ran on with no end:

| run | commit | table.sp CPU time | end |
|---|---|---|---|
| `signoff sim scripts/crossings.toml model --corner ff_hot_1v71`, alone, before `make crossings` | 03db210 with the crossings configuration | over 19 min | stopped by hand |
| `make crossings`, the same bench and crossing | b163c2a | until the time-out | stopped by the 45-minute time-out |

The same bench at ff_hot_1v71_rc_high (the same process, supply and temperature with res and
cap high) ended normally in 9.3 minutes (model, `make crossings` on b163c2a). It locks in band 14
at vtune 0.524 V with Kvco 54.4 MHz/V, and at icode 2 it gives a phase margin of 60.9°, where
the design review's finding R4-3 had inferred about 54.4° from the linear model. The bandwidth
is 1.514 MHz, only 0.9 % inside its 1.5 MHz row. The code that the bench's rule picks (icode 3)
gives 2.05 MHz and 59.9°. With res and cap low we have no figure.

## Cause and fix

The cause is not found. The table's deck has no `.nodeset` or `.ic`, while the bench's decks of
the bias block with the pump start from the ladder's taps (`bias_nodeset` in `model/fit.py`),
because the bias block found a false operating point at ff_cold without them. At this crossing
the solver can't find the table's second point from the first one. A fix belongs in
`model/fit.py`, a `.nodeset` or `.ic` for the table's points like the ones the bias decks have.
It was not made here, so bench model at ff_hot_1v71 stays a stopped row in the table. No circuit
was changed.

## Other crossings

Bench model also ran at four crossings outside `make crossings`' default, through
`scripts/crossings.py --blocks --crossings --model C1 C2`, two runs side by side: ss_hot_rc_low
and ff_cold_rc_high on commit 740fa06 (7.4 minutes), ss_cold_1v89 and ss_cold_rc_low on commit
8b4569e with one note not yet committed (6.8 minutes). Figures at icode 2:

| figure | ss_hot_rc_low | ss_cold_1v89 | ss_cold_rc_low | limit |
|---|---|---|---|---|
| lock band, vtune (V) | 4, 0.526 | 13, 0.834 | 2, 0.831 | |
| Kvco at lock (MHz/V) | 52.19 | 76.68 | 73.68 | |
| bandwidth (MHz) | 1.553 | 2.593 | 2.192 | 1.5 to 3 (`bandwidth`) |
| phase margin (deg) | 57.45 | 60.29 | 60.36 | at least 55 (`phase_margin`) |
| reference spur (dBc) | −82.63 | −92.59 | −84.60 | at most −40 (`ref_spur`) |
| cold lock (µs) | 8.434 | 8.575 | stopped | at most 15 (`cold_lock`) |
| relock (µs) | 1.706 | 1.706 | stopped | at most 2 (`relock`) |

At ss_cold_rc_low the bench stopped in its lock runs with "the logic locked in band 3, whose
tuning curve was filled and not measured": the bench measures the band that its own search
picks (band 2) and fills the others, and the logic in `d_cosim` chose band 3. The loop figures
above come from the same run, before it stopped.

At ff_cold_rc_high the bench stopped after 5.5 minutes in its spur search, with "mean pump
current does not rise with the divider's lag". The search's last three points gave 39.5, 5.65
and 11.5 nA at offsets of 637.60, 635.65 and 635.32 ps, so the current near the lock offset is
a few nA and not monotonic there. The pump testbench fails at the same crossing with fdiv
early (see the note on the pump testbench's edge pairing), but we did not check whether the two
share a cause.
