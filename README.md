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

RESULTS_TABLE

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

Everything that is not met or not built yet is listed in `signoff/pending` with its reason.

## Documents

- `doc/design_review.rst`: the faults found in the plan, each with its fix and the test or run
  that covers it.
- `doc/notes/`: one note per design failure met, with its cause and fix.
- `model/`: the behavioural stand-ins and the linear loop model (`python3 -m model.loop`).
