# Buffer at ss, 125 °C, 1.71 V with the passives low: it stops at 0.3 V of input

The buffer testbench (`benches/buf_tt.sp`) drives `cml2cmos` with 0.5 V and 0.3 V of sine per
side. At ss_hot_rc_low (ss, 1.71 V, 125 °C, res and cap low) the 0.3 V case failed in
`make crossings` on b163c2a: the outputs no longer followed the input (duty 34.4 % and 61.1 %,
one edge of each output over 1.2 ns, delay 1212 ps, and the deck's own duty measures ran out of
edges). With 0.5 V it met (duty 49.94 %, delay 337 ps). At the other five crossings both cases
met with duty 49.2 to 50.9 %.

## What was seen

We ran the deck again at three more input amplitudes (the same corner files as the crossing's
run), and at the CI corner ss_hot, which has the passives high, through `benches/cp_corner.py`:

| corner | input (V per side) | duty a / b (%) | delay (ps) |
|---|---|---|---|
| ss_hot_rc_low | 0.39 | 49.87 / 49.85 | 342 |
| ss_hot_rc_low | 0.35 | 49.58 / 50.20 | 348 |
| ss_hot_rc_low | 0.32 | 42.68 / 54.34 | 712 |
| ss_hot (res and cap high) | 0.3 | 49.86 / 49.86 | 346 |
| ff_hot_1v71_rc_high | 0.25 | 49.22 / 49.22 | 306 |

So with res and cap low the buffer needs between 0.32 and 0.35 V per side at ss and 125 °C,
where the passives high need less than 0.3 V. The QVCO testbench at the same crossing gave a
smallest swing of 0.789 V differential peak (about 0.39 V per side, schematic array), so the
buffer has 10 to 20 % of swing to spare there.

## Cause and fix

The cause was not traced. The input is AC-coupled through a MIM capacitor with a poly bias
resistor, and both move with the passives' corner. No circuit was changed here. The case to keep
as a row is the buffer at ss_hot_rc_low with 0.3 V per side.
