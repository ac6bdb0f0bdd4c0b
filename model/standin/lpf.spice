* lpf stand-in: R1 shorted while vpre is high

.subckt lpf vcp vtune vpre vdd vss
r1 vcp c1top 14k
c1 c1top vss 36p
c2 vcp vss 1.2p
r3 vcp vtune 2k
c3 vtune vss 0.1p
nshort vcp c1top vpre vdd vss short_model
.model short_model wq_switch ron=100
.ends lpf
