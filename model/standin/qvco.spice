* qvco stand-in: phase-integrator oscillator with the varactors' load on vtune

.subckt qvco ip in qp qn vtune b0 b1 b2 b3 t0 t1 t2 t3 t4 en vpre nb vcas vb0 vb1 vb2 vdd vss
nosc ip in qp qn vtune b0 b1 b2 b3 t0 t1 t2 t3 t4 en vdd vss oscillator
cvaractor vtune vss 0.7p
.model oscillator wq_qvco kvco=50e6 vcenter=0.85
.ends qvco
