# wolquad datasheet

wolquad is a 2.5 GHz quadrature clock PLL IP for SKY130 at 1.8 V. It multiplies a 78.125 MHz
reference by 32 and drives four CMOS phases (I+, Q+, I−, Q−), each into 100 fF, which 5 Gb/s
half-rate receive lanes share. The oscillator is a cascode-coupled parallel QVCO. Each core's
coupling pair sits under an NMOS cascode whose lag keeps the coupled pair away from the boundary
between its two quadrature modes, so I always leads Q and the oscillator never settles in the
other mode. SystemVerilog logic clocked by the reference picks the band, trims the I/Q phase,
closes the loop, watches lock and keeps every code through standby, so the IP needs no setting
from the host after reset.

The analog part is the SPICE macro `pll` (`spice/pll.spice`): a TSPC phase-frequency detector, a
current-steering charge pump, a passive third-order filter, two LC cores with the drawn
`qvco_array` (band banks, I/Q trim and coupling pairs), a CML divide-by-2 and a TSPC
divide-by-16, four CML-to-CMOS buffers, an XOR I/Q phase sensor and a beta-multiplier bias. The
logic is `wolquad_ctrl` (`rtl/wolquad_ctrl.sv`). The two coils are not cells of the kit and are
placed beside the IP.

## Operating conditions

| quantity | value |
|---|---|
| supply vdd | 1.71 to 1.89 V (1.8 V ± 5 %) |
| junction temperature | −40 to 125 °C |
| process corners held | tt, ss at 1.71 V and 125 °C, ss at 1.71 V and −40 °C, ff at 1.89 V and −40 °C, with the matching resistor and capacitor corners |
| reference | 78.125 MHz, CMOS levels at vdd |
| output | 2.5 GHz, four phases, 100 fF on each |
| coil | 4 nH differential with its centre tap at vdd, Q of at least 10 at 2.5 GHz |

## Pins

The host sees these pins. The logic and the macro are joined by the signals in the next table.

| pin | direction | block | function |
|---|---|---|---|
| `ref` | in | `pll`, `wolquad_ctrl` (`clk`) | 78.125 MHz reference, also the logic's clock |
| `rst_n` | in | `wolquad_ctrl` | asynchronous reset, low active, and calibration starts at its release |
| `en` | in | `pll` | bias block enable, held high while the IP is in use |
| `standby` | in | `wolquad_ctrl` | high requests standby, low wakes the loop (synchronised to `ref`) |
| `reg_addr[3:0]`, `reg_wdata[7:0]`, `reg_we` | in | `wolquad_ctrl` | register access, written on the rising edge of `ref` |
| `reg_rdata[7:0]` | out | `wolquad_ctrl` | register read data, follows `reg_addr` |
| `clk_ip`, `clk_qp`, `clk_in`, `clk_qn` | out | `pll` | the four 2.5 GHz phases (Q+ lags I+ by 90°, I− and Q− are their complements) |
| `lock` | out | `wolquad_ctrl` | the loop is in lock |
| `cal_err` | out | `wolquad_ctrl` | calibration failed and the codes are held |
| `vtune` | out | `pll` | control voltage, for observation only |
| `vdd`, `vss` | supply | both | 1.8 V and ground |

| signal | from | to | function |
|---|---|---|---|
| `b0`..`b3` (`band`) | logic | `pll` | band code, 0 is the lowest frequency |
| `t0`..`t4` (`trim`) | logic | `pll` | I/Q trim code, t units on the I tank and 31 − t on the Q tank |
| `icode0`..`icode2` (`icode`) | logic | `pll` | pump current of 100 µA × (icode + 1) |
| `vco_en` | logic | `pll` | cores, divide-by-2 and buffers on |
| `cp_en` | logic | `pll` | pump on |
| `sense_en` | logic | `pll` | I/Q sensor on |
| `vpre`, `vpsel` | logic | `pll` | preset vtune to vmid (0.85 V), or to vend (0.45 V) with `vpsel` |
| `div_rst` | logic | `pll` | divider reset, retimed inside the detector on `ref` |
| `pfd_rst` | logic | `pll` | holds the detector's outputs low |
| `fdiv_logic` (`fdiv`) | `pll` | logic | divider output through its own buffer |
| `ref_late` | `pll` | logic | reference after the detector's replica of the release path |
| `win` | `pll` | logic | high within a quarter reference period of the divider's edge |
| `iq_cmp` | `pll` | logic | I/Q sensor's comparator, read by the trim search |

