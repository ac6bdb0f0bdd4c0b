# Two-run form: the start state of the transistor cycles

The two-run form starts its ten reference cycles of the whole transistor loop from the settled
state plus a 30 ps step. On the 4 nH QVCO it failed in two ways (doc note "Two-run form on the
4 nH QVCO"): at ff_cold the bench stopped because the cycles seemed to start 6.1 mV from the
settled vtune, and at ss_hot the edge error grew from −25.3 to −28.1 ps over the ten cycles
(correction −10.7 %, agreement 38.4 %). Both came from a start state that was not the one we
meant. The runs below were read from the CI run's folders and from development runs of the
same decks.

## ff_cold: vtune read at one instant

The carrier puts about 10 mV pp of ripple at 5 GHz on vtune at ff_cold, and the bench read vtune
at the first reference edge, where it happened to sit on a peak (0.9653 V). The mean over the
reference cycle before that edge was 0.9608 V, 2.1 mV from the settled 0.9587 V. The start vtune
is now the mean over the reference cycle that ends 0.5 ns before the first edge of the pair.

## ss_hot: the cycles started at the transistor loop's own static error

Three things added up.

1. The settling run's static error is not the loop's balance point. In the settling run of
   this change its last ten errors read −0.95 ps (−0.24 ps in the CI run) with 0.43 ps of
   spread, but the error was still creeping in the slow tail of the response, from −5.65 to
   −0.80 ps over the last 30 cycles (R1·C1 is about 650 ns at ss_hot). In development runs of
   the same phase-domain loop, started at −8 ps with vtune at the lock point, the error held
   −8.00 ± 0.03 ps for 1.5 µs, and the pump's charge over one pulse crossed zero at −8.25 ps.
2. The transistor dividers drive fdiv with a 96 ps 10–90 % edge where the behavioural divider
   gives 32 ps. With the behavioural edge slowed to 96 ps, the phase-domain loop balanced at
   −30.2 ps instead of −8.25 ps. The whole transistor loop balances at −25.5 ps.
3. The open-loop points are read 14 to 24 ns after start-up, while the swing still falls and
   the frequency still rises. The release run at the fitted lock point found the oscillator
   75 to 90 ppm fast, about 6 mV of vtune, so the retune was clipped at 5 mV and the cycles ran
   25 ppm fast (−0.32 ps per cycle).

The cycles therefore started at −25.3 ps, which is the transistor loop's own static error with
almost no step, and the frequency offset drove the error away. The detector's release also
loads fdiv and delays the first active divider edge by about 5 ps, so the step was not placed
where it was asked for either.

## Method now

| step | run | what it gives |
|---|---|---|
| release | whole loop on transistors at the fitted lock point, detector in reset | free-running frequency and mean vtune from 38.4 ns, the vtune that start-up leaves behind |
| fit | none | the open-loop tuning curve moved to pass through the release run's point |
| settling | phase-domain oscillator and dividers, transistor bias, pfd, cp and lpf | lock_pp_ps, step_ps, settled vtune |
| balance, twice | whole loop on transistors from the settled vtune, one active edge pair | pump kick on vcp at two errors, 30 ps apart, and their zero crossing |
| cycles | whole loop on transistors, ten cycles | errors from the balance point plus 30 ps |
| model | every block behavioural, with the corner's pump current and filter | agree_pct |

The preset vtune of the transistor runs takes off what start-up leaves on vtune (1.2 mV at
ss_hot, 1.5 mV at ff_cold), so the cycles start within 0.1 mV of the settled vtune. The first
divider edge that places the step is taken from the first balance run, where the detector is
already released. The model's pump and filter come from the same DC and AC runs as in bench
model, at the settled vtune.

## Results

`signoff sim signoff/wolquad.toml loop --corner ss_hot` and `--corner ff_cold` on the schematic,
with the code of this change (the development runs before them gave the same figures):

| figure | ss_hot | ff_cold | limit |
|---|---|---|---|
| free-running offset at the fitted lock point (ppm) | +75.6 | −80.3 | |
| lock spread, settling run (ps) | 0.43 | 0.10 | at most 10 |
| settling run's last-ten mean (ps) | −0.95 | −20.5 | |
| transistor balance (ps) | −25.5 | −27.8 | |
| free-running offset at the settled vtune (ppm) | +6.1 | +15.9 | |
| start vtune against settled (mV) | +0.03 | −0.01 | within 5 |
| cycles' first error (ps) | −55.6 | −57.9 | |
| cycles' last error (ps) | −45.1 | −29.7 | |
| output cycles per reference cycle | 31.9974 | 31.9930 | 31.99 to 32.01 |
| error removed in ten cycles (%) | 18.9 | 48.7 | at least 10 |
| model against transistors (% of the step) | 3.8 | 12.2 | at most 20 |
| bench time (s) | 1718 | 2329 | |

The ratio at ff_cold has little margin. The loop removes 94 % of the step in ten cycles there,
and the 28 ps of movement reads as 31.9930, so a larger step would fail that row. The model is
slower than the transistors at ff_cold (80 % of its step removed against 94 %), with the pump
(361 µA) and filter (R1 11.9 kΩ, C1 32.0 pF) measured at that corner.

At ss_cold the release run was then the first run of the two-run form, so the bench stopped there
(its dividers did not toggle) before the settling run. The dividers are mended since (div-ss-cold-comparator.md).

Note that ngspice must read the start-up file that signoff writes (`set ngbehavior=hsa`).
Without it the same release deck at ss_hot ran 1050 ppm slow, and its log has no `option SCALE`
line.

## With the detector's replica

The detector now clocks its up flop from `ref_late`, the reference after a replica of the
dividers' release path (pfd-release-replica.md). The transistor runs already read `ref_late`,
but the settling run still wrote the reference at the pll's port, so its start and static error
were off by the replica's 0.5 to 0.84 ns (855 ps of static error at ss_cold in a first run).
The settling run with the transistor detector now writes `xpfd.ref_late`, and its first divider
edge is placed against the detector's reference lag that the release run measures. Bench
`loop` on the merged tree (`signoff sim signoff/wolquad.toml loop --corner C`, schematic):

| figure | ss_hot | ss_cold | ff_cold |
|---|---|---|---|
| settling run spread (ps) | 0.47 | 0.21 | 0.36 |
| step (ps) | 799 | 797 | 798 |
| whole loop's static error (ps) | −7.5 | −5.8 | −19.5 |
| ratio | 31.9976 | 31.9951 | 31.9928 |
| error removed in ten cycles (%) | 27.7 | 54.1 | 56.7 |
| model against transistors (%) | 5.6 | 9.2 | 14.3 |
| run time (min) | 33 | 32 | 42 |

The ratio at ff_cold still has little margin (31.9928 against 31.99).
