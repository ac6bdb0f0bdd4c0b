# Behavioural model

The model replaces each leaf block of the loop with a stand-in of the same subcircuit name and
port order, so a loop deck can take any block as transistors from `spice/` and the rest from
`model/standin/`. The stand-ins are built from a few Verilog-A primitives compiled with OpenVAF.
Every primitive is continuous in time (OpenVAF gives wrong results for `cross`, `timer`,
`transition` and `absdelay`), so the dividers and the detector are made of latches that switch
on smooth functions of their inputs, with RC outputs that give them real delays. We chose this
over XSPICE gates because `adc_bridge` moves every edge to a time point.

| primitive | what it does |
|---|---|
| `wq_qvco` | phase integrator at `fband(code) + kvco·(vtune − vcenter)`, four tank voltages around vdd, Q lagging I by 90° plus the trim term |
| `wq_latch` | D latch with asynchronous reset, clocked single-ended or differentially, regenerating while closed |
| `wq_gate` | buffer, inverter, AND, OR, XOR, XNOR or differential comparator, with enable |
| `wq_pump` | Icp = 100 µA·(icode + 1) with compliance roll-off, preset to vmid or vend through 400 Ω |
| `wq_switch` | resistive switch for the filter's R1 short |
| `wq_bias` | bias outputs as voltages behind 200 Ω |

## Stand-ins

| block | behaviour |
|---|---|
| bias | nb and ipump 0.65 V, pb vdd − 0.75 V, vcas, vb0 to vb2, vmid and vend scaled from their 1.8 V values with the supply, all off with en low |
| pfd | two rising-edge flops of two latches each, reset about 150 ps after both outputs are high, rst holds both low |
| cp | the pump primitive; nb and ipump are not used |
| lpf | R1 = 14 kΩ with C1 = 36 pF, C2 = 1.2 pF, R3 = 2 kΩ, C3 = 0.1 pF, R1 shorted while vpre is high |
| qvco | the oscillator primitive and the varactors' 0.7 pF on vtune |
| div2_cml | master-slave toggle on the I tank (the Q inputs are not loaded) |
| div16_tspc | four ripple toggle stages, win = XNOR of the ÷8 stage and the output |
| cml2cmos | comparator and an output stage of 200 Ω for 100 fF |
| iqsense | XOR of each pair averaged over 30 ns, compared with half supply and sampled on clk, cleared with en low; cmp is high when I leads Q by more than 90° |

Both dividers reset to the state just after their output rises, so the first `fdiv` edge comes
32 oscillator cycles after div_rst falls. The oscillator's band table runs from 2.28 GHz at code
0 up to 2.72 GHz at code 15 in 29.3 MHz steps, the same direction as the transistor bank.
The trim moves the I-to-Q lead by −0.7° a code around code 15.5. These are the planned tt values,
and the model card of each stand-in is where fitted values go.

## Running

```
make -C model
mkdir -p /tmp/run
python3 model/loop_deck.py --out /tmp/run/loop.sp --data loop.txt
(cd /tmp/run && ngspice -b loop.sp)
python3 model/lock_report.py /tmp/run/loop.txt
```

The deck presets vtune to the lock point of band 8 (0.557 V), so the run is a pure phase
step. It releases div_rst and pfd_rst at 1.9 ns, which puts the first divider edge about 600 ps
after a reference edge, and it writes ref, fdiv, vtune and clk_ip with `wrdata`. The template
`loop_behavioural.sp` also runs as it is from `model/` and then writes into `build/model/`.
`loop_deck.py` makes every path absolute, so its decks run from any folder, and it takes chosen
blocks as transistors:

```
python3 model/loop_deck.py --transistors cp,lpf --out loop.sp
python3 model/loop_deck.py --transistors qvco --header "$SIGNOFF_HEADER" --param t_release=2.3n --out loop.sp
```

Taking qvco as transistors brings in `qvco_core`, `qvco_array` and `coil` as well. Without
`--header` the deck loads the PDK library at `--corner` (tt by default).

## Phase-domain loop

