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

## Parameters at tt

`params_tt.json` is a generated file: bench `model` writes it as `model_params.json` in its run
folder, and the copy here comes from the tt run of bench `model` on commit 2d30713
(`signoff sim signoff/wolquad.toml model --corner tt`, the array extracted, the other blocks
schematic, band 9 at 0.736 V, 77.4 MHz/V). `make` feeds it to `scripts/cold_lock.py`,
which runs the cold lock of the logic in `d_cosim` around the phase-domain model, as bench
`model` does, and plots it. Rerun the bench and copy the file again after a change to a block.

## Random jitter

Bench `model` ends with an estimate of the random jitter at its corner's lock point
(`model/noise.py`), from simulated device noise and sensitivities. ngspice has no periodic
noise analysis and its devices are silent in transient, so every figure here is an estimate,
and no noiseless transient is read as jitter. Each source is shaped by the linear loop of
`model/loop.py` with that corner's fitted values and integrated from 10 kHz to 39 MHz at
2.5 GHz:

| source | noise | to the output phase |
|---|---|---|
| QVCO's own devices | charge-kick ISF and `.noise` at 16 bias points of the cycle | 1 / (1 + G) |
| bias on nb and vcas | `.noise` on the node, frequency per volt from copies of the QVCO | 1 / (1 + G) |
| bias on the varactor taps | `.noise` on vb0 to vb2, Kvco times the noisiest tap (a bound) | 1 / (1 + G) |
| pump (and the bias through it) | `.noise` into vcp with both legs steering into it, thermal noise times the share of the cycle they do, flicker times its square | (2 pi / Icp) N G / (1 + G) |
| R1 and R3 | `.noise` on vtune with the varactors' load, vcp open | (Kvco / j f) / (1 + G) |
| detector, its replica and retiming copy, dividers | edge noise at every switching node of the path, new every cycle | N G / (1 + G) |

The QVCO runs once with its bias block, both dividers and the four buffers into 100 fF, vtune
forced to the lock vtune and the codes as the calibration leaves them. Twenty pairs of 10 fC
kicks, six periods apart, walk once round the cycle. Each pair kicks the I tank and, a quarter
period later, the Q tank at the same phase of its own swing, so the exchange of phase between
the cores that a kick into one of them starts cancels. The pair's phase step comes from one
quadratic fit to the crossings of both tanks on either side of it, read from four periods
after the kick, because the swing returns with 0.9 to 1.0 ns. By the cores' symmetry each tank
takes half of it. Against an unkicked twin run in the same deck, which needs twice the time,
the steps agreed to 5 % rms at tt.

At each bias point the tanks are held by ideal sources at their voltages of that moment, and
every other node of the blocks on the tanks through a 1 MH inductor, which leaves it free at
every noise frequency. `.noise` of the I tank's differential short-circuit current then gives
each device's noise current. White noise folds through the mean square of the sensitivity
times that current's density at 2.5 GHz (Hajimiri and Lee's cyclostationary form, with
Gamma_eff = Gamma alpha). Flicker goes through the mean of the sensitivity times its signed
amplitude at each offset. `.noise` gives no sign, so a device in series with one tank node
keeps one sign over the cycle and a tail takes the sign of the voltage that steers its pair.
The Q tank's devices add as much again.

The bias nodes move the frequency through more than the current that they inject: nb and
vcas also set the swing and the devices' capacitance, which the held bias points do not see.
In development runs at tt the ISF with signed transfers from nb gave 720 MHz/V where a copy
with a current into nb gave 294 MHz/V, so the bench takes these gains from copies of the QVCO
that share every time step, one as it is, one with a current into nb and one with 0.2 uA into
vcas. The QVCO's tails sit on nbf, behind the QVCO's own 200 kOhm and 10 pF low-pass of nb,
so the budget reads the noise on nbf and puts 5 nA into it (about 1 mV, as 0.5 uA gave on nb
before the filter).

A switching node that slews with a current I through its own capacitance is moved by the
noise charge that reaches it during its edge, sigma_t^2 = S_i t_r / (2 I^2). The detector runs
two reference cycles with fdiv at its lock offset, with the pump and bias block as its load,
and the dividers run in the QVCO's run and are held on their own with their bias block and
the tanks on ideal sources. At
the crossing of each node on the path from the reference (or the tank) to the edge that turns
a pump leg onto vcp, the node is held on an ideal source, whose operating point gives I and
whose noise current at 1 GHz gives S_i, and t_r is the edge's swing over its slew. Holding
every node of the path on its own source counts each node's noise at its own edge only.

