# Filter testbench at 1.71 V and 125 °C: the preset stops short of vend

The filter testbench (`benches/lpf_tt.sp`) presets vcp from 0 V to vmid and then to vend, and
reads when vcp and C1 come within 5 mV. At ff_hot_1v71, ff_hot_1v71_rc_high and ss_hot_rc_low
(all at 1.71 V and 125 °C) the step to vend never came within 5 mV, so the figure line was
empty and the runs are unread rows in the table (`make crossings` on b163c2a). The preset to
vmid met at all six crossings (3.7 to 5.8 reference cycles), and the step to vend met at the
three crossings at −40 °C (2.1 to 2.7 cycles).

## What was seen

The testbench takes vend from a source at 0.4·vdd/1.8, which is 0.380 V at 1.71 V. The bias
block no longer follows the supply there (it gives 0.458 V at ff_hot_1v71, bias testbench in
the same run). So we ran the deck at ff_hot_1v71 twice more, printing vcp at 199.9 ns, 100 ns
after the step to vend:

| vend source | vend (V) | vcp at 199.9 ns (V) | vcp − vend (mV) |
|---|---|---|---|
| the deck's, 0.4·vdd/1.8 | 0.380 | 0.3937 | 13.7 |
| the bias block's figure at this crossing | 0.4584 | 0.4658 | 7.4 |

C1 sat at the same voltage as vcp in both runs, so the preset had settled with an offset. Part
of the miss is the testbench's vend below the pump's 0.4 V floor, but with the bias block's vend
the preset still stops 7.4 mV high, against the testbench's 5 mV.

## Cause and fix

The cause of the offset was not traced. The preset amplifier is in the pump (`spice/cp.spice`),
and the design review's finding R5-5 already asks for a preset amplifier with a complementary
input pair, so this case belongs with that change as a row: vcp within 5 mV of vend at 1.71 V
and 125 °C. The filter testbench should also take vend from
the bias block, or from a source at the bias block's value, rather than from 0.4·vdd/1.8. No
circuit or deck was changed here.
