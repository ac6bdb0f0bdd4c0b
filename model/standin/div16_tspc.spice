* div16_tspc stand-in: four ripple toggle stages, reset to just after the output rises

.subckt div16_tspc in rst out win out_logic vdd vss
xstage1 in rst s1 vdd vss toggle
xstage2 s1 rst s2 vdd vss toggle
xstage3 s2 rst s3 vdd vss toggle
xstage4 s3 rst s4 vdd vss toggle
nout s4 vss vdd out vdd vss gate_buf
nout_logic s4 vss vdd out_logic vdd vss gate_buf

* win is high within a quarter of the output period either side of the rising edge
nwin s3 s4 vdd win vdd vss gate_xnor

.model gate_buf wq_gate op=0
.model gate_xnor wq_gate op=5
.ends div16_tspc

.subckt toggle clk rst q vdd vss
nmaster q_b clk vss rst master master_b vdd vss latch_low
nslave master clk vss rst q q_b vdd vss latch_high
.model latch_low wq_latch transparent_high=0 reset_value=1
.model latch_high wq_latch transparent_high=1 reset_value=1
.ends toggle
