* wolquad QVCO array: band banks, I/Q trim, coupling pairs
.subckt qvco_array ip in qp qn b0 b1 b2 b3 t0 t1 t2 t3 t4 vcas en nb vdd vss

* trim inverters, shared by both tanks
xm_tn0 tx0 t0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ static
xm_tp0 tx0 t0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ static
xm_tn1 tx1 t1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ static
xm_tp1 tx1 t1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ static
xm_tn2 tx2 t2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ static
xm_tp2 tx2 t2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ static
xm_tn3 tx3 t3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ static
xm_tp3 tx3 t3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ static
xm_tn4 tx4 t4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ static
xm_tp4 tx4 t4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ static

* Band banks. Each switch's gate is at vdd and its plates are fed from the band bit: a low bit
* closes the switch, a high bit lifts the plates to vdd and opens it with 1.8 V of reverse
* bias, so code 0 is the lowest band and no inverter is needed.
* I bit 0, 1 unit
xc_ib0a0 ip ib0a sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 $ unit, a step of about 29 MHz
xc_ib0b0 in ib0b sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 $ unit, a step of about 29 MHz
xm_ib0 ib0a vdd ib0b vss sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=3 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ 15 um a unit pair, low loss in band 0 for start-up
xr_ib0a ib0a b0 vss sky130_fd_pr__res_high_po W=0.35 L=40 $ plate bias
xr_ib0b ib0b b0 vss sky130_fd_pr__res_high_po W=0.35 L=40 $ plate bias
* I bit 1, 2 units
xc_ib1a0 ip ib1a sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 $ unit, a step of about 29 MHz
xc_ib1b0 in ib1b sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 $ unit, a step of about 29 MHz
xc_ib1a1 ip ib1a sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9
xc_ib1b1 in ib1b sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9
xm_ib1 ib1a vdd ib1b vss sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=6 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ 15 um a unit pair, low loss in band 0 for start-up
xr_ib1a ib1a b1 vss sky130_fd_pr__res_high_po W=0.35 L=40 $ plate bias
xr_ib1b ib1b b1 vss sky130_fd_pr__res_high_po W=0.35 L=40 $ plate bias
* I bit 2, 4 units
xc_ib2a0 ip ib2a sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 $ unit, a step of about 29 MHz
xc_ib2b0 in ib2b sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 $ unit, a step of about 29 MHz
xc_ib2a1 ip ib2a sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9
xc_ib2b1 in ib2b sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9
xc_ib2a2 ip ib2a sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9
xc_ib2b2 in ib2b sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9
xc_ib2a3 ip ib2a sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9
xc_ib2b3 in ib2b sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9
xm_ib2 ib2a vdd ib2b vss sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=12 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ 15 um a unit pair, low loss in band 0 for start-up
xr_ib2a ib2a b2 vss sky130_fd_pr__res_high_po W=0.35 L=40 $ plate bias
xr_ib2b ib2b b2 vss sky130_fd_pr__res_high_po W=0.35 L=40 $ plate bias
* I bit 3, 8 units
xc_ib3a0 ip ib3a sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 $ unit, a step of about 29 MHz
xc_ib3b0 in ib3b sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 $ unit, a step of about 29 MHz
xc_ib3a1 ip ib3a sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9
xc_ib3b1 in ib3b sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9
xc_ib3a2 ip ib3a sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9
xc_ib3b2 in ib3b sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9
xc_ib3a3 ip ib3a sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9
xc_ib3b3 in ib3b sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9
xc_ib3a4 ip ib3a sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9
xc_ib3b4 in ib3b sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9
xc_ib3a5 ip ib3a sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9
xc_ib3b5 in ib3b sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9
xc_ib3a6 ip ib3a sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9
xc_ib3b6 in ib3b sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9
xc_ib3a7 ip ib3a sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9
xc_ib3b7 in ib3b sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9
xm_ib3 ib3a vdd ib3b vss sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=24 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ 15 um a unit pair, low loss in band 0 for start-up
xr_ib3a ib3a b3 vss sky130_fd_pr__res_high_po W=0.35 L=40 $ plate bias
xr_ib3b ib3b b3 vss sky130_fd_pr__res_high_po W=0.35 L=40 $ plate bias
* Q bit 0, 1 unit
xc_qb0a0 qp qb0a sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 $ unit, a step of about 29 MHz
xc_qb0b0 qn qb0b sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 $ unit, a step of about 29 MHz
xm_qb0 qb0a vdd qb0b vss sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=3 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ 15 um a unit pair, low loss in band 0 for start-up
xr_qb0a qb0a b0 vss sky130_fd_pr__res_high_po W=0.35 L=40 $ plate bias
xr_qb0b qb0b b0 vss sky130_fd_pr__res_high_po W=0.35 L=40 $ plate bias
* Q bit 1, 2 units
xc_qb1a0 qp qb1a sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 $ unit, a step of about 29 MHz
xc_qb1b0 qn qb1b sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 $ unit, a step of about 29 MHz
xc_qb1a1 qp qb1a sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9
xc_qb1b1 qn qb1b sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9
xm_qb1 qb1a vdd qb1b vss sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=6 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ 15 um a unit pair, low loss in band 0 for start-up
xr_qb1a qb1a b1 vss sky130_fd_pr__res_high_po W=0.35 L=40 $ plate bias
xr_qb1b qb1b b1 vss sky130_fd_pr__res_high_po W=0.35 L=40 $ plate bias
* Q bit 2, 4 units
xc_qb2a0 qp qb2a sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 $ unit, a step of about 29 MHz
xc_qb2b0 qn qb2b sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 $ unit, a step of about 29 MHz
xc_qb2a1 qp qb2a sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9
xc_qb2b1 qn qb2b sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9
xc_qb2a2 qp qb2a sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9
xc_qb2b2 qn qb2b sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9
xc_qb2a3 qp qb2a sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9
xc_qb2b3 qn qb2b sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9
xm_qb2 qb2a vdd qb2b vss sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=12 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ 15 um a unit pair, low loss in band 0 for start-up
xr_qb2a qb2a b2 vss sky130_fd_pr__res_high_po W=0.35 L=40 $ plate bias
xr_qb2b qb2b b2 vss sky130_fd_pr__res_high_po W=0.35 L=40 $ plate bias
* Q bit 3, 8 units
xc_qb3a0 qp qb3a sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 $ unit, a step of about 29 MHz
xc_qb3b0 qn qb3b sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 $ unit, a step of about 29 MHz
xc_qb3a1 qp qb3a sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9
xc_qb3b1 qn qb3b sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9
xc_qb3a2 qp qb3a sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9
xc_qb3b2 qn qb3b sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9
xc_qb3a3 qp qb3a sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9
xc_qb3b3 qn qb3b sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9
xc_qb3a4 qp qb3a sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9
xc_qb3b4 qn qb3b sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9
xc_qb3a5 qp qb3a sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9
xc_qb3b5 qn qb3b sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9
xc_qb3a6 qp qb3a sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9
xc_qb3b6 qn qb3b sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9
xc_qb3a7 qp qb3a sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9
xc_qb3b7 qn qb3b sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9
xm_qb3 qb3a vdd qb3b vss sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=24 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ 15 um a unit pair, low loss in band 0 for start-up
xr_qb3a qb3a b3 vss sky130_fd_pr__res_high_po W=0.35 L=40 $ plate bias
xr_qb3b qb3b b3 vss sky130_fd_pr__res_high_po W=0.35 L=40 $ plate bias

