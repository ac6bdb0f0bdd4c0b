* div2_cml stand-in: master-slave toggle on the I tank, reset to just after the output rises

.subckt div2_cml ip in qp qn en rst nb out vdd vss
nmaster slave_b ip in rst master master_b vdd vss latch_low
nslave master ip in rst slave slave_b vdd vss latch_high
nout slave vss en out vdd vss gate_buf
.model latch_low wq_latch transparent_high=0 differential=1 reset_value=1
.model latch_high wq_latch transparent_high=1 differential=1 reset_value=1
.model gate_buf wq_gate op=0
.ends div2_cml
