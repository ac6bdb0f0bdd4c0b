# The logic in the settling run

The settling run of the two-run form now has the SystemVerilog logic in `d_cosim` (the Verilator
library of `make rtl`) in place of the sources that held the codes and released the loop. The
rest of the run is as before: the oscillator and both dividers are one phase integrator fitted at
the corner and moved onto the release run, and bias, pfd, cp and lpf are transistors.

## Wiring

The logic is clocked by the reference at the pll's pin. The bench writes force_band, force_trim
and force_icode after reset and then force = 7, one write every second reference cycle, so the
logic skips its band race and trim and closes the loop after its start sequence. Its outputs
drive the deck through dac bridges with 100 ps edges, its inputs are read through adc bridges at
half supply, and `d_cosim` adds 50 ps.

| logic port | deck node |
|---|---|
| clk | `ref`, the reference after its 50 Ω source |
| fdiv, win | `fdiv_logic`, `win_logic` of the phase-domain divider, 5 fF each for pin and route |
| iq_cmp, standby | held low |
| band, icode | the divider's band table and the transistor pump's code pins |
| trim, sense_en | not connected (no sensor in this run) |
| div_rst | the phase-domain dividers' reset |
| pfd_rst, cp_en | the transistor detector's reset and the pump's enable |
| vco_en | the phase-domain oscillator's enable |
| vpre, vpsel | nodes of their own, not connected |

The preset outputs stay unconnected, because the run starts with vtune at the fitted lock point.
A preset to vmid would add the frequency acquisition to the run. rst_n is released one reference
period in, after the logic's first clock edge, since the flops take their reset on a clock edge
while rst_n is low.

The divider model (`wq_phase_vco`) holds its phase while its reset is high and gives the first
edge 32 oscillator cycles plus its latency after the release. Its band table is the fitted curve
in the locked band (the other bands are the same curve 30 MHz apart and are used only before the
forced band is written). The latency is the release run's latency lengthened so that the first
divider edge meets about 800 ps at `ref_late`, the step that `lock_step` asks for. The bench
prints the fitted and the lengthened latency.

Every logic output is low at the operating point, so the phase integrator had no operating point
(ngspice reported a singular matrix at its phase node, and the run went through gmin and source
stepping to a transient operating point). The bench therefore holds the dividers' reset high
until rst_n is released, through an OR of div_rst and a bench pulse. From then on div_rst alone
releases them.

The bench checks that div_rst falls once after reset, that pfd_rst falls once within a
reference cycle after it, that cal_err stays low, that the codes at the release and at the end
are the forced ones, and that the lock flag is high at the end. It prints `release_us`,
`close_us` and `lock_rise_us` from rst_n's release. The balance and cycles runs on transistors
then take the codes that the logic held at the end of the settling run.

## Changes at the merge of the retimed release

The ports are wired in `model/loop_deck.py` (`LOGIC_NODES`, `DIVIDER_RESET` and the instance
lines in `phase_loop`), and the step is placed in `benches/loop.py` (`RELEASE_DELAY`).

1. The detector's instance line gains `rst_logic rst_div ref_late`. div_rst goes to its
   `rst_logic`, and `DIVIDER_RESET` becomes the detector's `rst_div`, which the phase-domain
   dividers then take (still through the OR with the bench's hold).
2. The logic's input list in `model/logic_loop.py` gains `ref_late` after `fdiv`. Its deck node
   is the detector's `ref_late` port, so `LOGIC_NODES` gains `"ref_late": "xpfd.ref_late"` until
   the instance line names the node itself.
3. The release then comes on the rising reference edge after div_rst falls on a falling edge,
   so `RELEASE_DELAY` becomes the reference's own 25 ps plus the detector's retime delay
   (`retime_delay_s` of the model's parameters). The printed step shows whether the first error
   is still near 800 ps.
4. The check that pfd_rst falls within a reference cycle after the release must follow the new
   close, in which cp_en rises 16 cycles before pfd_rst falls.
5. The transistor runs (release, balance, cycles) hold div_rst from a source and place the step
   by moving the reference. Once the detector retimes the release, moving the reference moves
   the release with it, so the first error no longer changes. Their reference must then keep its
   standard phase until the release and take the move after it (a PWL source with the edges
   moved from the cycle after the release on).

## Runs

Bench `loop` with the logic (`signoff sim signoff/wolquad.toml loop --corner C`, schematic, tt and
ff_cold side by side on a machine at a load of about 9 on 8 cores). The tt run still had the
nodeset of the operating point (loop-run-time.md), which the ff_cold run no longer had.

| part | tt | ff_cold |
|---|---|---|
| lock point (s) | 489 | 815 |
| release run (s) | 255 | 453 |
| settling run with the logic | TT_SETTLE | stopped after 16 min, still running, as the run could not end in the time left |

The settling run with the logic is far slower than the 407 s that the run with sources took at
ss_hot in CI. Runs of 0.3 µs of the same deck at tt, one after the other on the same machine,
show where the time goes:

| deck, 0.3 µs | time points | analysis time (s) |
|---|---|---|
| sources, wq_qvco, detector released at 70 ns | 16,654 | 168 |
| logic in d_cosim, wq_phase_vco | 18,174 | 254 |
| logic, `.option xtrtol=7` | 15,666 | 177 |

Each time point costs about 10 ms on this machine in every deck, against about 2.5 ms in the CI
run, so most of the run time is the machine. The logic itself added about half again, because
ngspice lowers trtol from 7 to 1 once XSPICE devices are present ("Reducing trtol to 1 for xspice
'A' devices"). The deck now sets `xtrtol=7`, which gave the time of the deck without the logic.
No whole bench run has been made with that option yet.

The settling run spends its first 0.83 µs before the close, while the logic runs its start
sequence of 64 reference cycles, at the same 20 ps step limit. With the 16-cycle start of the
revised close, that part would shrink to about 0.2 µs.
