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

The release run releases at the first reference edge (6.4 ns) and reads `rst_div`: the delay
from the reference source's edge to `rst_div` falling (`retime_release_ps`, the flop's
clock-to-output with the reference's own 25 ps) and the divider latency from `rst_div`. The
balance and cycles runs start at the first divider edge after 64 ns again. The cut to 38.4 ns
was the likely cause of the 29.3 % agreement at tt in the run of the two-run form with the
logic (Run time of the loop bench).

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

`signoff sim signoff/wolquad.toml loop --corner C` on commit 952b347 (schematic), each corner
in its own run folder, with the machine at a load of 8 to 10 on 8 cores. RESULTS
