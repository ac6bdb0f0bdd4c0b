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
 bias: beta multiplier for the cores and CML, vmid/R for the pump, ladder for the preset and varactor voltages
```

## Results

The figures below are from the schematic (kit devices with junction areas and estimated wire
loads; nothing is drawn or extracted yet).

The loop figures come from a development run of the loop bench's settling run at tt, made before
the last QVCO change (the poly resistors in the coupling-pair gates, which fixed the mode at
ff_cold), with the divider released 0.6 ns after a reference edge and 1.6 us simulated. The CI
run of the committed netlist with 2.2 us simulated did not finish inside the bench's 90 minute
limit, so the bench now simulates 1.6 us, releases the divider 0.15 ns after the reference edge
(a smaller step, still above 500 ps) and refines the preset vtune by one secant step. A 0.6 us
development run of the committed netlist in that form started from 818 ps, removed 78 % of it in
ten cycles, overshot to −99 ps and was settling at 1.6 ps a cycle when it stopped, after
15 minutes. The first full run in that form is the next CI run, and `signoff run` prints its
figures.

| figure (tt, schematic, development run) | value | limit | row |
|---|---|---|---|
| lock spread, last ten reference cycles | 3.2 ps | at most 10 ps | `lock_typical` |
| starting reference-to-divider error | 1137 ps | at least 500 ps | `lock_step` |
| error removed in the first ten cycles | 70.9 % | at least 10 % | `lock_correction` |
| output cycles per reference cycle | 31.9991 | 31.99 to 32.01 | `lock_ratio` |
| power, four phases into 100 fF | 31.4 mW | at most 40 mW | `power` |
| static phase error after settling (divider early) | 29 ps | | |
| band, preset vtune and Kvco at lock | band 8, 1.005 V, 72 MHz/V | | |
| run time, band scan and 1.6 us settling run | 14 min and 51 min | CI aims at 30 min | |

The lock plot is drawn by `scripts/plot_lock.py` from that run's waveforms. The tuning plot is
drawn by `scripts/plot_tuning.py` from bench `vco` at tt, and the loop-gain plot by
`model/loop.py` from the design values (Kvco 50 MHz/V), not from a measured Kvco.

![lock transient at tt](doc/img/lock_tt.png)

QVCO frequencies at tt (GHz, bench `vco` in the CI run of the committed netlist, with the tanks
loaded by stand-ins of the buffer and divider inputs), at vtune 0.4, 0.85 and 1.3 V:

| band | 0.4 V, −40 °C | 0.85 V, −40 °C | 1.3 V, −40 °C | 0.4 V, 125 °C | 0.85 V, 125 °C | 1.3 V, 125 °C |
|---|---|---|---|---|---|---|
| 0 | 2.256 | 2.276 | 2.302 | 2.254 | 2.273 | 2.293 |
| 1 | 2.277 | 2.299 | 2.326 | 2.276 | 2.296 | 2.316 |
| 2 | 2.300 | 2.322 | 2.350 | 2.300 | 2.319 | 2.341 |
| 3 | 2.323 | 2.346 | 2.374 | 2.323 | 2.343 | 2.365 |
| 4 | 2.348 | 2.372 | 2.400 | 2.348 | 2.369 | 2.391 |
| 5 | 2.373 | 2.397 | 2.427 | 2.373 | 2.395 | 2.417 |
| 6 | 2.399 | 2.424 | 2.454 | 2.400 | 2.422 | 2.445 |
| 7 | 2.425 | 2.451 | 2.482 | 2.426 | 2.449 | 2.473 |
| 8 | 2.454 | 2.480 | 2.513 | 2.456 | 2.479 | 2.503 |
| 9 | 2.482 | 2.510 | 2.543 | 2.484 | 2.509 | 2.533 |
| 10 | 2.511 | 2.540 | 2.574 | 2.515 | 2.540 | 2.565 |
| 11 | 2.542 | 2.572 | 2.607 | 2.546 | 2.571 | 2.597 |
| 12 | 2.574 | 2.605 | 2.641 | 2.579 | 2.605 | 2.632 |
| 13 | 2.607 | 2.639 | 2.676 | 2.612 | 2.640 | 2.667 |
| 14 | 2.642 | 2.675 | 2.713 | 2.648 | 2.676 | 2.704 |
| 15 | 2.677 | 2.712 | 2.751 | 2.684 | 2.713 | 2.742 |

![tuning curves at tt](doc/img/tuning_tt.png)

| QVCO row | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| lowest frequency (GHz) | 2.254 | 2.134 | 2.134 | 2.380 | at most 2.44 (`range_low`) |
| highest frequency (GHz) | 2.751 | 2.607 | 2.607 | 2.901 | at least 2.56 (`range_high`) |
| smallest band overlap (% of a step) | 52.7 | 3.6 | 3.6 | 110.7 | at least 20 (`band_overlap`, missed at 125 °C on ss) |

The rows are taken at −40 °C and 125 °C at every corner, so ss_hot and ss_cold give the same
figures. Q lags I by 87.9 to 93.0° over every band, from a start with I ahead and one with Q
ahead, at every corner (row `iq_order`, 60 to 120°).

![open-loop gain of the linear model](doc/img/loop_gain.png)

## Blocks

| file | ports | contents |
|---|---|---|
| `spice/pfd.spice` | ref fdiv rst up upb dn dnb vdd vss | two TSPC flip-flops, delayed AND reset, extra reset input |
| `spice/cp.spice` | up upb dn dnb en icode0..2 vpre vpsel vmid vend vcp nb ipump vdd vss | current-steering pump, 100 µA × (icode + 1), dummy node held by an amplifier, preset gates |
| `spice/lpf.spice` | vcp vtune vpre vdd vss | R1 14 kΩ, C1 36 pF, C2 1.2 pF, R3 2 kΩ, C3 0.1 pF, R1 bypass for the preset |
| `spice/qvco_core.spice` | tp tn vtune en nb vb0 vb1 vb2 vdd vss | cross-coupled pair, tail, three varactor groups |
| `spice/qvco_array.spice` | ip in qp qn b0..b3 t0..t4 vcas en nb vdd vss | 4-bit banks, 5-bit differential trim, cascoded coupling pairs (the block to be drawn) |
| `spice/div2_cml.spice` | ip in qp qn en rst nb out vdd vss | CML master–slave ÷2 with a dummy input on the Q tank |
| `spice/div16_tspc.spice` | in rst out win vdd vss | four TSPC toggle stages and the lock window |
| `spice/cml2cmos.spice` | inp inn en nb out vdd vss | AC-coupled pair and inverter chain with a duty loop |
| `spice/iqsense.spice` | ip in qp qn clk en cmp vdd vss | XOR phase sensor, RC filter, clocked comparator |
| `spice/bias.spice` | en nb pb ipump vcas vb0 vb1 vb2 vmid vend vdd vss | beta multiplier, vmid/R pump reference, resistor ladder |
| `spice/coil.spice` | a b ct | 2 nH differential π model, Q = 10 at 2.5 GHz (not a cell) |
| `spice/qvco.spice`, `spice/pll.spice` | | the levels above the leaves |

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
make        # builds the Verilog-A models, runs the closed loop at tt and draws its plots
make test   # measurement and model tests, then signoff run on signoff/wolquad.toml
```