## Operation

### Start-up and calibration

At the release of `rst_n` the logic turns on the cores with vtune preset to vmid and waits 64
reference cycles for them to start. It then finds the band with four races, one a band bit, from
band 7. Each race releases the dividers against `ref_late` and asks whether 64 divider edges come
before 64 reference edges. A fifth race at vend checks that the chosen band can reach down to
2.5 GHz within the pump's range, and takes the band below when it cannot. In the CI run on a
clean clone of commit 4b4d81a (bench `loop`) the loop locked in band 9 at tt, in band 13 at
ss_hot and ss_cold and in band 4 at ff_cold.

### I/Q trim

The sensor compares the XOR and XNOR of the phases through matched gates and an RC filter (τ of
about 30 ns), and a clocked comparator strobes it on the reference. The logic sets the five trim
bits by successive approximation, 16 cycles a bit from code 16, then dithers between the last two
codes and keeps the one that the sensor favours. A code moves the I/Q phase by about 0.7 to 0.8° at the
slow corners and 0.27° at ff_cold (bench `model --trim-step` at the calibration's lock point and
bench `iq`, array extracted, in `doc/notes/model-trim-step.md` and `doc/notes/iq-ss-cold-buffers.md`).

### Lock

The pump is turned on 64 cycles before the loop closes, with the detector held in reset, because
its dummy node needs that long to settle. This lead runs inside the trim search. The logic
launches `div_rst` on a falling reference edge, the detector's flop releases the dividers on the
next rising edge, and the detector starts half a period later. `lock` rises at a 64-cycle window
check that counts exactly 64 divider edges after `win` has been high for 32 cycles in a row
(row `cold_lock` gives the time from reset). Lock is lost when a window counts any other number
of edges or `win` is low for 4 cycles in a row, and the logic then runs the whole calibration
again. The band, trim and pump codes are held in lock and do not track temperature, so a large
temperature change after calibration, such as cooling from 125 °C to −40 °C at ff, can take the
lock point out of the pump's range; lock is then lost and the logic calibrates again.

### Standby

While `standby` is high the detector, pump and sensor stop, the dividers are held in reset and the
cores are turned off, and every code is kept. The filter's C1 holds vtune and droops by 8.7 mV/ms
at ff, 1.89 V and 125 °C, and by 11.1 mV/ms at ff, 1.71 V and 125 °C with vtune at 1.3 V
(`benches/cp_droop_tt.sp` through `benches/cp_corner.py` on commit 26a0083, schematic). At the
refresh interval (`refresh` register) the logic wakes the loop for a short relock and powers it
down again. When `standby` falls, the cores restart with the pump's 64-cycle lead and the loop
closes from the held vtune (row `relock`).

### Calibration failure

A loop that does not lock within 512 cycles of closing is calibrated once more. A second timeout,
or band 0 still running above 2.5 GHz at vend, sets `cal_err`, and the logic holds its codes.
A reset or a pass through standby then calibrates afresh. A refresh relock that fails keeps the
codes, and the wake from standby calibrates again. For bring-up and test the forced-code
registers replace any of the searches.

## Registers

Writes take effect on the next rising edge of `ref`. Unused bits and addresses 9 to 15 read 0.

| address | bits | name | access | reset | meaning |
|---|---|---|---|---|---|
| 0x0 | 0 | lock | RO | 0 | lock flag, as on the pin |
| 0x0 | 1 | cal_err | RO | 0 | calibration failed, codes held |
| 0x0 | 2 | calibrated | RO | 0 | the last calibration reached lock |
| 0x0 | 3 | standby | RO | 0 | powered down (refresh relocks included) |
| 0x0 | 7:4 | state | RO | 0 | 0 start, 1 race, 2 trim, 3 close, 4 track, 5 halt, 6 standby, 7 wake, 8 park |
| 0x1 | 3:0 | band | RO | 15 | band code in use |
| 0x2 | 4:0 | trim | RO | 16 | trim code in use |
| 0x3 | 2:0 | icode | RO | 2 | pump code in use (300 µA unless forced) |
| 0x4 | 0, 1, 2 | force_band_en, force_trim_en, force_icode_en | RW | 0 | use the forced code and skip its search |
| 0x5 | 3:0 | force_band | RW | 8 | forced band |
| 0x6 | 4:0 | force_trim | RW | 16 | forced trim |
| 0x7 | 2:0 | force_icode | RW | 2 | forced pump code |
| 0x8 | 7:0 | refresh | RW | 128 | refresh interval in units of 32 reference cycles (409.6 ns), 0 turns refresh off |