The bench prints `rj_ps`, each source's share (`rj_vco_ps`, `rj_pump_ps`, `rj_pfd_ps`,
`rj_div_ps`, `rj_filter_ps`, `rj_bias_ps`), the QVCO's free-running phase noise at 1 and 3 MHz
(`pn_vco_1mhz_dbc`, `pn_vco_3mhz_dbc`), its power and its figure of merit
L(1 MHz) - 20 log10(f0 / 1 MHz) + 10 log10(P / 1 mW) (`fom_vco_dbc`), and writes the spectra
to `noise_spectra.csv` in its run folder.

### Random jitter at the corners

Figures at tt, ss_hot and ss_cold come from bench `model` in the CI run on a clean clone of
commit 4b4d81a (the array extracted, the other blocks schematic, the loop model fed by them,
the pump's lvt pass devices and the QVCO's nb filter in).
The bench runs the budget at tt, ss_hot and ss_cold, where the jitter rows are held. At ff_cold
the kicked swing recovers in 1.84 ns on the extracted array, too slowly for the kicks' spacing,
so the ff_cold column comes from `signoff sim signoff/wolquad.toml model --corner ff_cold` on
commit 6ceb49a, with the schematic array and before the pump's and nb's changes, so it is not
the design as it stands. Every figure is an estimate from simulated sensitivities and device
noise.

| figure | tt | ss_hot | ss_cold | ff_cold (schematic array, before) |
|---|---|---|---|---|
| random jitter, 10 kHz to 39 MHz (ps rms) | 0.584 | 0.677 | 0.765 | 1.695 |
| from the QVCO's own devices | 0.181 | 0.168 | 0.217 | 0.287 |
| from the pump's legs and switches | 0.420 | 0.532 | 0.572 | 0.416 |
| from the detector, its replica and retiming copy | 0.118 | 0.152 | 0.146 | 0.095 |
| from the dividers | 0.258 | 0.264 | 0.284 | 0.213 |
| from R1 and R3 | 0.012 | 0.012 | 0.011 | 0.007 |
| from the bias (nb, vcas, varactor taps, through the pump) | 0.227 | 0.233 | 0.329 | 1.601 |
| QVCO free-running, 1 MHz (dBc/Hz) | -115.1 | -117.0 | -113.6 | -114.0 |
| QVCO free-running, 3 MHz (dBc/Hz) | -126.4 | -127.1 | -124.9 | -126.1 |
| QVCO power (mW) | 10.63 | 10.85 | 6.65 | 11.05 |
| QVCO figure of merit at 1 MHz (dBc/Hz) | -172.8 | -174.6 | -173.3 | -171.6 |
| QVCO frequency against nb, on nbf (MHz/V) | +280 | +118 | +475 | +298 (on nb) |
| edge noise (fs rms: detector's reference path, its fdiv path, dividers) | 392, 120, 895 | 553, 220, 1030 | 499, 121, 998 | 397, 86, 907 |
| noise part of the bench, in CI (s) | 193 | 196 | 186 | 180 (development run) |

The figure of merit is the review's (Review of cross-coupled LC quadrature VCO topologies,
section 2.3) with its sign turned, so -173 dBc/Hz here is 173 dB there, where higher is better.
Its Table 1 of measured QVCOs is not in our copy. The coil's Q of 10 and the 1.8 V headroom
keep this QVCO below the figures that LC QVCOs in the literature commonly reach.

The QVCO's own phase noise at 1 MHz comes mostly from its coupling pairs and their tails, whose
flicker moves the coupling current and so the angle by which the pair runs off resonance. Two
sources lay far above it in the CI run on 8020790 (3.13 ps at ss_cold): the pump's leg-gate
pass devices were barely on at ss_cold and their channel noise reached the legs' gates
(`doc/notes/noise-pump-leg-gate-switches.md`), and the beta multiplier's flicker noise on nb
moved the QVCO's frequency (`doc/notes/noise-bias-nb.md`). With lvt pass devices, a replica
twice as large and the QVCO's own low-pass on nb, the pump is still the largest source; at
ss_cold the flicker of the replica's sink leads it (the split by device was read there only). The comparator output of the divide-by-2 (`o1`, 0.77 to 0.83 ps)
is the noisiest edge on the dividers' path.

![phase noise by source at tt](../doc/img/phase_noise_tt.png)

The plot is drawn by `make noise-plot` (`scripts/plot_phase_noise.py` on the run folder of
bench `model` at tt), here from bench `model` at tt in the CI run on commit 4b4d81a, the array
extracted. It shows the output phase noise of each source after the loop, the total, and the
QVCO's free-running phase noise from its own devices.
