# wolquad

wolquad is a 2.5 GHz quadrature clock PLL IP for SKY130 at 1.8 V (1.71 to 1.89 V, −40 to
125 °C). It multiplies a 78.125 MHz reference by 32 and gives four CMOS phases (I+, Q+, I−, Q−),
each into 100 fF, to 5 Gb/s half-rate receive lanes. The oscillator is a cascode-coupled parallel
QVCO: each core's coupling pair sits under an NMOS cascode whose lag keeps the loop away from the
boundary between the two quadrature modes, so I always leads Q. Every analog block is
hand-written SPICE on the kit's devices.

```
 ref ──►┌─────┐ up/dn ┌────┐ vcp ┌─────┐ vtune ┌───────────────────────────┐ I±,Q± ┌────────────┐
        │ pfd │──────►│ cp │────►│ lpf │──────►│ 2 qvco_core + qvco_array  │──────►│ 4 cml2cmos │──► 4 × 100 fF
 fdiv ─►└─────┘       └────┘     └─────┘       │ + 2 coil π models         │       └─────┬──────┘
   ▲                                           └──────────┬────────────────┘             ▼
   │   ┌────────────┐ 1.25 GHz ┌──────────┐  I tank (Q tank: dummy)        iqsense (XOR, RC, comparator)
   └───│ div16_tspc │◄─────────│ div2_cml │◄─────────┘
       └────────────┘          └──────────┘
 bias: beta multiplier for the cores and CML, vmid/R for the pump, ladder for vmid and the varactors, PNP reference for vend
```

## Results

The QVCO array is drawn, and every bench of the loop simulates its extracted netlist
(capacitance only). The other blocks are schematic, with kit devices, junction areas and
estimated wire loads. Each table says which of these its figures come from. Model figures come
from the linear or behavioural model fed by transistor block simulations at the same corner,
and say so.

### Loop on transistors

Every corner starts from the calibration's lock point. The band search at vmid is followed by
the logic's vend race on the band above, and at every corner the band above reached down to
2.5 GHz at vend, so the loop locks in it (band 9 at tt, 13 at ss_hot and ss_cold, 4 at ff_cold).
Bench `loop` runs the two-run form at every corner. A release run of the whole transistor loop,
with the detector in reset, gives the oscillator's free-running frequency, the detector's
retiming delay and the divider latency, and the tuning curve fitted to the open-loop transistor
runs is moved onto it. The settling run follows, with the oscillator and dividers as one phase
integrator, bias, PFD, pump and filter as transistors, and the logic in `d_cosim`. The logic
holds band, trim and pump code through its forced-code registers, raises `cp_en` 64 reference
cycles before the close, launches `div_rst` on a falling reference edge so that the detector's
retiming flop releases the dividers on the next rising one, starts the detector half a period
later and raises `lock`. The first divider edge meets a step of about 800 ps at the detector.
Two short transistor runs with one active edge pair each, at fixed errors of −10 and −40 ps,
then find the error at which the pump's charge is zero, which is the whole loop's own static
error. Last, ten
reference cycles of the whole loop on transistors, with the codes that the logic holds, start
from the fitted lock point and that error plus 30 ps. The bench then checks that they started
within 5 mV of the vtune where the settling run settled. Every edge error is taken at the
detector's inputs, against `ref_late`, the reference after the detector's replica of the
release path. The transistor runs release the dividers through the retiming flop too, and move
the reference only after the releasing edge (`doc/notes/loop-retimed-release.md`).

Figures below come from bench `loop` in the CI run on a clean clone of commit 4b4d81a (the
array extracted, the other blocks schematic, the pump's lvt pass devices and the QVCO's nb
filter in). Times in the table are from rst_n's release.

| figure | tt | ss_hot | ss_cold | ff_cold | limit | row |
|---|---|---|---|---|---|---|
| lock spread, last ten cycles of the settling run (ps) | 1.28 | 2.15 | 1.34 | 1.90 | at most 10 | `lock_typical`, `lock` |
| starting edge error (ps) | 816 | 813 | 815 | 819 | at least 500 | `lock_step` |
| output cycles per reference cycle | 31.9939 | 31.9952 | 31.9943 | 31.9944 | 31.99 to 32.01 | `lock_ratio` |
| error removed in ten cycles (%) | 55.9 | 45.5 | 52.9 | 50.5 | at least 10 | `lock_correction` |
| model against transistors (% of the step) | 16.7 | 18.5 | 9.6 | 7.3 | at most 20 | `model_agreement` |
| error after the first three cycles of the settling run (ps) | 654 | 711 | 678 | 659 | | |
| lock flag rises, settling run (µs) | 1.77 | 1.77 | 1.77 | 1.77 | | |
| whole loop's own static error (ps) | −15.3 | −16.4 | −15.1 | −13.0 | | |
| settled vtune (V) | 0.759 | 0.680 | 0.772 | 0.689 | | |
| power, four phases into 100 fF (mW) | 26.5 | | | | at most 40 | `power` |
| run time in CI (min) | 23.7 | 22.9 | 23.4 | 25.8 | | |