## Specification

The table holds every row of the specification at every corner that the row is held at, with the
worst figure there. Rows of benches `loop`, `vco`, `iq` and `duty` are transistor simulations in
which the QVCO array is its extracted layout (capacitance only) and every other block is
schematic with junction areas and estimated wire loads. Rows of bench `model` come from the
behavioural and linear loop model, whose parameters are fitted to block simulations at the same
corner. The random jitter rows are estimates from simulated sensitivities and device noise,
because ngspice has no periodic noise analysis. The logic rows come from the RTL in Icarus and in
`d_cosim`. A vco row at a corner is the worse of −40 and 125 °C. A corner at which the
specification does not state a row shows as not held, and the stretch row gates nothing. A
mismatch row gives the worse end of its 3-sigma band about the mean of ten fixed-seed samples.
The flow rows come from the routed logic timed at the slow and fast Liberty with a 5 % derate.
Row `iq_phase` shows as not measured, because 13 of the 20 samples of bench `iq` stopped
(`signoff/pending` gives the figures of the samples that ran).

<!-- specification table: generated, do not edit -->
Generated by `scripts/datasheet_table.py` (`make datasheet`) from the `spec/values.csv` of the CI run on a clean clone of commit fc7d1a5, with the locked limits. Do not edit by hand.

| row | figure | limit | tt | ss_hot | ss_cold | ff_cold | source | bench |
|---|---|---|---|---|---|---|---|---|
| `lock_typical` | lock spread, last ten cycles | at most 10 ps | 1.359, met | not held | not held | not held | schematic, array extracted | `loop` |
| `lock` | lock spread, last ten cycles | at most 10 ps | 1.359, met | 2.138, met | 1.279, met | 0.7351, met | schematic, array extracted | `loop` |
| `lock_step` | starting edge error | at least 500 ps | 815.7, met | 812.9, met | 815, met | 818.2, met | schematic, array extracted | `loop` |
| `lock_ratio` | output cycles per reference cycle | 31.99 to 32.01 | 31.994, met | 31.995, met | 31.994, met | 31.9945, met | schematic, array extracted | `loop` |
| `lock_correction` | error removed in ten cycles | at least 10 % | 56.25, met | 45.59, met | 52.77, met | 50.58, met | schematic, array extracted | `loop` |
| `model_agreement` | model against transistors, share of the step | at most 20 % | 15.69, met | 18.63, met | 9.555, met | 6.319, met | schematic, array extracted | `loop` |
| `power` | power, four phases into 100 fF | at most 40 mW | 26.68, met | not held | not held | not held | schematic, array extracted | `loop` |
| `bandwidth` | closed-loop bandwidth | 1.5 to 3 MHz | 2.448, met | 1.927, met | 2.484, met | 1.765, met | model | `model` |
| `phase_margin` | phase margin | at least 55 deg | 60.22, met | 62.02, met | 60.85, met | 57.49, met | model | `model` |
| `ref_spur` | reference spur | at most -40 dBc | -91.64, met | -86.95, met | -85.55, met | -92.59, met | model | `model` |
| `cold_lock` | cold lock from reset | at most 15 us | 8.358, met | 10.03, met | 8.793, met | 8.294, met | model | `model` |
| `relock` | relock from standby | at most 2 us | 1.706, met | 1.706, met | 1.706, met | 1.706, met | model | `model` |
| `jitter` | random jitter, 10 kHz to 39 MHz, estimate | at most 1.5 ps rms | not held | 0.6767, met | 0.7649, met | not held | model | `model` |
| `jitter_stretch` (stretch) | random jitter, 10 kHz to 39 MHz, estimate | at most 1 ps rms | not held | 0.6767, met | 0.7649, met | not held | model | `model` |
| `logic_bench` | failed checks of the logic's bench | at most 0 | 0, met | not held | not held | not held | RTL | `logic` |
| `logic_cases` | cases of the logic's bench | at least 7 | 25, met | not held | not held | not held | RTL | `logic` |
| `logic_reset` | unknown outputs after reset | at most 0 | 0, met | not held | not held | not held | RTL | `logic` |
| `range_low` | lowest frequency | at most 2.44 GHz | 2.284, met | 2.169, met | 2.169, met | 2.412, met | schematic, array extracted | `vco` |
| `range_high` | highest frequency | at least 2.56 GHz | 2.693, met | 2.593, met | 2.593, met | 2.781, met | schematic, array extracted | `vco` |
| `band_overlap` | smallest band overlap | at least 20 % | 46.58, met | 33.92, met | 33.92, met | 83.3, met | schematic, array extracted | `vco` |
| `iq_order` | Q lag behind I before trim | 60 to 120 deg | 87.54, met | 86.76, met | 86.76, met | 88.05, met | schematic, array extracted | `vco` |
| `iq_phase` | I/Q phase error after trim, 3 sigma | at most 3 deg | not held | not measured | not measured | not held | schematic, array extracted | `iq` |
| `duty` | duty cycle error, 3 sigma | at most 3 % | not held | 0.7621, met | 0.6186, met | not held | schematic, array extracted | `duty` |
| `setup_slack` | setup slack | at least 0 ns | 0.5286, met | not held | not held | not held | flow | `flow` |
| `hold_slack` | hold slack | at least 0 ns | 0.1239, met | not held | not held | not held | flow | `flow` |
| `route_violations` | routing violations | at most 0 | 0, met | not held | not held | not held | flow | `flow` |
<!-- end of specification table -->

