* iqsense stand-in: XOR duty against half supply, strobed on the rising edge of clk

.subckt iqsense ip in qp qn clk en cmp vdd vss

* XOR of each pair, averaged with a 30 ns time constant
nxor_p ip qp en xor_p vdd vss gate_xor
nxor_n in qn en xor_n vdd vss gate_xor
rxor_p xor_p average 60k
rxor_n xor_n average 60k
caverage average vss 1p

* comparator and flop, cleared while en is low
ncompare average vss vdd above vdd vss gate_half
nclear en vss vdd clear vdd vss gate_inv
nmaster above clk vss clear master master_b vdd vss latch_low
nslave master clk vss clear cmp cmp_b vdd vss latch_high

.model gate_xor wq_gate op=4
.model gate_inv wq_gate op=1
.model gate_half wq_gate op=0 vwindow=1m
.model latch_low wq_latch transparent_high=0 reset_value=0
.model latch_high wq_latch transparent_high=1 reset_value=0
.ends iqsense