* I/Q trim, built like the banks. Bit k puts 2^k units on the I tank when high and on the
* Q tank when low, so every code holds 31 units in all and the mean frequency stays put.
* trim bit 0 on I, 1 unit
xc_it0a0 ip it0a sky130_fd_pr__cap_mim_m3_1 W=1 L=1 $ unit
xc_it0b0 in it0b sky130_fd_pr__cap_mim_m3_1 W=1 L=1 $ unit
xc_it0c0 it0a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73 $ plate shunt, three units: a code moves an eighth of a unit
xc_it0d0 it0b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xm_it0 it0a vdd it0b vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ unit switch per unit pair
xr_it0a it0a tx0 vss sky130_fd_pr__res_high_po W=0.35 L=40 $ plate bias
xr_it0b it0b tx0 vss sky130_fd_pr__res_high_po W=0.35 L=40 $ plate bias
* trim bit 0 on Q, 1 unit
xc_qt0a0 qp qt0a sky130_fd_pr__cap_mim_m3_1 W=1 L=1 $ unit
xc_qt0b0 qn qt0b sky130_fd_pr__cap_mim_m3_1 W=1 L=1 $ unit
xc_qt0c0 qt0a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73 $ plate shunt, three units: a code moves an eighth of a unit
xc_qt0d0 qt0b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xm_qt0 qt0a vdd qt0b vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ unit switch per unit pair
xr_qt0a qt0a t0 vss sky130_fd_pr__res_high_po W=0.35 L=40 $ plate bias
xr_qt0b qt0b t0 vss sky130_fd_pr__res_high_po W=0.35 L=40 $ plate bias
* trim bit 1 on I, 2 units
xc_it1a0 ip it1a sky130_fd_pr__cap_mim_m3_1 W=1 L=1 $ unit
xc_it1b0 in it1b sky130_fd_pr__cap_mim_m3_1 W=1 L=1 $ unit
xc_it1c0 it1a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73 $ plate shunt, three units: a code moves an eighth of a unit
xc_it1d0 it1b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it1a1 ip it1a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it1b1 in it1b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it1c1 it1a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it1d1 it1b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xm_it1 it1a vdd it1b vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ unit switch per unit pair
xr_it1a it1a tx1 vss sky130_fd_pr__res_high_po W=0.35 L=40 $ plate bias
xr_it1b it1b tx1 vss sky130_fd_pr__res_high_po W=0.35 L=40 $ plate bias
* trim bit 1 on Q, 2 units
xc_qt1a0 qp qt1a sky130_fd_pr__cap_mim_m3_1 W=1 L=1 $ unit
xc_qt1b0 qn qt1b sky130_fd_pr__cap_mim_m3_1 W=1 L=1 $ unit
xc_qt1c0 qt1a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73 $ plate shunt, three units: a code moves an eighth of a unit
xc_qt1d0 qt1b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt1a1 qp qt1a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt1b1 qn qt1b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt1c1 qt1a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt1d1 qt1b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xm_qt1 qt1a vdd qt1b vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ unit switch per unit pair
xr_qt1a qt1a t1 vss sky130_fd_pr__res_high_po W=0.35 L=40 $ plate bias
xr_qt1b qt1b t1 vss sky130_fd_pr__res_high_po W=0.35 L=40 $ plate bias
* trim bit 2 on I, 4 units
xc_it2a0 ip it2a sky130_fd_pr__cap_mim_m3_1 W=1 L=1 $ unit
xc_it2b0 in it2b sky130_fd_pr__cap_mim_m3_1 W=1 L=1 $ unit
xc_it2c0 it2a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73 $ plate shunt, three units: a code moves an eighth of a unit
xc_it2d0 it2b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it2a1 ip it2a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it2b1 in it2b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it2c1 it2a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it2d1 it2b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it2a2 ip it2a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it2b2 in it2b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it2c2 it2a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it2d2 it2b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it2a3 ip it2a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it2b3 in it2b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it2c3 it2a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it2d3 it2b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xm_it2 it2a vdd it2b vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ unit switch per unit pair
xr_it2a it2a tx2 vss sky130_fd_pr__res_high_po W=0.35 L=40 $ plate bias
xr_it2b it2b tx2 vss sky130_fd_pr__res_high_po W=0.35 L=40 $ plate bias
* trim bit 2 on Q, 4 units
xc_qt2a0 qp qt2a sky130_fd_pr__cap_mim_m3_1 W=1 L=1 $ unit
xc_qt2b0 qn qt2b sky130_fd_pr__cap_mim_m3_1 W=1 L=1 $ unit
xc_qt2c0 qt2a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73 $ plate shunt, three units: a code moves an eighth of a unit
xc_qt2d0 qt2b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt2a1 qp qt2a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt2b1 qn qt2b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt2c1 qt2a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt2d1 qt2b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt2a2 qp qt2a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt2b2 qn qt2b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt2c2 qt2a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt2d2 qt2b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt2a3 qp qt2a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt2b3 qn qt2b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt2c3 qt2a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt2d3 qt2b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xm_qt2 qt2a vdd qt2b vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ unit switch per unit pair
xr_qt2a qt2a t2 vss sky130_fd_pr__res_high_po W=0.35 L=40 $ plate bias
xr_qt2b qt2b t2 vss sky130_fd_pr__res_high_po W=0.35 L=40 $ plate bias
* trim bit 3 on I, 8 units
xc_it3a0 ip it3a sky130_fd_pr__cap_mim_m3_1 W=1 L=1 $ unit
xc_it3b0 in it3b sky130_fd_pr__cap_mim_m3_1 W=1 L=1 $ unit
xc_it3c0 it3a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73 $ plate shunt, three units: a code moves an eighth of a unit
xc_it3d0 it3b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it3a1 ip it3a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it3b1 in it3b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it3c1 it3a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it3d1 it3b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it3a2 ip it3a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it3b2 in it3b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it3c2 it3a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it3d2 it3b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it3a3 ip it3a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it3b3 in it3b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it3c3 it3a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it3d3 it3b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it3a4 ip it3a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it3b4 in it3b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it3c4 it3a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it3d4 it3b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it3a5 ip it3a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it3b5 in it3b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it3c5 it3a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it3d5 it3b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it3a6 ip it3a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it3b6 in it3b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it3c6 it3a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it3d6 it3b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it3a7 ip it3a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it3b7 in it3b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it3c7 it3a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it3d7 it3b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xm_it3 it3a vdd it3b vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=8 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ unit switch per unit pair
xr_it3a it3a tx3 vss sky130_fd_pr__res_high_po W=0.35 L=40 $ plate bias
xr_it3b it3b tx3 vss sky130_fd_pr__res_high_po W=0.35 L=40 $ plate bias
* trim bit 3 on Q, 8 units
xc_qt3a0 qp qt3a sky130_fd_pr__cap_mim_m3_1 W=1 L=1 $ unit
xc_qt3b0 qn qt3b sky130_fd_pr__cap_mim_m3_1 W=1 L=1 $ unit
xc_qt3c0 qt3a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73 $ plate shunt, three units: a code moves an eighth of a unit
xc_qt3d0 qt3b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt3a1 qp qt3a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt3b1 qn qt3b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt3c1 qt3a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt3d1 qt3b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt3a2 qp qt3a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt3b2 qn qt3b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt3c2 qt3a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt3d2 qt3b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt3a3 qp qt3a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt3b3 qn qt3b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt3c3 qt3a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt3d3 qt3b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt3a4 qp qt3a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt3b4 qn qt3b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt3c4 qt3a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt3d4 qt3b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt3a5 qp qt3a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt3b5 qn qt3b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt3c5 qt3a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt3d5 qt3b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt3a6 qp qt3a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt3b6 qn qt3b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt3c6 qt3a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt3d6 qt3b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt3a7 qp qt3a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt3b7 qn qt3b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt3c7 qt3a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt3d7 qt3b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xm_qt3 qt3a vdd qt3b vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=8 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ unit switch per unit pair
xr_qt3a qt3a t3 vss sky130_fd_pr__res_high_po W=0.35 L=40 $ plate bias
xr_qt3b qt3b t3 vss sky130_fd_pr__res_high_po W=0.35 L=40 $ plate bias
* trim bit 4 on I, 16 units
xc_it4a0 ip it4a sky130_fd_pr__cap_mim_m3_1 W=1 L=1 $ unit
xc_it4b0 in it4b sky130_fd_pr__cap_mim_m3_1 W=1 L=1 $ unit
xc_it4c0 it4a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73 $ plate shunt, three units: a code moves an eighth of a unit
xc_it4d0 it4b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it4a1 ip it4a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it4b1 in it4b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it4c1 it4a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it4d1 it4b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it4a2 ip it4a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it4b2 in it4b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it4c2 it4a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it4d2 it4b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it4a3 ip it4a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it4b3 in it4b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it4c3 it4a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it4d3 it4b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it4a4 ip it4a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it4b4 in it4b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it4c4 it4a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it4d4 it4b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it4a5 ip it4a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it4b5 in it4b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it4c5 it4a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it4d5 it4b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it4a6 ip it4a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it4b6 in it4b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it4c6 it4a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it4d6 it4b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it4a7 ip it4a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it4b7 in it4b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it4c7 it4a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it4d7 it4b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it4a8 ip it4a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it4b8 in it4b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it4c8 it4a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it4d8 it4b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it4a9 ip it4a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it4b9 in it4b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it4c9 it4a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it4d9 it4b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it4a10 ip it4a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it4b10 in it4b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it4c10 it4a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it4d10 it4b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it4a11 ip it4a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it4b11 in it4b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it4c11 it4a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it4d11 it4b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it4a12 ip it4a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it4b12 in it4b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it4c12 it4a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it4d12 it4b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it4a13 ip it4a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it4b13 in it4b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it4c13 it4a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it4d13 it4b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it4a14 ip it4a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it4b14 in it4b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it4c14 it4a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it4d14 it4b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it4a15 ip it4a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it4b15 in it4b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_it4c15 it4a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_it4d15 it4b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xm_it4 it4a vdd it4b vss sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ unit switch per unit pair
xr_it4a it4a tx4 vss sky130_fd_pr__res_high_po W=0.35 L=40 $ plate bias
xr_it4b it4b tx4 vss sky130_fd_pr__res_high_po W=0.35 L=40 $ plate bias
* trim bit 4 on Q, 16 units
xc_qt4a0 qp qt4a sky130_fd_pr__cap_mim_m3_1 W=1 L=1 $ unit
xc_qt4b0 qn qt4b sky130_fd_pr__cap_mim_m3_1 W=1 L=1 $ unit
xc_qt4c0 qt4a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73 $ plate shunt, three units: a code moves an eighth of a unit
xc_qt4d0 qt4b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt4a1 qp qt4a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt4b1 qn qt4b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt4c1 qt4a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt4d1 qt4b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt4a2 qp qt4a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt4b2 qn qt4b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt4c2 qt4a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt4d2 qt4b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt4a3 qp qt4a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt4b3 qn qt4b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt4c3 qt4a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt4d3 qt4b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt4a4 qp qt4a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt4b4 qn qt4b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt4c4 qt4a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt4d4 qt4b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt4a5 qp qt4a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt4b5 qn qt4b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt4c5 qt4a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt4d5 qt4b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt4a6 qp qt4a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt4b6 qn qt4b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt4c6 qt4a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt4d6 qt4b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt4a7 qp qt4a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt4b7 qn qt4b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt4c7 qt4a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt4d7 qt4b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt4a8 qp qt4a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt4b8 qn qt4b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt4c8 qt4a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt4d8 qt4b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt4a9 qp qt4a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt4b9 qn qt4b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt4c9 qt4a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt4d9 qt4b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt4a10 qp qt4a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt4b10 qn qt4b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt4c10 qt4a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt4d10 qt4b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt4a11 qp qt4a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt4b11 qn qt4b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt4c11 qt4a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt4d11 qt4b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt4a12 qp qt4a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt4b12 qn qt4b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt4c12 qt4a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt4d12 qt4b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt4a13 qp qt4a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt4b13 qn qt4b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt4c13 qt4a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt4d13 qt4b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt4a14 qp qt4a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt4b14 qn qt4b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt4c14 qt4a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt4d14 qt4b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt4a15 qp qt4a sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt4b15 qn qt4b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
xc_qt4c15 qt4a vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xc_qt4d15 qt4b vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73
xm_qt4 qt4a vdd qt4b vss sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ unit switch per unit pair
xr_qt4a qt4a t4 vss sky130_fd_pr__res_high_po W=0.35 L=40 $ plate bias
xr_qt4b qt4b t4 vss sky130_fd_pr__res_high_po W=0.35 L=40 $ plate bias

