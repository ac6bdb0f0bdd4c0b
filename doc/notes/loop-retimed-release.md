# Bench loop with the retimed release

The detector now releases the dividers itself: the logic's `div_rst` (the detector's
`rst_logic`) is launched on a falling reference edge and the retiming flop passes it to both
dividers as `rst_div` on the next rising edge (Release retiming in the detector). Bench `loop`
had placed its phase step by moving the reference against a release from a source, and that
no longer works, because the release now moves with the reference. This note gives what the
bench does instead and what its runs gave.

## Transistor runs

Every transistor run (release, balance, cycles, and the whole run of `make lock-transistor`)
drives `div_rst` from a source that falls before a rising reference edge, and the flop releases
the dividers on that edge. The flop has no reset of its own and its output node floats in DC
while `ref` is low, so the run starts it holding the dividers (`.ic` on its y and q nodes), as
the logic leaves it.

The reference source is a PWL with the standard pulses up to the releasing edge. After that
edge every rising edge is moved by one shift, within −6.2 to +12.8 ns, so the release keeps
its place against the oscillator's start while the first edge that the detector compares lands
where the run asks. The balance and cycles runs take the shift that puts `ref_late` at the
divider edge less the wanted error. The whole run moves the reference 0.8 ns earlier after the
release at the fifth reference edge, which gives a step of about 800 ps at `ref_late` (the
release error itself is within about ±200 ps).

The release run releases on the second reference edge (19.2 ns) and reads `rst_div`: the
delay from the reference source's edge to `rst_div` falling (`retime_release_ps`, the flop's
clock-to-output with the reference's own 25 ps) and the divider latency from `rst_div`. The
balance and cycles runs start at the first divider edge after 64 ns. The runs of the table
below released on the first edge (6.4 ns), started the tanks with the 4 mA kick and read the
free-running frequency from 25.6 ns, as the two-run form with the logic had them; the section
on the agreement gives why the runs went back to the earlier release, the 200 µA kick and
38.4 ns.

## Settling run

The logic's `div_rst` goes to the transistor detector's `rst_logic`, and the detector's
`rst_div` (still ORed with the bench's hold until the logic's reset ends) resets the
phase-domain dividers. The logic reads `ref_late` at its `ref_pfd` input for the race's
reference end. The dividers' latency is the fitted one lengthened so that the first divider
edge meets the 800 ps step at `ref_late`, with the release placed by the release run's
`retime_release_ps`. The logic closes with `pfd_rst` one reference period after `div_rst`, half
a period after the retimed release, and `cp_en` 16 cycles before that.

The phase-domain model's own runs (the agreement) read their errors at `ref_late` too. The
stand-in detector has a replica of its own, so each model run starts with a one-cycle run that
reads how far `ref_late` lags the reference source, and places the first divider edge from it.

The two balance runs are independent, so they now run side by side.

## Runs

`signoff sim signoff/wolquad.toml loop --corner C` on commit 952b347 (tt, ss_hot, ff_cold) and
d8c0bc1 (ss_cold), schematic, each corner in its own run folder, with the machine at a load of
8 to 10 on 8 cores. These runs released the dividers on the first reference edge, read the
free-running frequency from 25.6 ns and ran the behavioural model at a 20 ps step.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| step at `ref_late` (ps) | 816.1 | 813.4 | 816.3 | 819.3 |
| spread of the last ten errors (ps) | 1.01 | 4.20 | 1.33 | 2.77 |
| lock flag after rst_n (µs) | 1.86 | 1.86 | 1.86 | 1.86 |
| retiming flop with the reference's lag (ps) | 151 | 189 | 175 | 125 |
| whole loop's static error (ps) | −12.4 | −2.9 | +0.9 | −16.6 |
| output cycles per reference cycle | 31.9945 | 31.9951 | 32.0046 | 31.9962 |
| error removed in ten cycles (%) | 54.4 | 68.9 | 54.7 | 32.0 |
| model against transistors (%) | 17.3 | 17.1 | 22.1 | 4.9 |
| settling run (s) | 2244 | 1728 | 2004 | 2489 |
| whole bench (s) | 5010 | 3903 | 3912 | 5650 |

At ss_hot the errors still crept by about 0.4 ps a cycle at the end of the run, the slow tail
of the filter's zero, after a close in which the first three cycles hardly moved the error
while the pump came up (R4-5).

## Agreement

The agreement at ss_cold, 22.1 %, misses its 20 %. The behavioural model's edge errors moved in
uneven steps (0.7, 2.7, 2.0, 2.7 ps a cycle), where the older model's had moved smoothly. Its
stand-in detector now clocks its up flop on its own replica's output, and its latches switch at
a time point rather than at the clock's crossing, so at the 20 ps step each edge was off by up
to about 1 ps. The same deck at a 2 ps step gave smooth steps and 20.3 %, and took 66 s instead
of about 10 s. The model's runs, the one-cycle run that reads the stand-in's replica delay
included, now take that step.

The transistor runs went back to the release on the second reference edge and the free-running
frequency read from 38.4 ns. The release, balance and cycles runs and the model were rerun from
each corner's settling run above, with a script around the bench's own functions that copies
signoff's start-up file into its run folder (not committed; a first try without that file ran
at the simulator's default temperature and is not counted):

| figure | tt | ss_cold | ff_cold |
|---|---|---|---|
| model against transistors, 4 mA kick (%) | 7.5 | 11.3 | 4.7 |
| model against transistors, 200 µA kick (%) | 8.8 | 12.8 | not run |
| output cycles per reference cycle, 4 mA kick | 31.9945 | 32.0045 | 31.9963 |
| error removed in ten cycles, 4 mA kick (%) | 54.4 | 54.7 | 31.2 |

The transistor cycles barely moved between the forms, so the gain came from the model's step.
The bench keeps the 4 mA kick. ss_hot was not rerun.