On the schematic array (commit 8761c5f) the model agreed within 8.8 % at tt and 6.9 % at
ss_hot. With the array extracted (commit 8020790) it agreed within 15.6 and 16.6 %, and with
the pump's lvt pass devices and the QVCO's nb filter within 16.7 and 18.5 %, under the row's
20 % but with little margin at ss_hot. The transistor loop corrects faster than the model fitted
to it, and the cause has not been looked into yet.

The logic closes the loop 0.93 µs after reset, at the end of its 64-cycle start sequence, in
which the pump's 64-cycle lead runs once the codes are forced, and raises `lock` 0.84 µs later
at its first window check that can pass. The spread at ss_hot is the slow tail of the filter's
zero (about 0.6 µs), still moving the error by about 0.4 ps a cycle at the end of the 3 µs run.

`make lock-transistor` runs the whole loop on transistors at tt for 1.6 µs instead, with the
codes and the release from sources and the reference moved 0.8 ns earlier after the releasing
edge. Its run with the array extracted, the pump's lvt pass devices and the QVCO's nb filter
(commit 397557a, 35 minutes on a machine at a load of about 4) gave a step of 793 ps, a spread
of 2.87 ps over the last ten cycles, 31.9992 output cycles per reference cycle, 79.7 % of the
error removed in its first ten cycles, 26.47 mW and an agreement of 5.5 % with the model on the
same step, each inside its row. Before those two changes (commit 2d30713, 37 minutes at a load
of about 7) it gave 803 ps, 2.68 ps, 31.9993, 76.7 %, 26.33 mW and 7.9 %, and on the schematic
array (commit d8c0bc1, 114 minutes at a load of 8 to 10) 809 ps, 2.72 ps, 31.9992, 71.8 %,
26.27 mW and 8.1 %. The plot below is drawn by `scripts/plot_lock.py` from the run on commit
397557a.

![lock transient at tt](doc/img/lock_tt.png)

### Loop model

Bench `model` measures the blocks on transistors at the lock point where the logic's
calibration ends: the lowest band that runs above 2.5 GHz at vmid, or the band below when that
one cannot reach 2.5 GHz at vend, at the vtune where its measured tuning curve gives 2.5 GHz.
There it reads Kvco with the real loads, the pump current at icode 2, the filter values from an
AC fit, the varactor load on vtune, the PFD reset pulse, the divider latency from release, the
detector's replica delay, the preset and the droop, and feeds the linear loop in
`model/loop.py`. The reference spur comes from the transistor PFD, pump, filter and bias held in
lock, with the ripple on vtune at 78.125 MHz times that corner's Kvco. The bench then runs the
logic in `d_cosim` around the phase-domain model built from the same values, once from reset
and once from standby. The standby lasts the refresh register's reset value (52.3 µs), with C1
losing 8.7 V/s (ff, 1.89 V, 125 °C), and the latency and replica of that corner. The trim
step, trim crossing and sensor offset of these runs are the logic model's typical values (the
trim search takes the same 96 cycles whatever it finds). In these runs the detector's replica
is a second copy of the reference source, later by the measured replica delay, and the
detector's retiming flop is a flop clocked by a copy of the reference later by the flop's
measured delay, read from `rst_div` in the bench's oscillator runs. Each close of these runs
has the pump's enable transient that is left after its 64-cycle lead (7.7 % more current at
the detector's start, decaying with 78 ns, the ss_hot figures of `benches/cp_enable.py`).
The bench ends with the random-jitter budget of `model/noise.py` at tt, ss_hot and ss_cold,
an estimate from simulated sensitivities and device noise (`model/README.md`, Random jitter).
Figures come from bench `model` in the CI run on a clean clone of commit 4b4d81a (the array
extracted, the other blocks schematic, the pump's lvt pass devices and the QVCO's nb filter in).

| figure | tt | ss_hot | ss_cold | ff_cold | limit | row |
|---|---|---|---|---|---|---|
| closed-loop bandwidth (MHz) | 2.45 | 1.93 | 2.48 | 1.78 | 1.5 to 3 | `bandwidth` |
| phase margin (deg) | 60.2 | 62.0 | 60.8 | 57.5 | at least 55 | `phase_margin` |
| reference spur (dBc) | −91.6 | −86.9 | −85.6 | −92.6 | at most −40 | `ref_spur` |
| cold lock, logic in `d_cosim` (µs) | 8.36 | 9.34 | 8.82 | 8.29 | at most 15 | `cold_lock` |
| relock after 52.3 µs of standby (µs) | 1.71 | 1.71 | 1.71 | 1.71 | at most 2 | `relock` |
| random jitter, 10 kHz to 39 MHz, estimate (ps rms) | 0.58 | 0.68 | 0.77 | not run | at most 1.5 at ss_hot and ss_cold | `jitter` (stretch 1.0) |
| QVCO phase noise at 1 MHz and 3 MHz, estimate (dBc/Hz) | −115.1, −126.4 | −117.0, −127.1 | −113.6, −124.9 | | | |
| lock point (band, vtune) | 9, 0.741 V | 13, 0.659 V | 13, 0.761 V | 4, 0.657 V | | |
| Kvco at lock, ±50 mV (MHz/V) | 77.9 | 65.4 | 82.7 | 55.0 | | |
| pump current at icode 2 (µA) | 292 | 244 | 243 | 350 | | |
| R1 (kΩ) | 14.0 | 16.1 | 16.1 | 11.9 | | |
| vend (V) | 0.454 | 0.443 | 0.449 | 0.463 | | |
| retiming flop, ref to `rst_div` (ps) | 126 | 164 | 150 | 100 | | |
| divider latency from `rst_div` (ps) | 705 | 890 | 938 | 568 | | |
| detector's replica, ref to ref_late (ps) | 813 | 1057 | 1138 | 638 | | |
| release error at the bench's release phase (ps) | +17.1 | −3.4 | −50.5 | +29.6 | | |
| run time in CI (min) | 10.4 | 10.6 | 8.9 | 6.3 | | |

