* wolquad QVCO: two cores, two coils, the array
.subckt qvco ip in qp qn vtune b0 b1 b2 b3 t0 t1 t2 t3 t4 en nb vcas vb0 vb1 vb2 vdd vss

* tanks
xcoil_i ip in vdd coil
xcoil_q qp qn vdd coil

* cores
xcore_i ip in vtune en nb vb0 vb1 vb2 vdd vss qvco_core
xcore_q qp qn vtune en nb vb0 vb1 vb2 vdd vss qvco_core

* banks, trim and coupling
xarray ip in qp qn b0 b1 b2 b3 t0 t1 t2 t3 t4 vcas en nb vdd vss qvco_array

* wire estimates: tank routing to the coil, the array and the four buffers
cw_ip ip vss 25f
cw_in in vss 25f
cw_qp qp vss 25f
cw_qn qn vss 25f
.ends qvco
