* pfd stand-in: two rising-edge flops with a delayed AND reset

.subckt pfd ref fdiv rst up upb dn dnb vdd vss

* input load
cref ref vss 5f
cfdiv fdiv vss 5f

* reference flop, D high
nref_master vdd ref vss clear ref_m ref_mb vdd vss latch_low
nref_slave ref_m ref vss clear ref_q ref_qb vdd vss latch_high

* divider flop, D high
ndiv_master vdd fdiv vss clear div_m div_mb vdd vss latch_low
ndiv_slave div_m fdiv vss clear div_q div_qb vdd vss latch_high

* reset path: about 150 ps from the later rising output to the reset
nboth ref_q div_q vdd both vdd vss gate_and
ndelay1 both vss vdd delay1 vdd vss gate_delay
ndelay2 delay1 vss vdd delay2 vdd vss gate_delay
ndelay3 delay2 vss vdd delay3 vdd vss gate_delay
ndelay4 delay3 vss vdd delay4 vdd vss gate_delay
nclear delay4 rst vdd clear vdd vss gate_or

* outputs
nup ref_q vss vdd up vdd vss gate_buf
nupb ref_q vss vdd upb vdd vss gate_inv
ndn div_q vss vdd dn vdd vss gate_buf
ndnb div_q vss vdd dnb vdd vss gate_inv

.model latch_low wq_latch transparent_high=0 reset_value=0
.model latch_high wq_latch transparent_high=1 reset_value=0
.model gate_and wq_gate op=2
.model gate_or wq_gate op=3
.model gate_buf wq_gate op=0
.model gate_inv wq_gate op=1
.model gate_delay wq_gate op=0 rout=5k cout=9f
.ends pfd