The jitter meets its row at both slow corners, and its stretch row too. In the CI run on
8020790 it missed at ss_cold (3.13 ps), where the pump's leg-gate pass devices were barely on
and passed their channel noise to the legs (2.67 ps), and the beta multiplier's flicker on nb
moved the QVCO's frequency (1.58 ps). The pass devices are now lvt nfets of 4.2 µm, the pump's
replica is twice as large, and the QVCO's tails take nb through their own 200 kΩ and 10 pF
low-pass, bypassed while vpre presets the loop (`doc/notes/noise-pump-leg-gate-switches.md`,
`doc/notes/noise-bias-nb.md`): at ss_cold the pump now gives 0.57 ps and the bias 0.33 ps. The
pump's own devices are still the largest source at the three corners (0.42 to 0.57 ps); at
ss_cold the flicker of the replica's sink leads them (its split by device was read at ss_cold
only). The QVCO's own devices give 0.17 to 0.22 ps. Its phase noise at 1 MHz gives a figure of
merit of 172.8 to 174.6 dB in the definition of the Review of cross-coupled LC quadrature VCO topologies (section 2.3), with a
coil Q of 10.

![phase noise by source at tt, estimate](doc/img/phase_noise_tt.png)

Relock is the same 1.71 µs at every corner, because the loop is settled by the time the
logic's first lock window can pass. Of it, 0.82 µs is the cores' restart, which is as long as
the pump's 64-cycle lead. With the flop's delay at the head of the replica, the
release error no longer grows with the logic's clock-to-output, and the release error over every
release phase and launch comes from `make release-error` (bench `div` at the four corners,
schematic, on commit 62f5fbc):

| release error (ps) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| over the release phases, launches 0, 0.75 and 1.5 ns after the falling edge | −198.0 to +198.8 | −207.9 to +188.9 | −198.5 to +197.7 | −188.4 to +208.4 |
| middle of that range | +0.4 | −9.5 | −0.4 | +10.0 |

The launch moved the flop's clock-to-output by less than 0.2 ps and the first divider edge not
at all at every corner. At ss_cold a release within 3 ps after the latency step costs the
divide-by-2's latch one more oscillator period, which the bench reports and takes off the range.

The bandwidth row is met at every corner with the array extracted, because the calibration now
locks at ff_cold at 0.650 V, where Kvco is 53.9 MHz/V. With the schematic array it locked at
0.56 V and 42.1 MHz/V and missed at 1.38 MHz. Kvco at lock still runs from 53.9 to 83.0 MHz/V
over the corners, so the margin rests on where the band falls (`doc/notes/model-kvco-at-lock.md`).
The races give only the sign of a frequency difference, and a count of `fdiv` edges would need
about 1190 reference cycles a point to read Kvco to 10 %. A gated count of the divide-by-2's
output needs about 74 cycles a point, so two presets read the chord in about 2.3 µs and the
logic can set the pump code from it. That counter is not built yet (`kvco-calibration`).

The tuning points of bench `model` now run 12 ns and are read from 5 ns, where the older 24 ns
runs were read from 14 ns. Every band reads 0.15 to 0.22 MHz higher, which moves the lock vtune
3 to 7 mV lower and Kvco, bandwidth and margin slightly down with it
(`doc/notes/model-bench-time.md`).

The cold lock below is drawn by `make` (`scripts/cold_lock.py`) from the logic in `d_cosim`
around the phase-domain model with the tt parameters of bench `model` in its run on commit
2d30713 (`model/params_tt.json`, the array extracted). It shows the four band races at vmid,
the race at vend, the trim search and the close, and the lock flag at 7.67 µs.

![cold lock at tt, model](doc/img/cold_lock_tt.png)

The replica sits within 10 ps of the middle of the divider latency's range at every corner,
but the range is one oscillator period wide, because the divide-by-2's latch waits for the next
oscillator edge, so the worst release error over phases is 198 to 208 ps against 200
(`pfd-replica`, `doc/notes/pfd-replica-centre.md`). Relock meets its row at every corner. In
the same model without the replica, relock took 2.37 µs at tt and 2.41 µs at ss_hot.

### QVCO

Frequencies at tt (GHz) from bench `vco` on commit 2d30713 (extracted array, cores fed by the
bias block, tanks loaded by the four buffers into 100 fF and by the divider with its dummy), at
vtune 0.4, 0.85 and 1.3 V:

