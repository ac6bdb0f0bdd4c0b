# The whole loop at tt with the logic in d_cosim

At tt bench `loop` runs the whole loop on transistors with the SystemVerilog logic in
`d_cosim` (the Verilator library of `make rtl`), instead of holding the codes and the release
with sources. The logic takes the reference through its own 50 Ω copy, delayed by a stated
amount, and reads fdiv, win and iq_cmp of the pll, each loaded with 5 fF for its pin and route.
Right after reset the bench writes force_band, force_trim, force_icode and then force = 7 over
the register bus, one write every second reference cycle. The logic then skips its band search
and trim, and after its start sequence releases the dividers on its clock edge and starts the
detector and pump on the falling edge after. Its band, trim, icode, div_rst, pfd_rst, cp_en,
vco_en and sense_en drive the pll through dac bridges with 100 ps edges.

The run starts with vtune at the calibration's lock point, and the pll's vpre and vpsel are
tied low by the bench. The logic's own vpre and vpsel are written to the run's files but not
connected, because a preset to vmid would cost about 2 µs more of transistor time to acquire
from (the model's cold lock), and the run has to stay at 1.6 µs.

## Start sequence

The logic waited 64 reference cycles (819 ns) after reset before it closed the loop, half of
the 1.6 µs run. The bias and the QVCO start in about 50 ns, and the buffered preset settles in
62 ns at the slowest corner (bias-preset in the open items), so the start sequence now takes 16
cycles (205 ns). `signoff sim signoff/wolquad.toml logic` with that change gave no failure over
its 52 cases and no unknown output after reset, in 17 minutes. Its cold start locked in
7.78 µs (flag at 7.05 µs), against 8.41 µs (flag at 7.67 µs) with 64 cycles.

## Reset not taken

The first wiring run (0.4 µs, scratch run of the bench's deck at tt) released rst_n at 2 ns,
before the logic's first clock edge at 7.1 ns. The flops reset only on a falling rst_n or on a
clock edge while it is low, and rst_n was low from the operating point on, so the logic never
reset. vco_en stayed low, the oscillator never started, div_rst stayed low, and once the
logic's forced path closed the loop the pump drove vtune to 1.76 V.

rst_n is now released one reference period in, after the first clock edge. Until that edge
every output of the logic is low, vco_en too, so the deck head's start-up kick at 20 ps finds
the cores off. ngspice's devices are silent, so the bench adds a second kick 1.5 ns after the
first clock edge, once vco_en is high.