* coupling gate bias, about 2/3 of vdd, low enough to keep the pair saturated under the cascode
xr_cb_top vdd cbias vss sky130_fd_pr__res_high_po W=0.35 L=45
xr_cb_bot cbias vss vss sky130_fd_pr__res_high_po W=0.35 L=90

* Coupling pairs. The I core is driven by Q and the Q core by -I, each through an NMOS
* cascode at vcas. The cascode's lag favours the mode in which I leads Q. Its own parasitics
* gave only about 5 degrees, which left the Q-ahead mode stable too, so each cascode source
* carries a 0.4 pF MIM. At ff, -40 C the cascode's gm is high enough to shrink that lag again,
* so each gate is also fed through about 2 kOhm, a lag set by poly and gate oxide.
* I core, driven by Q
xc_igp qp igpc sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ gate coupling, about 5x the gate
xr_isp igpc igp vss sky130_fd_pr__res_high_po W=0.35 L=1 $ gate lag, about 2k
xr_igp igp cbias vss sky130_fd_pr__res_high_po W=0.35 L=20 $ gate bias
xm_icp ixp igp ics vss sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=6 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ coupling, 66 tail units against the core's 96
xm_ikp ip vcas ixp vss sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=6 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ cascode
xc_ixp ixp vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ lag
xc_ign qn ignc sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ gate coupling, about 5x the gate
xr_isn ignc ign vss sky130_fd_pr__res_high_po W=0.35 L=1 $ gate lag, about 2k
xr_ign ign cbias vss sky130_fd_pr__res_high_po W=0.35 L=20 $ gate bias
xm_icn ixn ign ics vss sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=6 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ coupling, 66 tail units against the core's 96
xm_ikn in vcas ixn vss sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=6 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ cascode
xc_ixn ixn vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ lag
xm_icen ics en ict vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ enable
xm_ict ict nb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=264 nf=66 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ tail, 66 units
* Q core, driven by -I
xc_qgp in qgpc sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ gate coupling, about 5x the gate
xr_qsp qgpc qgp vss sky130_fd_pr__res_high_po W=0.35 L=1 $ gate lag, about 2k
xr_qgp qgp cbias vss sky130_fd_pr__res_high_po W=0.35 L=20 $ gate bias
xm_qcp qxp qgp qcs vss sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=6 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ coupling, 66 tail units against the core's 96
xm_qkp qp vcas qxp vss sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=6 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ cascode
xc_qxp qxp vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ lag
xc_qgn ip qgnc sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ gate coupling, about 5x the gate
xr_qsn qgnc qgn vss sky130_fd_pr__res_high_po W=0.35 L=1 $ gate lag, about 2k
xr_qgn qgn cbias vss sky130_fd_pr__res_high_po W=0.35 L=20 $ gate bias
xm_qcn qxn qgn qcs vss sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=6 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ coupling, 66 tail units against the core's 96
xm_qkn qn vcas qxn vss sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=6 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ cascode
xc_qxn qxn vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ lag
xm_qcen qcs en qct vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ enable
xm_qct qct nb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=264 nf=66 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ tail, 66 units

.ends qvco_array