| band | 0.4 V, −40 °C | 0.85 V, −40 °C | 1.3 V, −40 °C | 0.4 V, 125 °C | 0.85 V, 125 °C | 1.3 V, 125 °C |
|---|---|---|---|---|---|---|
| 0 | 2.280 | 2.305 | 2.331 | 2.284 | 2.304 | 2.321 |
| 1 | 2.299 | 2.324 | 2.351 | 2.303 | 2.323 | 2.340 |
| 2 | 2.319 | 2.345 | 2.372 | 2.322 | 2.343 | 2.360 |
| 3 | 2.339 | 2.365 | 2.394 | 2.342 | 2.363 | 2.381 |
| 4 | 2.360 | 2.388 | 2.417 | 2.364 | 2.385 | 2.403 |
| 5 | 2.382 | 2.410 | 2.440 | 2.386 | 2.408 | 2.426 |
| 6 | 2.405 | 2.434 | 2.465 | 2.409 | 2.431 | 2.449 |
| 7 | 2.428 | 2.458 | 2.490 | 2.432 | 2.455 | 2.473 |
| 8 | 2.453 | 2.483 | 2.516 | 2.456 | 2.479 | 2.497 |
| 9 | 2.476 | 2.508 | 2.542 | 2.480 | 2.503 | 2.522 |
| 10 | 2.501 | 2.534 | 2.569 | 2.505 | 2.529 | 2.547 |
| 11 | 2.527 | 2.561 | 2.596 | 2.530 | 2.555 | 2.573 |
| 12 | 2.554 | 2.589 | 2.626 | 2.558 | 2.583 | 2.601 |
| 13 | 2.582 | 2.619 | 2.657 | 2.586 | 2.611 | 2.630 |
| 14 | 2.612 | 2.650 | 2.690 | 2.616 | 2.642 | 2.661 |
| 15 | 2.643 | 2.682 | 2.723 | 2.646 | 2.673 | 2.692 |

![tuning curves at tt](doc/img/tuning_tt.png)

Each figure below is the worse of the −40 °C and 125 °C runs of bench `vco`
(`signoff sim signoff/wolquad.toml vco --corner C` on commit 2d30713, the array extracted, the
other blocks schematic). ss_hot and ss_cold share those settings, so they give the same
figures.

| QVCO figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| lowest frequency (GHz) | 2.284 | 2.169 | 2.169 | 2.412 | at most 2.44 (`range_low`) |
| highest frequency (GHz) | 2.692 | 2.593 | 2.593 | 2.779 | at least 2.56 (`range_high`) |
| smallest band overlap (% of a step) | 47.0 | 34.1 | 34.1 | 85.2 | at least 20 (`band_overlap`) |
| start-up loop gain, lowest-resistance band | 2.41 | 2.13 | 2.13 | 2.59 | at least 2 (our own goal) |
| Kvco at 2.5 GHz in the band the search picks (MHz/V) | 48.4 to 72.7 | 40.8 to 73.8 | 40.8 to 73.8 | 46.4 to 86.6 | |

Q lags I by 86.8 to 89.0° in every band, from a start with I ahead and one with Q ahead, at
every corner (row `iq_order`, 60 to 120°). The QVCO draws 8.5 mW at tt and −40 °C and 14.1 mW
at tt and 125 °C.

The drawn array's wiring adds about 89 fF to each tank net and keeps the open bank switches'
plates loaded, so with the schematic's fixed tank MIM the bands ran 2 to 4 % low and
`range_high` missed at ss_hot (2.514 GHz). The fixed MIM in each core is now 15.7 µm a side
instead of 16.57 µm, which puts the top of the range at ss_hot and the bottom at ff_cold 33 and
28 MHz inside their rows (`doc/notes/extracted-array-range.md`).

![open-loop gain of the linear model](doc/img/loop_gain.png)

### Matching

Bench `duty` runs the QVCO in band 13 at 0.68 V with the trim at mid code, the bias block, the
divide-by-2 with its dummy, the four buffers into 100 fF and the I/Q sensor on them, and reads
each output's duty at half the supply over 30 periods from 20 ns (`benches/duty.sp`,
`benches/duty_post.py`). Each buffer holds its output's mean at half the supply with an OTA that
steers the chain's input, because the chain's own loop held only the first inverter's trip point
and dropped edges at ss, -40 C with mismatch (`doc/notes/duty-slow-cold.md`). Bench `iq` runs
the trim search on transistors from short runs at each code that the search visits, with the
sensor's filter and the buffers' duty trim started at their settled levels and the comparator
strobed once, takes the code from the logic's rule (`wolquad/trim.py`, checked against the RTL
in Icarus by `tests/test_trim_search.py`), and reads the phase between the fundamentals of the
loaded outputs there (`doc/notes/iq-bench.md`). Figures from the CI run on a clean clone of
commit fc7d1a5 (ten fixed-seed mismatch samples a corner, the array extracted, the other blocks
schematic):

| figure | ss_hot | ss_cold | limit | row |
|---|---|---|---|---|
| worst duty error over the four outputs, 3 sigma (%) | 0.76 | 0.62 | at most 3 | `duty` |
| I/Q phase error after the trim search (deg), samples that ran | 1.14 to 2.91 (3 of 10) | 0.63 to 2.44 (4 of 10) | 3 sigma at most 3 | `iq_phase`, not measured |

Bench `iq` gives no 3-sigma figure yet, because 13 of its 20 samples stop: the buffers' duty
trim moves by more than the bench's 20 mV in a short run at ss_hot, and ngspice stops at the first
time point or finds a false operating point in others (`signoff/pending`).

### Drawn array