`make test` needs `signoff`, the project's sign-off tool, which is installed on the machine
(`signoff help`). Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the list of open items, `signoff/pending`, which CI prints. The other
tools used are ngspice, OpenVAF and Python 3 with numpy, scipy, matplotlib and pytest
(`.ci/run` installs the Python packages).

While designing, one bench at one corner is run with
`signoff sim signoff/wolquad.toml BENCH --corner tt`. The block benches in `benches/*_tt.sp`
run stand-alone from `benches/` with `ngspice -b NAME_tt.sp`.

## Benches

| bench | what it runs | rows |
|---|---|---|
| `vco` (`benches/vco.sp`) | the QVCO with its loads over 16 bands at vtune 0.4, 0.85 and 1.3 V, from a start with I ahead and one with Q ahead | `range_low`, `range_high`, `band_overlap`, `iq_order` |
| `loop` (`benches/loop.py`) | band search and tuning slope at the corner, then the whole loop on transistors from a preset vtune with a phase step, until settled | `lock_typical`, `lock`, `lock_step`, `lock_ratio`, `lock_correction`, `power` |

The loop bench runs the whole transistor loop at tt only, because one run takes about an
hour. At the other corners it stops with that reason, and their loop rows stay open
until the two-run form (a behavioural settling run fitted at the corner, and ten reference
cycles on transistors) is built. Everything that is not met or not built yet is listed in
`signoff/pending` with its reason.

## Documents

- `doc/design_review.rst`: the faults found in the plan, each with its fix and the test or run
  that covers it.
- `doc/notes/`: one note per design failure met, with its cause and fix.
- `model/`: the behavioural stand-ins and the linear loop model (`python3 -m model.loop`).