## QVCO

The tuning curves below come from bench `vco` at tt and 125 °C on commit 2d30713 (array
extracted, cores fed by the bias block, tanks loaded by the four buffers and the divider). There
the 16 bands span 2.28 to 2.69 GHz in steps of 19 to 31 MHz, and each band tunes over 1.5 to 2
steps between vtune of 0.4 and 1.3 V.

![QVCO tuning at tt](img/tuning_tt.png)

The drawn `qvco_array` (`layout/qvco_array.py`) measures 525.7 × 41.8 µm and adds about 89 fF of
wiring to each tank net (`signoff run signoff/qvco_array.toml` on commit 879e7b0). The picture is drawn by `make layout-plot` from the GDS on commit
48026b6.

![drawn qvco_array](img/layout_qvco_array.png)

## Lock and phase noise

The lock transient is the whole loop on transistors at tt (`make lock-transistor` on commit
397557a, array extracted). From a step of 793 ps it settles to a spread of 2.87 ps over the last
ten reference cycles at 31.9992 output cycles per reference cycle and 26.47 mW.

![lock transient at tt](img/lock_tt.png)

The phase noise by source at tt is an estimate from bench `model` in the CI run on a clean clone
of commit 4b4d81a (array extracted, other blocks schematic). The QVCO's own free-running phase
noise there is −115.1 dBc/Hz at 1 MHz, also an estimate.

![phase noise by source at tt, estimate](img/phase_noise_tt.png)

## Carrying the QVCO to SKY130

The cascode-coupled parallel QVCO is a known topology (Review of cross-coupled LC quadrature VCO
topologies, section 3.6). Three things changed in carrying it to this kit.

**Coil.** The kit has no inductor, so each tank's coil is a differential π model placed outside
the block (`spice/coil.spice`): 4 nH, with a series loss and a 120 fF oxide and 250 Ω substrate
path at each end, set for Q = 10 at 2.5 GHz, the low end of the 10 to 12 that the specification
allows. The model is the same at every corner. With 2 nH the start-up loop gain in band 0 was
only 1.09 at ss (a development run of bench `vco` at ss_hot, schematic), because the varactors
and bank switches take most of the tank's resistance. At 4 nH the tank resistance in band 0 is
about twice as high and every tank capacitor was cut to suit, and the gain is now 2.13 to 2.59
over the corners (bench `vco` on commit 2d30713, array extracted). The coil's Q and the 1.8 V
headroom hold the QVCO's figure of merit at 1 MHz to 172.8 to 174.6 dB (estimate, bench `model`
in the CI run on 4b4d81a), below what LC QVCOs commonly reach.