`qvco_array` is drawn by `layout/qvco_array.py`, a klayout.db script that `make` runs into
`build/gds/qvco_array.gds`. The script draws one half (a tank's band and trim banks, their
switches and plate resistors, and its core's coupling pair with cascodes, lag MIMs and tail) and
places it twice, the Q half mirrored about the centre, where the gate crossings between the
cores and the five trim inverters sit. Each bank's units are placed in a centroid order about
the middle column, so that every bit's plate line is about as long per unit and no bit's plate
load follows its neighbour's state. The tank buses run on met4 over the banks.

Figures from `signoff run signoff/qvco_array.toml` on commit 879e7b0 (extracted, capacitance
only):

| figure | value |
|---|---|
| area | 21,973 µm² (525.7 × 41.8 µm) |
| extracted wiring capacitance | 2,133 fF in all, 89.1 fF on each tank net |
| DRC, KLayout deck and Magic's full rules | no violation |
| LVS | 402 devices and 18 ports match |
| largest band step, share of the mean step (`bank_step`, at most 125 %) | 104.4 % at tt, 103.9 % at ss_hot, 104.9 % at ff_cold (schematic 105.9, 106.1 and 105.5 %) |
| run time, DRC, LVS, extraction, bench `array` at three corners and the layout fault | 17 s |

Every bench of the loop simulates the array's extracted netlist. Magic writes each transistor
finger as its own instance (350 against the schematic's 40), which doubled the QVCO's
simulation time, so `make build` folds the fingers of each transistor back into one instance
(`scripts/fold_fingers.py`) and the wolquad configuration names that netlist as the array's
extraction. signoff matches it against the schematic before the benches run. The fold gives the
same oscillation frequency to seven digits (`doc/notes/extracted-array-fingers.md`).

The layout fault (`tests/faults/layout_bank_unit.patch`) leaves one unit MIM of bit 3 off one
side of each tank, and LVS catches it.

![drawn qvco_array](doc/img/layout_qvco_array.png)


### Logic

Bench `logic` (`signoff sim signoff/wolquad.toml logic --corner tt`, run on commit e6cfd28 in
about 13 minutes, and on c590977, with its cases two at a time, in 7.3 minutes) runs the Icarus reset test and 25 cases of
the logic in `d_cosim` around the behavioural loop at its typical values, except the band-table
slide, which runs as one case at each corner's values from bench `model`
(`tests/cases/logic_slide_corners.toml`). It gave no failure, 25 cases and no unknown output
after reset (rows `logic_bench`, `logic_cases`, `logic_reset`). In that model the loop locks
from reset in 8.4 µs, lock holds for over 1000 cycles with −50 to +50 ps of static offset,
relock takes 1.71 µs, every close has `cp_en` 64 cycles ahead with up and dn low, and at every
corner each point of the band table slid across one step in 1 MHz steps locks inside 0.4 to 1.3
V (lowest 0.447 V, at ss_hot; highest 1.021 V).

Bench `flow` (`flow/run.py`, `make flow`) takes the logic through the kit's stock OpenROAD flow
for sky130hd to detailed routing in `build/flow`, with our `flow/config.mk` and SDC (reference
12.8 ns, `fdiv` as its own clock asynchronous to it, the synchronisers' first stages as
exceptions, 5 % derate), and times the routed layout in OpenSTA at the slow (ss, 100 °C,
1.60 V) and fast (ff, −40 °C, 1.95 V) Liberty, one at a time. In the CI run on fc7d1a5 it gave
0.529 ns of setup slack (slow), 0.124 ns of hold slack (fast) and no routing or antenna
violation (rows `setup_slack`, `hold_slack`, `route_violations`). The flow's own `make lvs` fails
as installed and is left out. The kit has no 125 °C or 1.71 V Liberty, so the slow corner is the
nearest slower one (`doc/notes/flow-closure.md`).

## Blocks

| file | ports | contents |
|---|---|---|
| `spice/pfd.spice` | ref fdiv rst up upb dn dnb rst_logic rst_div ref_late vdd vss | two TSPC flip-flops, delayed AND reset, extra reset input, the TSPC flop on ref that retimes the logic's div_rst into rst_div, and the replica of that flop and the dividers' release path that delays ref into ref_late |
| `spice/cp.spice` | up upb dn dnb en icode0..2 vpre vpsel vmid vend vcp nb ipump vdd vss | current-steering pump, 100 µA × (icode + 1), legs' gates passed by lvt switches, replica at one fifth of 400 µA, dummy node held by an amplifier, preset amplifier and gates |
| `spice/lpf.spice` | vcp vtune vpre vdd vss | R1 14 kΩ, C1 36 pF, C2 1.2 pF, R3 2 kΩ, C3 0.1 pF, R1 bypass for the preset |
| `spice/qvco_core.spice` | tp tn vtune en nb vb0 vb1 vb2 vdd vss | cross-coupled pair, tail, three varactor groups |
| `spice/qvco_array.spice` | ip in qp qn b0..b3 t0..t4 vcas en nb vdd vss | 4-bit banks, 5-bit differential trim, cascoded coupling pairs (drawn by `layout/qvco_array.py`) |
| `spice/div2_cml.spice` | ip in qp qn en rst nb out vdd vss | CML master–slave ÷2 with a dummy input on the Q tank |
| `spice/div16_tspc.spice` | in rst out win out_logic vdd vss | four TSPC toggle stages, the lock window, and the output through a buffer of its own for the logic |
| `spice/cml2cmos.spice` | inp inn en nb out vdd vss | AC-coupled pair and inverter chain with a duty loop, and an OTA that holds the output's mean at half the supply |
| `spice/iqsense.spice` | ip in qp qn clk en cmp vdd vss | XOR phase sensor, RC filter, clocked comparator |
| `spice/bias.spice` | en nb pb ipump vcas vb0 vb1 vb2 vmid vend vdd vss | beta multiplier, vmid/R pump reference, resistor ladder (vmid 0.85 V, varactor taps 0.85, 1.15 and 1.45 V), vend 0.45 V from a PNP and one unit of the beta multiplier's current (0.442 to 0.472 V over process, supply and temperature) |
| `spice/coil.spice` | a b ct | 4 nH differential π model, Q = 10 at 2.5 GHz (not a cell) |
| `rtl/wolquad_ctrl.sv` | see the register map | sequencer, band race, trim search, lock detection, registers, standby |
| `spice/qvco.spice` | ip in qp qn vtune b0..b3 t0..t4 en vpre nb vcas vb0 vb1 vb2 vdd vss | the level above the QVCO's leaves: two coils, two cores, the array, and nb's own low-pass for the tails (200 kΩ and 10 pF, bypassed while vpre presets the loop) |
| `spice/pll.spice` | | the level above the leaves |

Bias reaches the blocks as gate voltages of 20 µA unit devices (`nb`: nfet_01v8 W=4 L=0.5,
`pb`: pfet_01v8 W=8 L=0.5). The pump current is vmid/R with R of the same `res_xhigh_po` as R1,
so Icp·R1 follows only the supply. Band code 0 is the lowest frequency. Trim code t puts t units
on the I tank and 31 − t on the Q tank.

The filter differs from the plan's first cut. The varactors load vtune with about 0.7 pF, four
times the plan's C3, so the filter was scaled to about a quarter of its impedance with four
times the pump current (see `doc/design_review.rst`, case R2-2).

## Use

Two commands set everything up on a fresh machine:

```
make        # builds the models, the logic's Verilator library, the drawn array and its extraction, runs the cold lock at tt and draws its plots
make test   # measurement and model tests, then signoff run on each configuration in signoff/
```

`make` writes the array's GDS (`build/gds/qvco_array.gds`), extracts it through `signoff
extract` and folds its transistor fingers into the netlist that the loop's benches simulate
(`build/extracted/qvco_array_folded.spice`). It takes about a minute after the build. It runs the logic in `d_cosim` around the
phase-domain model with the parameters that bench `model` fitted at tt (`model/params_tt.json`),
prints the cold lock time and its parts, and draws `doc/img/cold_lock_tt.png` and the loop's
gain. `make loop` runs bench `loop` at tt as signoff runs it (the two-run form, about 20 minutes
on an idle machine), `make lock-transistor` runs the whole loop on transistors at tt for 1.6 µs
(over an hour) and `make lock-plot` draws its lock transient. `make release-error` runs bench
`div` at the four corners (about 9 minutes each) and keeps each corner's release error in
`build/release_error_CORNER.txt`. `make layout-plot` draws the array from its GDS and `make
noise-plot` draws the phase noise by source from a bench `model` run at tt. `make flow` runs the
logic through the OpenROAD flow as bench `flow` does. `make crossings` runs each block's short
bench (`benches/*_tt.sp`) once at the six corner crossings that the CI corners leave out, and
bench `model` at the two fast, hot, 1.71 V ones, two runs at a time (about an hour), and writes
`doc/crossings.md`, failures too. `make coupling-sweep` runs the QVCO at tt with coupling ratios
of 0.3 to 0.9 (about 26 minutes) and writes `doc/coupling_sweep.md`; it ends with an error,
because the noise budget cannot read the two weakest ratios. `make datasheet RUN="..."` writes
the datasheet's specification table from a signoff run's `spec/values.csv`.

`make test` needs `signoff`, the project's sign-off tool, which is installed on the machine
(`signoff help`). Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the list of open items, `signoff/pending`, which CI prints. The other
tools used are ngspice, OpenVAF, Icarus Verilog, Verilator, Magic, Netgen, the kit's stock
OpenROAD flow at `$FLOW_HOME` with OpenROAD and Yosys, and Python 3 with numpy, scipy,
matplotlib and pytest (`.ci/run` installs the Python packages).

While designing, one bench at one corner is run with
`signoff sim signoff/wolquad.toml BENCH --corner tt`. The block benches in `benches/*_tt.sp`
run stand-alone from `benches/` with `ngspice -b NAME_tt.sp`. They take signoff's start-up
settings (`ngbehavior=hsa` among them) from `benches/.spiceinit`, so their figures are
signoff's. The pump's benches run at any corner with `python3 benches/cp_corner.py DECK CORNER`
(`--vdd` and `--temp` move the supply and temperature): `cp_tt.sp` for mismatch and power, about
5 minutes (its fdiv offsets are not yet centred on the detector's replica, so its mismatch is the
down current's, `doc/notes/pump-bench-offsets-replica.md`), `cp_preset_tt.sp` for the preset, 5 to 6 minutes, and `cp_droop_tt.sp` for C1's
droop in standby, 10 seconds. `python3 benches/cp_enable.py CORNER [--lead N]` gives the pump's
charge in each of the first cycles after the detector's release, with cp_en raised N reference
cycles before it (8 to 15 minutes a corner at the logic's 64 cycles).

## Benches

| bench | what it runs | rows | time of one run |
|---|---|---|---|
| `loop` (`benches/loop.py`) | the band search at vmid and the logic's vend race on the band above, then the two-run form at every corner: a release run, the settling run with the logic in `d_cosim` around the fitted phase-domain oscillator and transistor bias, PFD, pump and filter, two balance runs, ten transistor cycles, and the behavioural loop on the same step | `lock_typical`, `lock`, `lock_step`, `lock_ratio`, `lock_correction`, `power`, `model_agreement` | 22.9 to 25.8 min |
| `model` (`benches/model.py`) | block measurements at the calibration's lock point (12 ns open-loop points read from 5 ns, the lock band alone at the three table voltages), the fitted linear loop, a six-cycle spur run, and the logic in `d_cosim` around the fitted model from reset and from standby, then the random-jitter budget at tt, ss_hot and ss_cold (charge kicks into the loaded QVCO, `.noise` at 16 bias points, the bias's frequency gains, pump, filter and edge noise) | `bandwidth`, `phase_margin`, `ref_spur`, `cold_lock`, `relock`, `jitter`, `jitter_stretch` | 6.3 to 10.6 min |
| `vco` (`benches/vco.sp`) | the QVCO fed by the bias block and loaded by the four buffers and the divide-by-2 with its dummy, over 16 bands: a start with Q an eighth of a cycle ahead released from full swing at 0.85 V (16 ns, which also gives the 0.85 V frequency and the power), starts with I ahead at 0.4 and 1.3 V released near the settled swing (8 ns each) and the tank resistance at 0.4 V, with the divider held in reset for each operating point, at −40 and 125 °C | `range_low`, `range_high`, `band_overlap`, `iq_order`, and the gain `startup_gain`, whose goal signoff cannot judge (`signoff/pending`) | 5.1 to 6.6 min |
| `logic` (`benches/logic.py`) | Icarus reset test, then 25 cases of the logic in `d_cosim` around the behavioural loop, two at a time, the band-table slide as one case at each corner's values | `logic_bench`, `logic_cases`, `logic_reset` | 7.2 min |
| `array` (`benches/array.sp`, in `signoff/qvco_array.toml`) | the drawn array alone, extracted, both tanks driven in quadrature through the coils with their centre taps at vdd, AC at 2.5 GHz over the 16 band codes, trim at 16, coupling pairs biased from a 20 µA unit | `bank_step` (tt, ss_hot, ff_cold) | about 1 s |
| `div` (`benches/div.sp`) | the bias block and both dividers from quadrature sines behind 50 Ω, with the detector and pump on their output and the reference behind 50 Ω with 50 ps edges on the release: ratio, lock window, power, latency, and the release through the detector's retiming flop with its error over the release phases (latency step found by bisection) and launches of 0, 0.75 and 1.5 ns | none (figures only; `signoff run` leaves it out because no row uses it, so it runs with `signoff sim` or `make release-error`) | 6 to 9 min |
| `iq` (`benches/iq.py`) | the QVCO with the bias block, loads, the four buffers and the sensor, one mismatch sample a run: a 50 ns first run that reads the buffers' settled duty trim, then 12 ns runs at each code that the trim search visits and at the chosen code | `iq_phase` | 1 to 4.5 min |
| `duty` (`benches/duty.sp`) | the same circuit at trim code 16, 32 ns, duty of the four outputs | `duty` | 0.5 to 0.6 min |
| `flow` (`flow/run.py`) | the stock OpenROAD flow on the logic to detailed routing, OpenSTA at the slow and fast Liberty | `setup_slack`, `hold_slack`, `route_violations` | 4.1 min |

The times are from the CI run on a clean clone of commit 6e6b1a6 (`.ci/run` with an empty HOME,
the copy of the locked files beside it, on an otherwise idle 8-core machine), each run's time
read from its folder's first and last log, except bench `div`'s, which come from
`make release-error` on a shared machine. That run took 81.4 minutes: set-up, the build and
pytest in under half a minute, the array's configuration in 0.7 minutes, the wolquad benches in
53.8 minutes and the faults in 26.6 minutes of wall time. It passed (SIGNOFF OPEN, every open
item listed in `signoff/pending`), but every wolquad bench ran 1.2 to 1.8 times as long as in the CI
run on fc7d1a5 (60.0 minutes), whose benches and circuits are the same (the cause was not
found), and `loop`, `model`, `vco`, `iq` and the faults went over their shares (`ci-time` in
`signoff/pending`). `signoff run` starts the runs in the order of the locked limits file's rows, which list
the longest bench first, so the four `loop` runs and the four `model` runs take the eight cores
at once, and `logic` and the eight `vco` runs take the cores that `model` frees. Each bench runs
one simulation at a time, except bench `logic`, which runs two cases at once
(`doc/notes/ci-time.md`). The extracted array costs little time because its transistor fingers
are folded (`doc/notes/extracted-array-fingers.md`), and the noise budget adds about 3 minutes
to bench `model` at tt, ss_hot and ss_cold.

| bench | runs | share (min) | each run in the CI run on 6e6b1a6 (min) |
|---|---|---|---|
| `loop` | 4 | 30 | 39.4 (tt), 38.1 (ss_hot), 35.0 (ss_cold), 43.4 (ff_cold) |
| `model` | 4 | 12 | 20.9 (tt), 21.6 (ss_hot), 17.6 (ss_cold), 15.1 (ff_cold) |
| `logic` | 1 | 15 | 8.2 |
| `vco` | 8 | 8 | 7.3 to 11.7 |
| `iq` | 20 | 5 | 0.1 to 5.7 (13 samples stopped early) |
| `duty` | 20 | 2 | 0.5 to 1.0 |
| `flow` | 1 | 10 | 5.3 |
| drawn array, DRC, LVS, extraction, `array` at three corners and its fault | 1 | 10 | 0.7 |
| faults of the wolquad configuration | 4 | 15 in all | 26.6 of wall time |
| whole CI | | 90 | 81.4 |

Of the four planted faults, the duty trim's OTA with its inputs crossed stops the outputs, so
bench duty gives no figure and signoff sees no pass turn to a fail; it is a listed miss in
`signoff/pending`. The trim's half-supply divider drawn short is caught by bench duty with a
figure (4.8 to 5.9 % in every sample at ss_hot and ss_cold on a patched copy, 3 sigma 6.0 and
5.6 %).
No whole CI run has been made since. Bench `vco` ran up to 0.2 minutes over its share and the
faults 7.9 minutes over theirs, because signoff reran bench `model` for the filter fault two
corners at a time (`ci-time` in `signoff/pending`).

Everything that is not met or not built yet is listed in `signoff/pending` with its reason.

## Registers

The logic runs on the reference. After reset it starts the bias and the cores, races the
divider against `ref_late` (the reference after the detector's replica) once for each band bit
with vtune preset to vmid, runs a fifth race at vend, trims the I/Q phase by successive
approximation from the sensor, and closes the loop. It raises cp_en 64 reference cycles before
the close, with the detector held in reset. That lead runs inside the trim search, so only a
wake from standby waits for it. The logic launches div_rst on a falling reference edge so that
the detector's retiming flop releases the dividers on the next rising edge, and lets pfd_rst
fall on the falling edge after that. It then watches lock, and reruns the search when lock is
lost or does not come within 512 cycles of closing. The second timeout sets `cal_err` and holds
the codes. In standby it keeps every code and wakes the loop for a short relock at the
refresh interval.

Writes take effect on the next reference edge. `reg_rdata` follows `reg_addr`. Unused bits and
addresses 9 to 15 read 0.

| address | bits | name | access | reset | meaning |
|---|---|---|---|---|---|
| 0x0 | 0 | lock | RO | 0 | lock flag, as on the pin |
| 0x0 | 1 | cal_err | RO | 0 | calibration failed, codes held |
| 0x0 | 2 | calibrated | RO | 0 | the last calibration reached lock |
| 0x0 | 3 | standby | RO | 0 | powered down (refresh relocks included) |
| 0x0 | 7:4 | state | RO | 0 | sequencer: 0 start, 1 race, 2 trim, 3 close, 4 track, 5 halt, 6 standby, 7 wake, 8 park |
| 0x1 | 3:0 | band | RO | 15 | band code in use |
| 0x2 | 4:0 | trim | RO | 16 | trim code in use |
| 0x3 | 2:0 | icode | RO | 2 | pump code in use (2 is 300 µA unless forced) |
| 0x4 | 0, 1, 2 | force_band_en, force_trim_en, force_icode_en | RW | 0 | the forced code replaces band, trim or icode and skips its search |
| 0x5 | 3:0 | force_band | RW | 8 | forced band |
| 0x6 | 4:0 | force_trim | RW | 16 | forced trim |
| 0x7 | 2:0 | force_icode | RW | 2 | forced pump code |
| 0x8 | 7:0 | refresh | RW | 128 | standby refresh interval in units of 32 reference cycles (409.6 ns); 0 turns refresh off, 255 gives 104.4 µs |

C1 droops by 8.7 mV/ms in standby at ff, 1.89 V and 125 °C, and by 11.1 mV/ms at ff, 1.71 V and
125 °C with vtune at 1.3 V (`benches/cp_droop_tt.sp` through `benches/cp_corner.py` on commit
26a0083, schematic), so the longest interval leaves up to 1.2 mV of droop.

## Documents

- `doc/datasheet.md`: the datasheet, with every row of the specification at every corner.
- `doc/design_review.rst`: the faults found in the plan, each with its fix and the test or run
  that covers it.
- `doc/crossings.md`: each block's short bench at the corner crossings (`make crossings`).
- `doc/coupling_sweep.md`: I/Q phase error, power and the QVCO's phase noise (estimate) against
  the coupling ratio at tt (`make coupling-sweep`).
- `doc/notes/`: one note per design failure met, with its cause and fix.
- `model/`: the behavioural stand-ins, the phase-domain models, the block fit (`model/fit.py`) and
  the linear loop model (`python3 -m model.loop`).
- `rtl/`: the logic and its `d_cosim` wrapper.
