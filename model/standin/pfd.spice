* pfd stand-in: two rising-edge flops with a delayed AND reset, the release retiming flop and
* the replica delay into ref_late

.subckt pfd ref fdiv rst up upb dn dnb rst_logic rst_div ref_late vdd vss

* input load
cref ref vss 5f
cfdiv fdiv vss 5f
crst_logic rst_logic vss 5f

* release retiming: rst_logic passes to rst_div on the rising reference edge
nretime_master rst_logic ref vss vss retime_m retime_mb vdd vss latch_low
nretime_slave retime_m ref vss vss rst_div rst_divb vdd vss latch_retime

* Replica: a copy of the retiming flop's clock-to-output, then a chain of buffers for the
* dividers' release path, as long as the transistor detector's at tt. The last buffer
* switches over 40 mV, because a slow clock edge opens both latches of the up flop at once.
nlate0 ref vss vdd late0 vdd vss gate_retime
nlate1 late0 vss vdd late1 vdd vss gate_replica
nlate2 late1 vss vdd late2 vdd vss gate_replica
nlate3 late2 vss vdd late3 vdd vss gate_replica
nlate4 late3 vss vdd late4 vdd vss gate_replica
nlate5 late4 vss vdd late5 vdd vss gate_replica
nlate6 late5 vss vdd late6 vdd vss gate_replica
nlate7 late6 vss vdd late7 vdd vss gate_replica
nlate8 late7 vss vdd late8 vdd vss gate_replica
nlate late8 vss vdd ref_late vdd vss gate_sharp

* reference flop, D high, clocked by ref_late
nref_master vdd ref_late vss clear ref_m ref_mb vdd vss latch_low
nref_slave ref_m ref_late vss clear ref_q ref_qb vdd vss latch_high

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
.model latch_retime wq_latch transparent_high=1 reset_value=0 rout=18.2k cout=10f
.model gate_retime wq_gate op=0 rout=18.2k cout=10f
.model gate_replica wq_gate op=0 rout=12.15k cout=10f
.model gate_sharp wq_gate op=0 vwindow=0.02 rout=1k cout=10f
.ends pfd