**Headroom at 1.8 V.** The coils' centre taps sit at vdd, so the tank's common mode is vdd and
every load on the tank (varactors, divider, buffers) is AC-coupled through a MIM. The cores are
NMOS cross-coupled pairs. Below each tank the supply must hold the switching pair, its enable
switch and its tail, or the coupling pair under its cascode at vcas (1.50 V) and its own tail,
at 1.71 V. The coupling pairs' gates sit at about two thirds of vdd to keep them saturated under
the cascode. The core tail was cut from 132 to 96 units of 20 µA, because at 125 °C the beta
multiplier's larger current swung the tank into the pair's triode region and flattened the upper
bands' tuning (band overlap −12 % at ss_hot and 125 °C, bench `vco` on the schematic). The
varactor groups' bias taps sit at 0.85, 1.15 and 1.45 V, so that their steps fall inside the
pump's 0.4 to 1.3 V at 1.71 V.

**Coupling ratio.** The coupling tails carry 66 units against the core tails' 96, a ratio of
0.69 in current. The coupling pairs are 30 µm wide against the switching pairs' 90 µm, so they
run at about twice the current density. The ratio was set for start-up and mode selection. With
only the cascode's own lag, a ratio of 0.4 left the Q-ahead mode stable, and a 0.4 pF MIM on each
cascode source, about 2 kΩ in each coupling gate and a ratio of 0.5 (66 against 132 units)
removed it. The core tail later fell to 96 units for the headroom above and the coupling tail
stayed, which raised the ratio to 0.69. A larger ratio pulls the tanks harder into quadrature,
so a tank mismatch costs less phase, but it runs each tank further from its resonance and costs
power and phase noise. `make coupling-sweep` records that trade in `doc/coupling_sweep.md`. It
patches copies of the extracted array with coupling tails of 0.3 to 0.9 of the core's 96 units,
keeps the core tails, and runs the QVCO at tt in band 9 at 0.741 V, fed by the bias block and
loaded by the divider and the four buffers (other blocks schematic). A copy with 1 % more
capacitance on its Q tank gives the phase error, and the ISF of the noise budget gives the
QVCO's own phase noise as an estimate. Its figures, from the run on commit b1b4c14:

| coupling ratio | 0.3 | 0.5 | 0.69 (design) | 0.9 |
|---|---|---|---|---|
| I/Q phase moved by 1 % on the Q tank (deg) | 19.9 | 9.7 | 6.8 | 5.5 |
| I/Q phase error at trim code 16, no mismatch added (deg) | −4.5 | −2.1 | −1.4 | −1.1 |
| swing, peak differential (V) | 0.62 | 0.69 | 0.77 | 0.84 |
| QVCO power (mW) | 8.3 | 9.5 | 10.6 | 11.9 |
| QVCO's own phase noise at 1 MHz, estimate (dBc/Hz) | not estimated | −114.8 | −115.1 | −115.9 |
| figure of merit at 1 MHz, estimate (dB) | not estimated | 173.0 | 172.8 | 173.1 |

The phase error falls roughly as 1/ratio from 0.5 up and faster below, and so does the step of a
trim code, which is a capacitance step of the same kind. The phase noise does not get worse with
a larger ratio here, because the coupling current is added to the core's and raises the swing,
and the figure of merit stays within about 0.4 dB from 0.5 to 0.9. The cost of a larger ratio is
power, about 0.6 mW for each 0.1, and swing, which is what pushed the pairs into triode at
125 °C and flattened the upper bands' tuning (see the headroom above). The design's 0.69 is
therefore a fair trade at tt, and the sweep gives no reason to move it. A sweep at a fixed total
current, and the swing and band overlap at 125 °C of a larger ratio, have not been run. Below 0.5
the ISF's kick fits leave residuals over the 5 % that the budget accepts, so those ratios have
no phase-noise estimate (`doc/notes/coupling-sweep-weak-coupling-isf.md`).
