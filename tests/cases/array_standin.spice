* Stand-in for qvco_array with ideal switched capacitors, for the arithmetic of bench array.
* The deck that includes it sets every weight, the unit, the loads, the pair current and
* fail_code with .param lines.
.subckt qvco_array ip in qp qn b0 b1 b2 b3 t0 t1 t2 t3 t4 vcas en nb vdd vss

* fixed differential load of each tank
c_fix_i ip in {fixed_i}
c_fix_q qp qn {fixed_q}

* Each bit puts weight x unit across the tank while its bit is low, as two plates of twice
* that value in series through a switch that closes below vdd/2. The switch is a behavioural
* resistor, because ngspice's own switch stays open in AC whatever its operating point.
c_ia0 ip ia0 {2*unit*weight_i0}
r_si0 ia0 ib0 r='v(vdd,b0) > 0.9 ? 1m : 1e12'
c_ib0 ib0 in {2*unit*weight_i0}
c_ia1 ip ia1 {2*unit*weight_i1}
r_si1 ia1 ib1 r='v(vdd,b1) > 0.9 ? 1m : 1e12'
c_ib1 ib1 in {2*unit*weight_i1}
c_ia2 ip ia2 {2*unit*weight_i2}
r_si2 ia2 ib2 r='v(vdd,b2) > 0.9 ? 1m : 1e12'
c_ib2 ib2 in {2*unit*weight_i2}
c_ia3 ip ia3 {2*unit*weight_i3}
r_si3 ia3 ib3 r='v(vdd,b3) > 0.9 ? 1m : 1e12'
c_ib3 ib3 in {2*unit*weight_i3}
c_qa0 qp qa0 {2*unit*weight_q0}
r_sq0 qa0 qb0 r='v(vdd,b0) > 0.9 ? 1m : 1e12'
c_qb0 qb0 qn {2*unit*weight_q0}
c_qa1 qp qa1 {2*unit*weight_q1}
r_sq1 qa1 qb1 r='v(vdd,b1) > 0.9 ? 1m : 1e12'
c_qb1 qb1 qn {2*unit*weight_q1}
c_qa2 qp qa2 {2*unit*weight_q2}
r_sq2 qa2 qb2 r='v(vdd,b2) > 0.9 ? 1m : 1e12'
c_qb2 qb2 qn {2*unit*weight_q2}
c_qa3 qp qa3 {2*unit*weight_q3}
r_sq3 qa3 qb3 r='v(vdd,b3) > 0.9 ? 1m : 1e12'
c_qb3 qb3 qn {2*unit*weight_q3}

* plate bias from the bits, as in the real bank
r_ia0 ia0 b0 1g
r_ib0 ib0 b0 1g
r_ia1 ia1 b1 1g
r_ib1 ib1 b1 1g
r_ia2 ia2 b2 1g
r_ib2 ib2 b2 1g
r_ia3 ia3 b3 1g
r_ib3 ib3 b3 1g
r_qa0 qa0 b0 1g
r_qb0 qb0 b0 1g
r_qa1 qa1 b1 1g
r_qb1 qb1 b1 1g
r_qa2 qa2 b2 1g
r_qb2 qb2 b2 1g
r_qa3 qa3 b3 1g
r_qb3 qb3 b3 1g

* Coupling pairs' current out of the tanks, ideal so that it adds no admittance. It stops at
* band code fail_code, to show that one failed code voids the whole run.
b_code code vss v='(v(b0) > 0.9) + 2*(v(b1) > 0.9) + 4*(v(b2) > 0.9) + 8*(v(b3) > 0.9)'
r_code code vss 1k
b_ip ip vss i='abs(v(code) - fail_code) > 0.5 ? pair_current : 0'
b_in in vss i='abs(v(code) - fail_code) > 0.5 ? pair_current : 0'
b_qp qp vss i='abs(v(code) - fail_code) > 0.5 ? pair_current : 0'
b_qn qn vss i='abs(v(code) - fail_code) > 0.5 ? pair_current : 0'

.ends qvco_array