Long runs don't need the carrier. `loop_deck.phase_loop()` writes a loop deck in which one
`wq_qvco` with `divide=32` stands in for the oscillator and both dividers: its outputs run at
f/32, and a comparator and a gate stage turn them into `fdiv` with a real edge (it lags the phase
crossing by about 20 ps). The time step then follows the reference, so a 3 µs run with the bias,
detector, pump and filter on transistors takes about 7 minutes instead of hours, and the same deck
with every block behavioural takes seconds. There is no divider reset in this deck. The first
`fdiv` edge is placed with `phase0`, the cycle count at t = 0, and the detector is held in reset
until half a reference period before the first pair of edges. The varactors are a 0.7 pF capacitor
on vtune.

The loop bench fits the oscillator at each corner from its open-loop transistor runs in the band
that the search picks: a quadratic through the three points nearest 2.5 GHz gives the lock vtune,
the slope there (`kvco`) and the curvature (`kvco2`), and the band's table entry is set to 2.5 GHz
at that vtune (`vcenter`). Only the oscillator is fitted so far. The pump and filter stand-ins keep
their nominal values (100 µA a code, R1 = 14 kΩ, C1 = 36 pF), while at the slow corners the kit's
`res_xhigh_po` and MIM move R1, C1 and the pump current (vmid/R) by tens of percent.

## Results

The behavioural loop at tt and 1.8 V, from a +602 ps first edge error:

| figure | value |
|---|---|
| edge error within 10 ps of its final value | from 1.345 µs |
| mean error of the last ten cycles | −1.5 ps |
| spread of the last ten cycles | 0.22 ps peak to peak |
| time points, run time | 875 k, 218 s on one thread |

These come from a noiseless model, so the spread is numerical and says nothing about jitter.

The phase-domain loop with every block behavioural, fitted to the tt open-loop runs (band 8,
lock at 0.995 V, 81 MHz/V) and released at the loop bench's time, follows a 757 ps step of the
first 26 cycles of the whole transistor loop at tt to within 5.9 % of the step (a 0.4 µs
development run of the loop bench; the bench's own run is 1.6 µs). With pump code 2 and the
planned tt values (72 MHz/V) it settles from 823 ps to 2.75 ps of spread over the last ten
cycles by 1.6 µs, against 2.7 ps from `model/loop.py`, which is why the loop bench runs code 2.

## Noise budget

`model/noise.py` estimates the loop's random jitter from simulated device noise and
sensitivities, because ngspice's devices are silent in a transient. Bench `model` runs it at
the calibration's lock point of every corner. We read the QVCO's impulse sensitivity from 20
pairs of 10 fC charge kicks in one transient, six periods apart. Each kick into the I tank is
followed a quarter period later by the same kick into the Q tank, at the same phase of its own
swing, so that the exchange of phase between the cores cancels and the pair's own step is left. `.noise` then gives the current that each device drives into the held
tanks at 16 bias points of the cycle, with every other node held at its voltage of that moment
through an inductor. The two combine in the cyclostationary form (Γ·α), and flicker goes
through the mean of Γ. The bias nodes reach the frequency through sensitivities read from
copies of the QVCO with a small current into nb and vcas, and the varactor taps through Kvco.
The pump's and the filter's noise comes from `.noise` in lock, the pump's weighted by the share
of the cycle in which its legs steer into vcp (the reset pulse). The detector's and the
dividers' edge jitter is their switching nodes' noise over their slew. Each source is shaped
by the linear loop of `model/loop.py` (N·G/(1 + G) for the reference side, 1/(1 + G) for the
QVCO) and integrated from 10 kHz to 39 MHz. The bench prints `rj_ps` and each source's share,
and writes the spectra to `noise_spectra.csv`, which `make noise-plot` draws.

## Parameters at tt

`params_tt.json` is a generated file: bench `model` writes it as `model_params.json` in its run
folder, and the copy here comes from the tt run of bench `model` on commit 2d30713
(`signoff sim signoff/wolquad.toml model --corner tt`, the array extracted, the other blocks
schematic, band 9 at 0.736 V, 77.4 MHz/V). `make` feeds it to `scripts/cold_lock.py`,
which runs the cold lock of the logic in `d_cosim` around the phase-domain model, as bench
`model` does, and plots it. Rerun the bench and copy the file again after a change to a block.
